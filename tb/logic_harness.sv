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
    logic        samp_q;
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
    loopback_sampler #(.TCQ(TCQ), .DEPTH(DEPTH)) sampler (
        .ck2    (ck2),
        .rst_n  (rst_n),
        .start  (dut.u_check.start),
        .enable (samp_en),
        .phase  (phase),
        .dec    (dut.u_check.dec),
        .busy   (dut.u_check.busy),
        .samp_q (samp_q)
    );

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
