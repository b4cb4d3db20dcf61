// -----------------------------------------------------------------------------
// trainer_tb.sv  Training, retraining and scan on rectangular eyes
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module trainer_tb;

    // -------------------------------------------------------------------------
    // Bench settings
    // -------------------------------------------------------------------------
    localparam real    CK2_HALF_PS   = 250.0;
    localparam real    CLOCK_TO_Q_PS = 280.0;
    localparam int     TRIM_LAST_ONE = 74;       // decisions are 1 up to this trim code
    localparam int     CYCLE_LIMIT   = 400000;
    localparam logic [3:0] MISSION   = 4'd4;
    localparam logic [3:0] IDLE      = 4'd5;
    localparam logic [3:0] SCAN      = 4'd6;
    localparam logic [3:0] RETRAIN   = 4'd7;
    localparam logic [3:0] FAIL      = 4'd8;

    logic        ckw = 1'b0;
    logic        ck2 = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] din = '0;
    logic [7:0]  d;
    logic        pd;
    logic        idle = 1'b0;
    logic        bias_ready = 1'b0;
    logic        samp_q = 1'b0;
    logic        samp_en;
    logic [7:0]  phase;
    logic [5:0]  thr;
    logic [6:0]  trim;
    logic [10:0] code_pg1r, code_pg2r, code_pg1f, code_pg2f;
    logic [8:0]  reg_addr = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [3:0]  state;

    guavel_logic dut (.*);

    // -------------------------------------------------------------------------
    // Clocks with shared rising edges
    // -------------------------------------------------------------------------
    int quarter = 0;

    initial begin
        forever begin
            #(CK2_HALF_PS);
            ck2 = 1'b1;
            if (quarter == 0)
                ckw = 1'b1;
            else if (quarter == 2)
                ckw = 1'b0;
            quarter = (quarter + 1) % 4;
            #(CK2_HALF_PS);
            ck2 = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Eyes of the codes: rectangles in phase and threshold
    // -------------------------------------------------------------------------
    // Eye 1: pg2r tap A moves the phase centre by 5 codes a step and pg2f
    // tap A the threshold split by 4, so edges jump past the tracking step.
    // The best rising heights (12, 3) lie on the HSUM_MAX clamp.
    // Eye 2: pg2r offsets 2 and 5 tie for the widest eye, every other step
    // but one ties with the start, and pg2f tap A moves the eye 12 codes
    // left, past its own half width, so that cross starts from a closed
    // centre.
    // Eyes 3 to 6 never open: a loopback stuck at 0, stuck at 1, inverted,
    // and inverted in the first half of each UI but stuck at 0 in the second.
    int eye = 1;

    initial
        if (!$value$plusargs("eye=%d", eye))
            eye = 1;

    function automatic int distance(input int value, input int target);
        return (value > target) ? value - target : target - value;
    endfunction

    function automatic logic is_open(input logic [10:0] pg1r, pg2r, pg1f, pg2f,
                                     input logic [7:0] at_phase, input logic [5:0] at_thr);
        return (eye == 2) ? is_open_ties(pg2r, pg2f, at_phase, at_thr)
                          : is_open_clamp(pg1r, pg2r, pg1f, pg2f, at_phase, at_thr);
    endfunction

    function automatic logic is_open_ties(input logic [10:0] pg2r, pg2f,
                                          input logic [7:0] at_phase, input logic [5:0] at_thr);
        int half, centre, skew, level;
        half   = (pg2r[10:8] == 3'd2 || pg2r[10:8] == 3'd5) ? 9 : 7;
        centre = 12 - 12 * int'(pg2f[7:6]);
        skew   = (int'(at_phase) - centre + 384) % 256 - 128;
        level  = int'(at_thr) - 32;
        return (skew >= -half) && (skew <= half) && (level >= -30) && (level <= 29);
    endfunction

    function automatic logic is_open_clamp(input logic [10:0] pg1r, pg2r, pg1f, pg2f,
                                           input logic [7:0] at_phase, input logic [5:0] at_thr);
        int h1r, h2r, h1f, h2f, o2r, o2f, a2r, a2f, b1r, b2r, b1f, b2f;
        int width, height, centre, left, right, down, up, skew, level;
        h1r = int'(pg1r[3:0]);
        h2r = int'(pg2r[3:0]);
        h1f = int'(pg1f[3:0]);
        h2f = int'(pg2f[3:0]);
        o2r = int'(pg2r[10:8]);
        o2f = int'(pg2f[10:8]);
        a2r = int'(pg2r[7:6]);
        a2f = int'(pg2f[7:6]);
        b1r = int'(pg1r[5:4]);
        b2r = int'(pg2r[5:4]);
        b1f = int'(pg1f[5:4]);
        b2f = int'(pg2f[5:4]);

        width  = 24 - 4 * distance(o2r, 5) - 4 * distance(o2f, 1);
        height = 46 - distance(o2r, 5) - distance(o2f, 1)
               - distance(h1r, 12) - distance(h1r + h2r, 15) - distance(h1f, 9) - distance(h1f + h2f, 13)
               - 2 * distance(a2r, 1) - 2 * distance(a2f, 2)
               - distance(b1r, 3) - distance(b2r, 1) - distance(b1f, 1) - distance(b2f, 3);
        if (width < 1)  width = 1;
        if (height < 1) height = 1;

        centre = 12 + 5 * a2r;
        left   = width / 2;
        right  = width - 1 - left;
        down   = height / 2 + 4 * (a2f - 1);
        if (down < 0)          down = 0;
        if (down > height - 1) down = height - 1;
        up     = height - 1 - down;

        skew  = (int'(at_phase) - centre + 384) % 256 - 128;
        level = int'(at_thr) - 32;
        return (skew >= -left) && (skew <= right) && (level >= -down) && (level <= up);
    endfunction

    // -------------------------------------------------------------------------
    // Sampler: one decision a CKS edge, true or inverted PRBS7
    // -------------------------------------------------------------------------
    // The bit is taken from the byte sent in the last CK2 cycle at the UI
    // that holds CKS. With pd = 1 the input is 0 V and the decision follows
    // the trim code alone.
    logic [7:0]  at_phase;
    logic        bit_now;
    logic [57:0] settings;
    logic [57:0] settings_seen = '1;
    logic        open_seen = 1'b0;

    always @(posedge ck2) begin
        at_phase = phase;
        settings = {code_pg1r, code_pg2r, code_pg1f, code_pg2f, at_phase, thr};
        if (settings != settings_seen) begin
            open_seen     = is_open(code_pg1r, code_pg2r, code_pg1f, code_pg2f, at_phase, thr);
            settings_seen = settings;
        end
        if (pd)
            bit_now = (trim <= 7'(TRIM_LAST_ONE));
        else if (eye == 3 || (eye == 6 && at_phase[4]))
            bit_now = 1'b0;
        else if (eye == 4)
            bit_now = 1'b1;
        else if (open_seen && eye < 3)
            bit_now = d[at_phase[7:5]];
        else
            bit_now = !d[at_phase[7:5]];
        samp_q <= #(at_phase * 2.0 * CK2_HALF_PS / 256.0 + CLOCK_TO_Q_PS) bit_now;
    end

    // -------------------------------------------------------------------------
    // Record of every point, cross and map write
    // -------------------------------------------------------------------------
    int points_seen = 0;
    int crosses_seen = 0;

    always @(posedge ck2) begin
        if (dut.u_check.done) begin
            $display("point %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", points_seen, phase, thr, trim,
                     code_pg1r, code_pg2r, code_pg1f, code_pg2f, dut.u_check.errors, dut.u_check.ones);
            points_seen++;
        end
        if (dut.u_cross.cross_done) begin
            $display("cross %0d %0d %0d %0d %0d %0d", crosses_seen, code_pg1r, code_pg2r, code_pg1f,
                     code_pg2f, dut.u_cross.score);
            crosses_seen++;
        end
        if (dut.u_map.we)
            $display("map %0d %0d", dut.u_map.waddr, dut.u_map.wdata);
    end

    // -------------------------------------------------------------------------
    // Host port and waits
    // -------------------------------------------------------------------------
    int cycles_run = 0;

    always @(posedge ck2)
        if (rst_n)
            cycles_run++;

    task automatic host_write(input logic [8:0] addr, input logic [15:0] data);
        @(posedge ckw);
        reg_addr  <= addr;
        reg_wdata <= data;
        reg_we    <= 1'b1;
        @(posedge ckw);
        reg_we    <= 1'b0;
        @(posedge ckw);
    endtask

    // waits at most CYCLE_LIMIT cycles for the state to become or leave `target`
    task automatic wait_state(input logic [3:0] target, input logic leave);
        int waited;
        waited = 0;
        while (((state == target) == leave) && state != FAIL && waited < CYCLE_LIMIT) begin
            @(posedge ck2);
            waited++;
        end
    endtask

    task automatic report(input string name);
        $display("%s %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", name,
                 state, dut.cause, code_pg1r, code_pg2r, code_pg1f, code_pg2f, phase, thr, trim,
                 dut.score, dut.crosses, dut.points, dut.cycles, cycles_run, dut.map_valid);
    endtask

    // -------------------------------------------------------------------------
    // Training from reset, then retraining from IDLE, then a scan
    // -------------------------------------------------------------------------
    // Before the retrain the host lowers PG1R's height by one and moves PHASE
    // by 4 codes, so the retrain has a step to take and edges to track.
    localparam logic [8:0] CONTROL = 9'h000;
    localparam logic [8:0] PG1R    = 9'h002;
    localparam logic [8:0] PHASE   = 9'h008;

    initial begin
        #(10100.0);
        rst_n = 1'b1;
        #(500000.0);
        bias_ready = !$test$plusargs("no_bias");

        wait_state(MISSION, 1'b0);
        report("trained");
        if (state != MISSION || !$test$plusargs("more"))
            $finish;

        $display("stage retrain");
        idle = 1'b1;
        wait_state(IDLE, 1'b0);
        host_write(PG1R, {5'd0, code_pg1r[10:4], code_pg1r[3:0] - 4'd1});
        host_write(PHASE, {8'd0, phase + 8'd4});
        host_write(CONTROL, 16'h0002);
        wait_state(RETRAIN, 1'b0);
        wait_state(RETRAIN, 1'b1);
        report("retrained");
        if (state == FAIL)
            $finish;

        $display("stage scan");
        idle = 1'b0;
        wait_state(MISSION, 1'b0);
        host_write(CONTROL, 16'h0001);
        wait_state(SCAN, 1'b0);
        wait_state(SCAN, 1'b1);
        report("scanned");
        $finish;
    end

endmodule
