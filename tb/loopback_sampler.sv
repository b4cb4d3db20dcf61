// -----------------------------------------------------------------------------
// loopback_sampler.sv  Sampler stand-in of the logic harnesses
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module loopback_sampler #(
    parameter int TCQ   = 280,      // ps, sampler clock-to-q
    parameter int DEPTH = 320       // decisions a point buffer holds
) (
    input  logic       ck2,
    input  logic       rst_n,
    input  logic       start,       // the checker's point start
    input  logic       enable,      // sampler on; samp_q held at 0 otherwise
    input  logic [7:0] phase,
    input  logic       dec,         // the checker's decision input
    input  logic       busy,        // the checker's point in progress
    output logic       samp_q
);

    // -------------------------------------------------------------------------
    // Decisions played out
    // -------------------------------------------------------------------------
    // CKS rises phase * 500/256 ps after every CK2 rising edge. Each CKS edge
    // takes the next decision of the buffer, read tcq - 25 ps after the edge,
    // and samp_q is unknown for the 50 ps around tcq. The buffer restarts at
    // every point and Python fills it once a point, after point_flag toggles.
    logic [DEPTH-1:0] decisions = '0;
    int               tcq = TCQ;
    int               edges_seen = 0;       // CK2 edges since rst_n release
    int               slot = DEPTH;
    int               point_edge = 0;       // CKS edge of the point's first decision
    int               point_count = 0;
    logic             point_flag = 1'b0;

    initial samp_q = 1'b0;

    task automatic play(input int index);
        real  delay;
        logic value;
        begin
            // the CK2 edge's own phase update lands first
            #0.001;
            delay = phase * 500.0 / 256.0 + tcq - 25.0 - 0.001;
            if (delay > 0.0)
                #(delay);
            if (!enable) begin
                samp_q = 1'b0;
            end else begin
                value  = (index < DEPTH) ? decisions[index] : 1'b0;
                samp_q = 1'bx;
                #50;
                samp_q = value;
            end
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
    // Decisions as the checker receives them
    // -------------------------------------------------------------------------
    // received[k] is the checker's decision k of the point in progress, the
    // value it samples at the k + 1st CK2 edge after the start edge.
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
