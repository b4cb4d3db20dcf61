// -----------------------------------------------------------------------------
// reset_tb.sv  Unknown outputs of the logic through reset
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module reset_tb;

    localparam int RESET_WORDS = 4;
    localparam int AFTER_WORDS = 1750;
    localparam int REPORTED    = 20;

    logic        ckw = 1'b0;
    logic        ck2 = 1'b0;
    logic        rst_n;
    logic [31:0] din = 32'hA5C3_0F96;
    logic        idle = 1'b0;
    logic        bias_ready = 1'b1;
    logic        samp_q = 1'b0;
    logic [8:0]  reg_addr = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_wdata = '0;

    logic [7:0]  d;
    logic        pd;
    logic        samp_en;
    logic [7:0]  phase;
    logic [5:0]  thr;
    logic [6:0]  trim;
    logic [10:0] code_pg1r, code_pg2r, code_pg1f, code_pg2f;
    logic [15:0] reg_rdata;
    logic [3:0]  state;

    int unknown_outputs = 0;
    int edges_checked = 0;

    guavel_logic u_logic (
        .ckw(ckw), .ck2(ck2), .rst_n(rst_n), .din(din), .d(d), .pd(pd), .idle(idle),
        .bias_ready(bias_ready), .samp_q(samp_q), .samp_en(samp_en), .phase(phase),
        .thr(thr), .trim(trim), .code_pg1r(code_pg1r), .code_pg2r(code_pg2r),
        .code_pg1f(code_pg1f), .code_pg2f(code_pg2f), .reg_addr(reg_addr), .reg_we(reg_we),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .state(state)
    );

    // shared rising edges at 250 + 2000k ps
    initial forever begin #250 ck2 = 1'b1; #250 ck2 = 1'b0; end
    initial forever begin #250 ckw = 1'b1; #1000 ckw = 1'b0; #750; end

    task automatic check_port(input string name, input logic [15:0] value, input logic known);
        if (!known) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("unknown %s = %b at %0t", name, value, $realtime);
        end
    endtask

    // every output port, 1 ps after an edge of either clock
    task automatic check_outputs();
        #1;
        edges_checked++;
        check_port("d",         16'(d),         !$isunknown(d));
        check_port("pd",        16'(pd),        !$isunknown(pd));
        check_port("samp_en",   16'(samp_en),   !$isunknown(samp_en));
        check_port("phase",     16'(phase),     !$isunknown(phase));
        check_port("thr",       16'(thr),       !$isunknown(thr));
        check_port("trim",      16'(trim),      !$isunknown(trim));
        check_port("code_pg1r", 16'(code_pg1r), !$isunknown(code_pg1r));
        check_port("code_pg2r", 16'(code_pg2r), !$isunknown(code_pg2r));
        check_port("code_pg1f", 16'(code_pg1f), !$isunknown(code_pg1f));
        check_port("code_pg2f", 16'(code_pg2f), !$isunknown(code_pg2f));
        check_port("reg_rdata", reg_rdata,      !$isunknown(reg_rdata));
        check_port("state",     16'(state),     !$isunknown(state));
    endtask

    always @(posedge ck2 or negedge ck2) check_outputs();
    always @(posedge ckw or negedge ckw) check_outputs();

    // power-up with reset asserted, release between edges
    initial begin
        rst_n = 1'b0;
        repeat (RESET_WORDS) @(posedge ckw);
        #600 rst_n = 1'b1;
        repeat (AFTER_WORDS) @(posedge ckw);
        #100;
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("edges_checked = %0d", edges_checked);
        $finish;
    end

endmodule
