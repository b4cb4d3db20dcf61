// -----------------------------------------------------------------------------
// sampler_capture_tb.sv  Safe-edge capture over every phase code
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module sampler_capture_tb;

    localparam int  CYCLES  = 24;
    localparam int  CHECKED = 20;
    localparam real PERIOD  = 500.0;
    localparam real UNKNOWN = 25.0;

    logic       ck2 = 1'b0;
    logic       rst_n = 1'b0;
    logic       samp_q = 1'b0;
    logic [7:0] phase = '0;
    logic       choose = 1'b0;
    logic       dec;
    logic       dec_wrong;

    logic [CYCLES-1:0] bits;
    int                mismatches = 0;
    int                checked = 0;
    int                wrong_unknown = 0;
    logic [15:0]       lfsr = 16'hACE1;

    sampler_capture u_capture (
        .ck2(ck2), .rst_n(rst_n), .samp_q(samp_q), .phase(phase), .choose(choose), .dec(dec)
    );

    // The same cell with its choice turned half a period round, so it takes
    // the opposite edge at every phase. It must capture unknown bits.
    sampler_capture #(.TCQ_CODES(143 + 128 - 256)) u_wrong (
        .ck2(ck2), .rst_n(rst_n), .samp_q(samp_q), .phase(phase), .choose(choose), .dec(dec_wrong)
    );

    always #250 ck2 = ~ck2;

    // decision n changes samp_q at CKS edge n plus clock-to-q, unknown for
    // 25 ps either side of every change
    task automatic play(input real origin, input real tcq);
        for (int n = 0; n < CYCLES; n++) begin
            #(origin + n * PERIOD + phase * PERIOD / 256.0 + tcq - UNKNOWN - $realtime);
            samp_q = 1'bx;
            #(2.0 * UNKNOWN);
            samp_q = bits[n];
        end
    endtask

    function automatic int latency(input logic [7:0] code);
        return (code <= 8'd48) ? 1 : 2;
    endfunction

    task automatic run(input int code, input real tcq);
        real origin;

        for (int n = 0; n < CYCLES; n++) begin
            lfsr    = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            bits[n] = lfsr[0];
        end

        // choice at CK2 edge 0, the origin of the CKS edges
        @(negedge ck2);
        phase  = 8'(code);
        choose = 1'b1;
        @(posedge ck2);
        origin = $realtime;
        #1 choose = 1'b0;

        fork
            play(origin, tcq);
            for (int k = 1; k <= CYCLES + 2; k++) begin
                @(posedge ck2) #100;
                if (k > 3 && $isunknown(dec_wrong))
                    wrong_unknown++;
                if (k - latency(phase) >= CYCLES - CHECKED && k - latency(phase) < CYCLES) begin
                    checked++;
                    if (dec !== bits[k - latency(phase)]) begin
                        mismatches++;
                        $display("MISMATCH phase %0d tcq %0.0f edge %0d: dec %b, expected %b",
                                 phase, tcq, k, dec, bits[k - latency(phase)]);
                    end
                end
            end
        join
    endtask

    initial begin
        repeat (3) @(posedge ck2);
        @(negedge ck2) rst_n = 1'b1;

        for (int code = 0; code < 256; code++) begin
            run(code, 271.0);
            run(code, 286.0);
        end

        $display("checked = %0d mismatches = %0d wrong_edge_unknown = %0d", checked, mismatches, wrong_unknown);
        if (mismatches == 0 && checked == 2 * 256 * CHECKED && wrong_unknown > 0)
            $display("PASS sampler_capture");
        else
            $display("FAIL sampler_capture");
        $finish;
    end

endmodule
