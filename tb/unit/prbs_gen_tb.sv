// -----------------------------------------------------------------------------
// prbs_gen_tb.sv  Pattern generator against the reference PRBS7 words
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module prbs_gen_tb;

    localparam int WORDS = 24;

    logic        ckw = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  pattern = 2'd1;
    logic [31:0] din = 32'hC0DE_0001;
    logic [31:0] word;

    logic [31:0] expected [WORDS];
    string       expected_file;
    int          mismatches = 0;
    int          checked = 0;

    prbs_gen u_gen (.ckw(ckw), .rst_n(rst_n), .pattern(pattern), .din(din), .word(word));

    always #1000 ckw = ~ckw;

    task automatic check(input logic [31:0] want, input string what);
        checked++;
        if (word !== want) begin
            mismatches++;
            $display("MISMATCH %s: word %h, expected %h", what, word, want);
        end
    endtask

    initial begin
        if (!$value$plusargs("expected=%s", expected_file)) begin
            $display("FAIL: no +expected file");
            $finish;
        end
        for (int k = 0; k < WORDS; k++)
            expected[k] = 32'hxxxx_xxxx;
        $readmemh(expected_file, expected);
        for (int k = 0; k < WORDS; k++) begin
            if ($isunknown(expected[k])) begin
                $display("FAIL: expected word %0d missing from %s", k, expected_file);
                $finish;
            end
        end

        // reset
        repeat (3) @(posedge ckw);
        #100;
        check(32'd0, "reset");
        @(negedge ckw) rst_n = 1'b1;

        // PRBS7 words 0 to 7, then mission data and square wave while PRBS7
        // runs on, then PRBS7 again continuing the stream
        for (int k = 0; k < WORDS; k++) begin
            if (k > 0) @(negedge ckw);
            din     = ~din;
            pattern = (k >= 8 && k < 11) ? 2'd0 : (k >= 11 && k < 14) ? 2'd2 : 2'd1;
            @(posedge ckw) #100;
            case (pattern)
                2'd0:    check(din, $sformatf("DIN in place of word %0d", k));
                2'd2:    check(32'h0000_FFFF, $sformatf("square wave in place of word %0d", k));
                default: check(expected[k], $sformatf("PRBS7 word %0d", k));
            endcase
        end

        $display("checked = %0d mismatches = %0d", checked, mismatches);
        if (mismatches == 0 && checked == WORDS + 1)
            $display("PASS prbs_gen");
        else
            $display("FAIL prbs_gen");
        $finish;
    end

endmodule
