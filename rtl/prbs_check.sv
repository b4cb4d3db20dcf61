// -----------------------------------------------------------------------------
// prbs_check.sv  PRBS7 checker of one 288-decision point
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module prbs_check (
    input  logic       ck2,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec,
    output logic       busy,
    output logic       done,
    output logic [8:0] errors,
    output logic [8:0] ones,
    output logic       lock_refused,
    output logic       inverted,
    output logic       closed
);

    // Cycle alignment. The CK2 edge at which start is 1 is edge 0. The dec
    // values sampled at edges 1 to 288 are decisions 0 to 287. busy is 1
    // from edge 0 to edge 288. Edge 288 loads the results and sets done,
    // which is 1 for exactly the one cycle after it. The results change only
    // there and hold until the end of the next point. A start while busy
    // abandons the point in progress and begins a new one.
    localparam int unsigned DECISIONS  = 288;
    localparam int unsigned LOCK_LAST  = 31;
    localparam logic [8:0]  SATURATED  = 9'd511;
    localparam logic [8:0]  ONES_LOW   = 9'd64;
    localparam logic [8:0]  ONES_HIGH  = 9'd192;
    localparam logic [8:0]  INVERT_MIN = 9'd240;

    logic [8:0] index;
    logic [6:0] received;
    logic [6:0] reference;
    logic       refused;
    logic [8:0] error_count;
    logic [8:0] ones_count;
    logic [8:0] syndrome_count;

    // newest bit in [0]: [5] is n-6 and [6] is n-7
    logic       predicted;
    logic       syndrome;
    logic       counting;
    logic       last;
    logic [6:0] received_next;
    logic [8:0] error_next;
    logic [8:0] ones_next;
    logic [8:0] syndrome_next;
    logic       closed_next;

    assign predicted     = reference[5] ^ reference[6];
    assign syndrome      = dec ^ received[5] ^ received[6];
    assign counting      = busy && (index > 9'(LOCK_LAST));
    assign last          = busy && (index == 9'(DECISIONS - 1));
    assign received_next = {received[5:0], dec};

    assign error_next    = (dec != predicted && error_count != SATURATED) ? error_count + 9'd1 : error_count;
    assign ones_next     = ones_count + 9'(dec);
    assign syndrome_next = syndrome_count + 9'(syndrome);
    assign closed_next   = refused || (ones_next < ONES_LOW) || (ones_next > ONES_HIGH);

    // decision counter
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            index <= '0;
        end else if (start) begin
            busy  <= 1'b1;
            index <= '0;
        end else if (busy) begin
            busy  <= !last;
            index <= index + 9'd1;
        end
    end

    // lock, then free-running reference and counts
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            received       <= '0;
            reference      <= '0;
            refused        <= 1'b0;
            error_count    <= '0;
            ones_count     <= '0;
            syndrome_count <= '0;
        end else if (start) begin
            refused        <= 1'b0;
            error_count    <= '0;
            ones_count     <= '0;
            syndrome_count <= '0;
        end else if (busy) begin
            received <= received_next;
            if (index == 9'(LOCK_LAST)) begin
                reference <= received_next;
                refused   <= (received_next == '0);
            end else if (counting) begin
                reference      <= {reference[5:0], predicted};
                error_count    <= error_next;
                ones_count     <= ones_next;
                syndrome_count <= syndrome_next;
            end
        end
    end

    // results at edge 288
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            done         <= 1'b0;
            errors       <= '0;
            ones         <= '0;
            lock_refused <= 1'b0;
            inverted     <= 1'b0;
            closed       <= 1'b0;
        end else begin
            done <= last && !start;
            if (last && !start) begin
                errors       <= closed_next ? SATURATED : error_next;
                ones         <= ones_next;
                lock_refused <= refused;
                inverted     <= (syndrome_next >= INVERT_MIN);
                closed       <= closed_next;
            end
        end
    end

endmodule
