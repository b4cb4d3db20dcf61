// -----------------------------------------------------------------------------
// ser32to8_tb.sv  32:8 stage byte order and latency
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module ser32to8_tb;

    localparam int WORDS = 40;

    logic        ckw = 1'b0;
    logic        ck2 = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] word = '0;
    logic [7:0]  d;

    logic [31:0] sent [WORDS];
    int          words_sent = 0;
    int          mismatches = 0;
    int          checked = 0;

    ser32to8 u_ser (.ckw(ckw), .ck2(ck2), .rst_n(rst_n), .word(word), .d(d));

    // shared rising edges at 250 + 2000k ps
    initial forever begin #250 ck2 = 1'b1; #250 ck2 = 1'b0; end
    initial forever begin #250 ckw = 1'b1; #1000 ckw = 1'b0; #750; end

    // word register on CKW, every byte distinct
    always @(posedge ckw) begin
        if (rst_n && words_sent < WORDS) begin
            sent[words_sent] = {8'(4 * words_sent + 3), 8'(4 * words_sent + 2),
                                8'(4 * words_sent + 1), 8'(4 * words_sent)} ^ 32'h5A00_A500;
            word <= sent[words_sent];
            words_sent++;
        end
    end

    initial begin
        repeat (6) @(posedge ck2);
        #100;
        checked++;
        if (d !== 8'd0) begin
            mismatches++;
            $display("MISMATCH reset: d = %h", d);
        end

        // release between shared edges
        @(posedge ck2) #50 rst_n = 1'b1;

        // word k is loaded at CKW edge t0; byte q must be on d after CK2 edge t0 + 500 (q + 1)
        wait (words_sent == 1);
        for (int k = 0; k < WORDS - 1; k++) begin
            for (int q = 0; q < 4; q++) begin
                @(posedge ck2) #100;
                checked++;
                if (d !== sent[k][8 * q +: 8]) begin
                    mismatches++;
                    $display("MISMATCH word %0d byte %0d: d = %h, expected %h", k, q, d, sent[k][8 * q +: 8]);
                end
            end
        end

        $display("checked = %0d mismatches = %0d", checked, mismatches);
        if (mismatches == 0 && checked == 1 + 4 * (WORDS - 1))
            $display("PASS ser32to8");
        else
            $display("FAIL ser32to8");
        $finish;
    end

endmodule
