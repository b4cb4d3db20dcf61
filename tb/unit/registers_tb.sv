// -----------------------------------------------------------------------------
// registers_tb.sv  Register map, clamp, flag and host port
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module registers_tb;

    logic        ckw = 1'b0;
    logic        ck2 = 1'b0;
    logic        rst_n = 1'b0;
    logic [8:0]  addr = '0;
    logic        we = 1'b0;
    logic [15:0] wdata = '0;
    logic [15:0] rdata;
    logic        tr_we = 1'b0;
    logic [10:0] tr_pg1r = '0, tr_pg2r = '0, tr_pg1f = '0, tr_pg2f = '0;
    logic [7:0]  tr_phase = '0;
    logic [5:0]  tr_thr = '0;
    logic [6:0]  tr_trim = '0;
    logic [3:0]  state = 4'd4;
    logic [3:0]  cause = 4'd9;
    logic        trained = 1'b1;
    logic        map_valid = 1'b0;
    logic [6:0]  score = 7'h55;
    logic [15:0] crosses = 16'h1234;
    logic [15:0] points = 16'hBEEF;
    logic [31:0] cycles = 32'hDEAD_0042;
    logic [7:0]  map_addr;
    logic [8:0]  map_data;
    logic [10:0] pg1r, pg2r, pg1f, pg2f;
    logic [7:0]  phase;
    logic [5:0]  thr;
    logic [6:0]  trim;
    logic [1:0]  pattern;
    logic        scan_req, retrain_req, hsum_flag, phase_written;

    int mismatches = 0;
    int checked = 0;
    int scan_pulses = 0;
    int retrain_pulses = 0;
    int phase_pulses = 0;

    registers u_regs (.*);

    assign map_data = 9'({1'b1, map_addr} ^ 9'h0A5);

    // shared rising edges at 250 + 2000k ps
    initial forever begin #250 ck2 = 1'b1; #250 ck2 = 1'b0; end
    initial forever begin #250 ckw = 1'b1; #1000 ckw = 1'b0; #750; end

    always @(posedge ck2) begin
        scan_pulses    <= scan_pulses + int'(scan_req === 1'b1);
        retrain_pulses <= retrain_pulses + int'(retrain_req === 1'b1);
        phase_pulses   <= phase_pulses + int'(phase_written === 1'b1);
    end

    task automatic expect_value(input string what, input int got, input int want);
        checked++;
        if (got !== want) begin
            mismatches++;
            $display("MISMATCH %s: %h, expected %h", what, got, want);
        end
    endtask

    // host port: launched just after a CKW edge, we high for one CKW period,
    // then low for one
    task automatic host_write(input logic [8:0] address, input logic [15:0] data);
        @(posedge ckw) #20;
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(posedge ckw) #20;
        we    = 1'b0;
        wdata = 16'hxxxx;
        @(posedge ckw);
    endtask

    // read data is taken at the host's next CKW edge
    task automatic host_read(input logic [8:0] address, output logic [15:0] data);
        @(posedge ckw) #20;
        addr = address;
        @(posedge ckw);
        data = rdata;
    endtask

    task automatic expect_read(input logic [8:0] address, input logic [15:0] want);
        logic [15:0] data;
        host_read(address, data);
        expect_value($sformatf("read %h", address), int'(data), int'(want));
    endtask

    initial begin
        logic [15:0] data;
        int pulses_before;

        repeat (3) @(posedge ck2);
        #10;

        // reset values
        expect_value("reset pg1r", pg1r, 11'h026);
        expect_value("reset pg2r", pg2r, 11'h324);
        expect_value("reset pg1f", pg1f, 11'h026);
        expect_value("reset pg2f", pg2f, 11'h324);
        expect_value("reset phase", phase, 0);
        expect_value("reset thr", thr, 32);
        expect_value("reset trim", trim, 64);
        expect_value("reset pattern", pattern, 0);
        expect_value("reset flag", hsum_flag, 0);
        @(negedge ck2) rst_n = 1'b1;

        expect_read(9'h000, 16'h0000);
        expect_read(9'h001, 16'h0294);
        expect_read(9'h002, 16'h0026);
        expect_read(9'h003, 16'h0324);
        expect_read(9'h004, 16'h0026);
        expect_read(9'h005, 16'h0324);
        expect_read(9'h006, 16'd32);
        expect_read(9'h007, 16'd64);
        expect_read(9'h008, 16'd0);

        // read-only registers, unmapped addresses and the map
        expect_read(9'h009, 16'h0055);
        expect_read(9'h00A, 16'h1234);
        expect_read(9'h00B, 16'hBEEF);
        expect_read(9'h00C, 16'h0042);
        expect_read(9'h00D, 16'hDEAD);
        expect_read(9'h00E, 16'h0000);
        expect_read(9'h0FF, 16'h0000);
        expect_read(9'h100, 16'h0100 ^ 16'h00A5);
        expect_read(9'h1A5, 16'h01A5 ^ 16'h00A5);
        expect_read(9'h1FF, 16'h01FF ^ 16'h00A5);
        map_valid = 1'b1;
        expect_read(9'h001, 16'h0694);

        // one pulse for one write four CK2 cycles wide
        host_write(9'h000, 16'h0001);
        expect_value("scan pulses", scan_pulses, 1);
        expect_value("retrain pulses", retrain_pulses, 0);
        host_write(9'h000, 16'h0002);
        expect_value("scan pulses", scan_pulses, 1);
        expect_value("retrain pulses", retrain_pulses, 1);
        host_write(9'h000, 16'h0008);
        expect_value("pattern", pattern, 2);
        expect_read(9'h000, 16'h0008);
        expect_value("scan pulses", scan_pulses, 1);
        host_write(9'h008, 16'h00C3);
        expect_value("phase", phase, 8'hC3);
        expect_value("phase pulses", phase_pulses, 1);
        host_write(9'h006, 16'hFFEA);
        expect_value("thr", thr, 6'h2A);
        host_write(9'h007, 16'hFF11);
        expect_value("trim", trim, 7'h11);

        // clamp, PG1 written after PG2: PG2R 8, PG1R asks 12 and gets 7
        host_write(9'h003, 16'h0328);
        expect_value("pg2r", pg2r, 11'h328);
        expect_value("flag after 6 + 8", hsum_flag, 0);
        host_write(9'h002, 16'h07FC);
        expect_value("pg1r clamped", pg1r, 11'h037);
        expect_value("flag after 12 + 8", hsum_flag, 1);
        expect_value("pg2r kept", pg2r, 11'h328);
        expect_read(9'h001, 16'h0794);

        // flag cleared, pattern rewritten with it
        host_write(9'h000, 16'h0104);
        expect_value("flag cleared", hsum_flag, 0);
        expect_value("pattern", pattern, 1);

        // clamp, PG2 written after PG1: PG1R 5, PG2R asks 13 and gets 10
        host_write(9'h002, 16'h0025);
        expect_value("pg1r", pg1r, 11'h025);
        expect_value("flag after 5 + 8", hsum_flag, 0);
        host_write(9'h003, 16'h032D);
        expect_value("pg2r clamped", pg2r, 11'h32A);
        expect_value("pg1r kept", pg1r, 11'h025);
        expect_value("flag after 5 + 13", hsum_flag, 1);
        host_write(9'h000, 16'h0100);

        // a sum of exactly 15 is allowed, 16 is not
        host_write(9'h003, 16'h000A);
        expect_value("pg2r at 15", pg2r, 11'h00A);
        expect_value("flag at 15", hsum_flag, 0);
        host_write(9'h003, 16'h000B);
        expect_value("pg2r at 16", pg2r, 11'h00A);
        expect_value("flag at 16", hsum_flag, 1);
        host_write(9'h000, 16'h0100);

        // the falling pair on its own
        host_write(9'h004, 16'h002F);
        expect_value("pg1f clamped", pg1f, 11'h02B);
        expect_value("pg2f kept", pg2f, 11'h324);
        expect_value("flag falling", hsum_flag, 1);
        expect_value("rising pair kept", {pg1r, pg2r}, {11'h025, 11'h00A});
        host_write(9'h000, 16'h0100);
        expect_value("flag cleared", hsum_flag, 0);

        // trainer write: PG2 clamped on the rising pair only, PG1 offset and
        // tap A dropped, no phase pulse
        pulses_before = phase_pulses;
        @(negedge ck2);
        tr_we    = 1'b1;
        tr_pg1r  = 11'h7F9;
        tr_pg2r  = 11'h209;
        tr_pg1f  = 11'h013;
        tr_pg2f  = 11'h10C;
        tr_phase = 8'h5A;
        tr_thr   = 6'd35;
        tr_trim  = 7'd70;
        @(negedge ck2) tr_we = 1'b0;
        expect_value("trainer pg1r", pg1r, 11'h039);
        expect_value("trainer pg2r", pg2r, 11'h206);
        expect_value("trainer pg1f", pg1f, 11'h013);
        expect_value("trainer pg2f", pg2f, 11'h10C);
        expect_value("trainer phase", phase, 8'h5A);
        expect_value("trainer thr", thr, 35);
        expect_value("trainer trim", trim, 70);
        expect_value("trainer flag", hsum_flag, 1);
        repeat (2) @(negedge ck2);
        expect_value("phase pulses after trainer write", phase_pulses, pulses_before);

        // trainer write within the limit leaves the flag clear
        host_write(9'h000, 16'h0100);
        @(negedge ck2);
        tr_we   = 1'b1;
        tr_pg2r = 11'h206;
        @(negedge ck2) tr_we = 1'b0;
        expect_value("flag after trainer write at 15", hsum_flag, 0);

        // reset restores the codes
        @(negedge ck2) rst_n = 1'b0;
        #10;
        expect_value("reset again pg1r", pg1r, 11'h026);
        expect_value("reset again pg2f", pg2f, 11'h324);
        expect_value("reset again phase", phase, 0);

        $display("checked = %0d mismatches = %0d", checked, mismatches);
        if (mismatches == 0 && checked == 75)
            $display("PASS registers");
        else
            $display("FAIL registers");
        $finish;
    end

endmodule
