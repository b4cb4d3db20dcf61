// -----------------------------------------------------------------------------
// prbs_gen.sv  Word source: mission data, PRBS7 or square wave
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module prbs_gen (
    input  logic        ckw,
    input  logic        rst_n,
    input  logic [1:0]  pattern,
    input  logic [31:0] din,
    output logic [31:0] word
);

    localparam logic [1:0]  PATTERN_DIN    = 2'd0;
    localparam logic [1:0]  PATTERN_PRBS7  = 2'd1;
    localparam logic [1:0]  PATTERN_SQUARE = 2'd2;
    localparam logic [6:0]  SEED           = 7'h7F;
    localparam logic [31:0] SQUARE_WORD    = 32'h0000_FFFF;

    // window[k] is serial bit n+k, window[0] the next bit to send. The seed
    // is written most significant bit first, so 0x7F reads the same both ways.
    logic [6:0] window;

    // 32 bits of the word and the next window
    function automatic logic [38:0] extend(input logic [6:0] start);
        logic [38:0] bits;
        bits = {32'd0, start};
        for (int n = 7; n < 39; n++)
            bits[n] = bits[n - 6] ^ bits[n - 7];
        return bits;
    endfunction

    // The stream is worked out inside the clocked block, once an edge, because
    // a continuous assignment of the loop costs the simulator far more.
    // PRBS7 free-runs whatever the pattern; pattern 3 is reserved and sends
    // mission data.
    always_ff @(posedge ckw or negedge rst_n) begin
        if (!rst_n) begin
            window <= SEED;
            word   <= '0;
        end else begin
            logic [38:0] stream;
            stream = extend(window);
            window <= stream[38:32];
            case (pattern)
                PATTERN_PRBS7:  word <= stream[31:0];
                PATTERN_SQUARE: word <= SQUARE_WORD;
                PATTERN_DIN:    word <= din;
                default:        word <= din;
            endcase
        end
    end

endmodule
