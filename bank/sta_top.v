// ============================================================================
// sta_top.v                timing top of the register bank
// ============================================================================

module sta_top (
    input  [7:0] D,
    input        CLK,
    output [7:0] Q
);

    regbank8_dfrff bank (.D(D), .CLK(CLK), .Q(Q));

endmodule
