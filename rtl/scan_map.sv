// -----------------------------------------------------------------------------
// scan_map.sv  256-point map of error counts
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module scan_map (
    input  logic       ck2,
    input  logic       we,
    input  logic [7:0] waddr,
    input  logic [8:0] wdata,
    input  logic [7:0] raddr,
    output logic [8:0] rdata
);

    // Flops with no reset. The read is combinational, so the register block
    // can register it in the same cycle as its own read data.
    logic [8:0] counts [256];

    always_ff @(posedge ck2) begin
        if (we)
            counts[waddr] <= wdata;
    end

    assign rdata = counts[raddr];

endmodule
