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
    logic       samp_q;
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
    loopback_sampler #(.TCQ(TCQ), .DEPTH(DEPTH)) sampler (
        .ck2    (ck2),
        .rst_n  (rst_n),
        .start  (start),
        .enable (1'b1),
        .phase  (phase),
        .dec    (dec),
        .busy   (busy),
        .samp_q (samp_q)
    );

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

endmodule
