// -----------------------------------------------------------------------------
// prbs_check_tb.sv  PRBS7 checker on known decision streams
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module prbs_check_tb;

    localparam int DECISIONS = 288;

    logic       ck2 = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dec = 1'b0;
    logic       busy, done, lock_refused, inverted, closed;
    logic [8:0] errors, ones;

    logic [DECISIONS-1:0] stream;
    logic [DECISIONS-1:0] clean;
    int                   mismatches = 0;
    int                   cases = 0;

    prbs_check u_check (
        .ck2(ck2), .rst_n(rst_n), .start(start), .dec(dec), .busy(busy), .done(done),
        .errors(errors), .ones(ones), .lock_refused(lock_refused), .inverted(inverted), .closed(closed)
    );

    always #250 ck2 = ~ck2;

    // serial PRBS7 from the seed, skipping `offset` bits
    function automatic logic [DECISIONS-1:0] prbs7(input int offset);
        logic [DECISIONS+127+6:0] bits;
        bits = '1;
        for (int n = 7; n < DECISIONS + offset; n++)
            bits[n] = bits[n - 6] ^ bits[n - 7];
        return bits[offset +: DECISIONS];
    endfunction

    task automatic expect_field(input string name, input string field, input int got, input int want);
        if (got !== want) begin
            mismatches++;
            $display("MISMATCH %s: %s = %0d, expected %0d", name, field, got, want);
        end
    endtask

    // play one point; done must come exactly at the 288th edge after start
    task automatic point(input string name, input int want_errors, input int want_ones,
                         input logic want_refused, input logic want_inverted, input logic want_closed);
        int done_edge;
        int done_count;

        @(negedge ck2) start = 1'b1;
        @(posedge ck2) #50 start = 1'b0;
        done_edge  = -1;
        done_count = 0;
        for (int edge_index = 1; edge_index <= DECISIONS + 4; edge_index++) begin
            if (edge_index <= DECISIONS)
                dec = stream[edge_index - 1];
            else
                dec = 1'bx;
            @(posedge ck2) #50;
            if (edge_index < DECISIONS && (busy !== 1'b1 || done !== 1'b0)) begin
                mismatches++;
                $display("MISMATCH %s: busy %b done %b at edge %0d", name, busy, done, edge_index);
            end
            if (done === 1'b1) begin
                done_count++;
                done_edge = edge_index;
                expect_field(name, "errors", int'(errors), want_errors);
                expect_field(name, "ones", int'(ones), want_ones);
                expect_field(name, "lock_refused", int'(lock_refused), int'(want_refused));
                expect_field(name, "inverted", int'(inverted), int'(want_inverted));
                expect_field(name, "closed", int'(closed), int'(want_closed));
            end
        end
        expect_field(name, "done edge", done_edge, DECISIONS);
        expect_field(name, "done pulses", done_count, 1);
        expect_field(name, "busy after done", int'(busy), 0);

        // results hold after done
        expect_field(name, "held errors", int'(errors), want_errors);
        expect_field(name, "held ones", int'(ones), want_ones);
        cases++;
        $display("case %s: errors %0d ones %0d lock_refused %b inverted %b closed %b",
                 name, errors, ones, lock_refused, inverted, closed);
    endtask

    function automatic int count_ones(input logic [DECISIONS-1:0] bits);
        int total = 0;
        for (int n = 32; n < DECISIONS; n++)
            total += int'(bits[n]);
        return total;
    endfunction

    // the plan's rule written out on an array, for the boundary cases
    task automatic model(input logic [DECISIONS-1:0] bits, output int model_errors,
                         output int model_ones, output logic model_refused,
                         output logic model_inverted, output logic model_closed);
        logic [DECISIONS-1:0] reference;
        int syndrome;

        reference     = bits;
        model_errors  = 0;
        model_ones    = 0;
        syndrome      = 0;
        model_refused = (bits[31:25] == 7'd0);
        for (int n = 32; n < DECISIONS; n++) begin
            reference[n] = reference[n - 6] ^ reference[n - 7];
            model_errors += int'(bits[n] != reference[n]);
            model_ones   += int'(bits[n]);
            syndrome     += int'(bits[n] ^ bits[n - 6] ^ bits[n - 7]);
        end
        model_closed   = model_refused || model_ones < 64 || model_ones > 192;
        model_inverted = syndrome >= 240;
        if (model_closed)
            model_errors = 511;
    endtask

    // ones just inside and just outside both limits
    task automatic ones_boundary(input int count, input logic want_closed);
        int want_errors, want_ones;
        logic want_refused, want_inverted, model_closed;

        stream = '0;
        stream[31] = 1'b1;
        for (int n = 32; n < 32 + count; n++)
            stream[n] = 1'b1;
        model(stream, want_errors, want_ones, want_refused, want_inverted, model_closed);
        if (model_closed !== want_closed || want_ones != count) begin
            mismatches++;
            $display("MISMATCH bench model at %0d ones", count);
        end
        point($sformatf("ones_%0d", count), want_errors, want_ones, want_refused, want_inverted, want_closed);
    endtask

    initial begin
        repeat (3) @(posedge ck2);
        @(negedge ck2) rst_n = 1'b1;

        // clean PRBS7 at an arbitrary offset in its period
        clean  = prbs7(41);
        stream = clean;
        point("clean", 0, count_ones(clean), 1'b0, 1'b0, 1'b0);

        // three counted decisions flipped, the first and last among them
        stream = clean;
        stream[32]  = ~stream[32];
        stream[150] = ~stream[150];
        stream[287] = ~stream[287];
        point("three_flips", 3, count_ones(stream), 1'b0, 1'b0, 1'b0);

        // a flip in the flush before the lock window is not counted
        stream = clean;
        stream[10] = ~stream[10];
        point("flush_flip", 0, count_ones(clean), 1'b0, 1'b0, 1'b0);

        // locked on the true stream, then inverted for the whole count
        stream = clean;
        stream[DECISIONS-1:32] = ~clean[DECISIONS-1:32];
        point("inverted_after_lock", 256, 256 - count_ones(clean), 1'b0, 1'b1, 1'b0);

        // stuck at 0 and stuck at 1
        stream = '0;
        point("stuck_0", 511, 0, 1'b1, 1'b0, 1'b1);
        stream = '1;
        point("stuck_1", 511, 256, 1'b0, 1'b1, 1'b1);

        // Inverted PRBS7 from the start. It follows the XNOR recurrence, not
        // the reference's XOR, so half the counted decisions differ (128 at
        // this offset, worked out separately from the rule in Python).
        stream = ~clean;
        point("inverted_prbs7", 128, 256 - count_ones(clean), 1'b0, 1'b1, 1'b0);

        ones_boundary(63, 1'b1);
        ones_boundary(64, 1'b0);
        ones_boundary(192, 1'b0);
        ones_boundary(193, 1'b1);

        // clean again after the closed points
        stream = prbs7(100);
        point("clean_again", 0, count_ones(stream), 1'b0, 1'b0, 1'b0);

        $display("cases = %0d mismatches = %0d", cases, mismatches);
        if (mismatches == 0 && cases == 12)
            $display("PASS prbs_check");
        else
            $display("FAIL prbs_check");
        $finish;
    end

endmodule
