// -----------------------------------------------------------------------------
// words_tb.sv  PRBS7 words through the 32:8 stage, printed per CK2 cycle
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module words_tb;

    logic        ckw = 1'b0;
    logic        ck2 = 1'b0;
    logic        rst_n;
    logic [31:0] word;
    logic [7:0]  d;
    int          cycles;

    prbs_gen u_gen (.ckw(ckw), .rst_n(rst_n), .pattern(2'd1), .din(32'd0), .word(word));
    ser32to8 u_ser (.ckw(ckw), .ck2(ck2), .rst_n(rst_n), .word(word), .d(d));

    // shared rising edges at 250 + 2000k ps
    initial forever begin #250 ck2 = 1'b1; #250 ck2 = 1'b0; end
    initial forever begin #250 ckw = 1'b1; #1000 ckw = 1'b0; #750; end

    // Line 0 is the CKW edge that loads the first PRBS7 word, so the seed's
    // bits are on d from line 1.
    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) begin
            $display("FAIL: no +cycles count");
            $finish;
        end
        rst_n = 1'b0;
        repeat (2) @(posedge ckw);
        #600 rst_n = 1'b1;
        @(posedge ckw);
        for (int line = 0; line < cycles; line++) begin
            if (line > 0) @(posedge ck2);
            #1 $display("d %0d %b", line, d);
        end
        $display("cycles_printed = %0d", cycles);
        $finish;
    end

endmodule
