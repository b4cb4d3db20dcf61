// -----------------------------------------------------------------------------
// sampler_capture.sv  Sampler decision into CK2 on the safe edge
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module sampler_capture #(
    parameter int TCQ_CODES = 143
) (
    input  logic       ck2,
    input  logic       rst_n,
    input  logic       samp_q,
    input  logic [7:0] phase,
    input  logic       choose,
    output logic       dec
);

    // samp_q changes (phase + TCQ_CODES) codes of 500/256 ps after a CK2
    // rising edge, modulo the period. Within 64 codes of the rising edge it
    // is taken on the falling edge, else on the rising edge. With 271 to
    // 286 ps of clock-to-q the chosen edge stays at least 116 ps clear of the
    // change. The choice is made from `phase` at the CK2 edge where `choose`
    // is 1, so phase must hold the point's value at that edge.
    //
    // Latency, decision n being that of the CKS edge in CK2 cycle n (the
    // cycle that starts at CK2 rising edge n), TCQ_CODES = 143:
    //   phase   0 to  48  rising edge   dec from rising edge n + 1
    //   phase  49 to 177  falling edge  taken at the falling edge in cycle
    //                                   n + 1, dec from rising edge n + 2
    //   phase 178 to 255  rising edge   dec from rising edge n + 2
    // The step from one to two cycles between phases 48 and 49 is harmless
    // because the checker locks to the stream it receives.
    logic [7:0] change;
    logic       near_rising;
    logic       use_falling;
    logic       falling_q;

    assign change      = phase + 8'(TCQ_CODES);
    assign near_rising = (change <= 8'd64) || (change >= 8'd192);

    // choice held for the point
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n)
            use_falling <= 1'b0;
        else if (choose)
            use_falling <= near_rising;
    end

    // falling-edge path
    always_ff @(negedge ck2 or negedge rst_n) begin
        if (!rst_n)
            falling_q <= 1'b0;
        else
            falling_q <= samp_q;
    end

    // one decision a cycle
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n)
            dec <= 1'b0;
        else
            dec <= use_falling ? falling_q : samp_q;
    end

endmodule
