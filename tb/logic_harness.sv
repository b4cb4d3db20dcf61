// -----------------------------------------------------------------------------
// logic_harness.sv  Clocks, loopback sampler and host port for guavel_logic
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module logic_harness #(
    parameter int TCQ   = 280,      // ps, sampler clock-to-q
    parameter int DEPTH = 320       // decisions a point buffer holds
);

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    // CK2 500 ps and CKW 2000 ps, rising together at the start of every CKW
    // period.
    logic ck2 = 1'b0;
    logic ckw = 1'b0;
    int   quarter = 0;

    always begin
        #250;
        ck2 = 1'b1;
        if (quarter == 0)
            ckw = 1'b1;
        else if (quarter == 2)
            ckw = 1'b0;
        quarter = (quarter + 1) % 4;
        #250;
        ck2 = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Pins
    // -------------------------------------------------------------------------
    logic        rst_n      = 1'b0;
    logic [31:0] din        = '0;
    logic        idle       = 1'b0;
    logic        bias_ready = 1'b1;
    logic        samp_q     = 1'b0;
    logic [8:0]  reg_addr   = '0;
    logic        reg_we     = 1'b0;
    logic [15:0] reg_wdata  = '0;

    logic [7:0]  d;
    logic        pd;
    logic        samp_en;
    logic [7:0]  phase;
    logic [5:0]  thr;
    logic [6:0]  trim;
    logic [10:0] code_pg1r, code_pg2r, code_pg1f, code_pg2f;
    logic [15:0] reg_rdata;
    logic [3:0]  state;

    guavel_logic dut (
        .ckw        (ckw),
        .ck2        (ck2),
        .rst_n      (rst_n),
        .din        (din),
        .d          (d),
        .pd         (pd),
        .idle       (idle),
        .bias_ready (bias_ready),
        .samp_q     (samp_q),
        .samp_en    (samp_en),
        .phase      (phase),
        .thr        (thr),
        .trim       (trim),
        .code_pg1r  (code_pg1r),
        .code_pg2r  (code_pg2r),
        .code_pg1f  (code_pg1f),
        .code_pg2f  (code_pg2f),
        .reg_addr   (reg_addr),
        .reg_we     (reg_we),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .state      (state)
    );

    // -------------------------------------------------------------------------
    // Sampler
    // -------------------------------------------------------------------------
    // CKS rises phase * 500/256 ps after every CK2 rising edge. Each CKS edge
    // takes the next decision of the buffer, read tcq - 25 ps after the edge,
    // and samp_q is unknown for the 50 ps around tcq. The buffer restarts at
    // every point and Python fills it once a point, after point_flag toggles.
    logic [DEPTH-1:0] decisions = '0;
    int               tcq = TCQ;
    int               edges_seen = 0;       // CK2 edges since rst_n release
    int               slot = DEPTH;
    int               point_edge = 0;       // CKS edge of the point's first decision
    int               point_count = 0;
    logic             point_flag = 1'b0;

    task automatic play(input int index);
        real  delay;
        logic value;
        begin
            // the CK2 edge's own phase update lands first
            #0.001;
            delay = phase * 500.0 / 256.0 + tcq - 25.0 - 0.001;
            if (delay > 0.0)
                #(delay);
            if (!samp_en) begin
                samp_q = 1'b0;
            end else begin
                value  = (index < DEPTH) ? decisions[index] : 1'b0;
                samp_q = 1'bx;
                #50;
                samp_q = value;
            end
        end
    endtask

    always @(posedge ck2) begin
        if (!rst_n) begin
            edges_seen = 0;
            slot       = DEPTH;
        end else begin
            if (dut.u_check.start) begin
                slot        = 0;
                point_edge  = edges_seen;
                point_count = point_count + 1;
                fork
                    #1 point_flag = !point_flag;
                join_none
            end
            fork
                play(slot);
            join_none
            if (slot < DEPTH)
                slot = slot + 1;
            edges_seen = edges_seen + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Decisions as the checker receives them
    // -------------------------------------------------------------------------
    // received[k] is the checker's decision k of the point in progress, the
    // value it samples at the k + 1st CK2 edge after the start edge.
    logic [DEPTH-1:0] received = '0;
    int               taken = DEPTH;
    int               unknown = 0;

    always @(posedge ck2) begin
        if (dut.u_check.start)
            taken = 0;
        else if (taken < DEPTH) begin
            received[taken] = dut.u_check.dec;
            if (dut.u_check.busy && $isunknown(dut.u_check.dec))
                unknown = unknown + 1;
            taken = taken + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Host register port
    // -------------------------------------------------------------------------
    // Python sets host_write, host_addr and host_wdata, then toggles host_go.
    // The access runs on CKW and host_done toggles when it ends.
    logic        host_go    = 1'b0;
    logic        host_done  = 1'b0;
    logic        host_write = 1'b0;
    logic [8:0]  host_addr  = '0;
    logic [15:0] host_wdata = '0;
    logic [15:0] host_rdata = '0;

    task reg_write(input logic [8:0] addr, input logic [15:0] data);
        begin
            @(posedge ckw);
            reg_addr  <= addr;
            reg_wdata <= data;
            reg_we    <= 1'b1;
            @(posedge ckw);
            reg_we    <= 1'b0;
            @(posedge ckw);
        end
    endtask

    // rdata is registered on CK2 from the address launched one CKW edge before
    task reg_read(input logic [8:0] addr, output logic [15:0] data);
        begin
            @(posedge ckw);
            reg_addr <= addr;
            reg_we   <= 1'b0;
            @(posedge ckw);
            data = reg_rdata;
        end
    endtask

    always @(host_go) begin
        if (host_write)
            reg_write(host_addr, host_wdata);
        else
            reg_read(host_addr, host_rdata);
        host_done = !host_done;
    end

endmodule
