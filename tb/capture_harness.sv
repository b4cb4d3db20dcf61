// -----------------------------------------------------------------------------
// capture_harness.sv  Sampler capture and PRBS checker on the loopback sampler
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module capture_harness #(
    parameter int TCQ   = 280,      // ps, sampler clock-to-q
    parameter int DEPTH = 320       // decisions a point buffer holds
);

    // -------------------------------------------------------------------------
    // Clock and pins
    // -------------------------------------------------------------------------
    logic ck2 = 1'b0;

    always begin
        #250 ck2 = 1'b1;
        #250 ck2 = 1'b0;
    end

    logic       rst_n  = 1'b0;
    logic [7:0] phase  = '0;
    logic       start  = 1'b0;
    logic       samp_q = 1'b0;
    logic       dec;
    logic       busy, done, lock_refused, inverted, closed;
    logic [8:0] errors, ones;

    sampler_capture u_capture (
        .ck2    (ck2),
        .rst_n  (rst_n),
        .samp_q (samp_q),
        .phase  (phase),
        .choose (start),
        .dec    (dec)
    );

    prbs_check u_check (
        .ck2          (ck2),
        .rst_n        (rst_n),
        .start        (start),
        .dec          (dec),
        .busy         (busy),
        .done         (done),
        .errors       (errors),
        .ones         (ones),
        .lock_refused (lock_refused),
        .inverted     (inverted),
        .closed       (closed)
    );

    // -------------------------------------------------------------------------
    // Sampler
    // -------------------------------------------------------------------------
    // As in logic_harness: one buffered decision a CKS edge, unknown for the
    // 50 ps around tcq.
    logic [DEPTH-1:0] decisions = '0;
    int               tcq = TCQ;
    int               edges_seen = 0;
    int               slot = DEPTH;
    int               point_edge = 0;
    int               point_count = 0;
    logic             point_flag = 1'b0;

    task automatic play(input int index);
        real  delay;
        logic value;
        begin
            #0.001;
            delay = phase * 500.0 / 256.0 + tcq - 25.0 - 0.001;
            if (delay > 0.0)
                #(delay);
            value  = (index < DEPTH) ? decisions[index] : 1'b0;
            samp_q = 1'bx;
            #50;
            samp_q = value;
        end
    endtask

    always @(posedge ck2) begin
        if (!rst_n) begin
            edges_seen = 0;
            slot       = DEPTH;
        end else begin
            if (start) begin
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
    // Points
    // -------------------------------------------------------------------------
    // Python sets phase and toggles go; start is 1 for the one cycle after
    // the next CK2 edge. point_done toggles one cycle after the checker's done.
    logic go         = 1'b0;
    logic point_done = 1'b0;

    always @(go) begin
        @(posedge ck2);
        start <= 1'b1;
        @(posedge ck2);
        start <= 1'b0;
        @(posedge done);
        @(posedge ck2);
        point_done = !point_done;
    end

    // -------------------------------------------------------------------------
    // Decisions as the checker receives them
    // -------------------------------------------------------------------------
    logic [DEPTH-1:0] received = '0;
    int               taken = DEPTH;
    int               unknown = 0;

    always @(posedge ck2) begin
        if (start)
            taken = 0;
        else if (taken < DEPTH) begin
            received[taken] = dec;
            if (busy && $isunknown(dec))
                unknown = unknown + 1;
            taken = taken + 1;
        end
    end

endmodule
