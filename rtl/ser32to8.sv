// -----------------------------------------------------------------------------
// ser32to8.sv  32:8 stage with CK2 output registers
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module ser32to8 (
    input  logic        ckw,
    input  logic        ck2,
    input  logic        rst_n,
    input  logic [31:0] word,
    output logic [7:0]  d
);

    // Word boundary. The toggle flips on every CKW edge and is compared with
    // its copy on CK2, so the first CK2 edge after a CKW edge sees a
    // difference. That is the edge 500 ps after the word changed, never the
    // shared edge itself.
    //
    // Latency: a word loaded on `word` by the CKW edge at t0 gives byte 0 on d
    // from the CK2 edge at t0 + 500 ps, then bytes 1, 2 and 3 from t0 + 1000,
    // t0 + 1500 and t0 + 2000 ps. The last byte is taken at the next shared
    // edge, before the next word arrives, so the stream has no gap.
    logic       toggle;
    logic       toggle_seen;
    logic [1:0] next_byte;
    logic [1:0] byte_select;

    always_ff @(posedge ckw or negedge rst_n) begin
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    assign byte_select = (toggle != toggle_seen) ? 2'd0 : next_byte;

    // output registers
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            next_byte   <= 2'd0;
            d           <= '0;
        end else begin
            toggle_seen <= toggle;
            next_byte   <= byte_select + 2'd1;
            d           <= word[8 * byte_select +: 8];
        end
    end

endmodule
