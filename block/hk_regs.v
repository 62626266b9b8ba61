// ============================================================================
// hk_regs.v                housekeeping configuration chain of slices
// ============================================================================

`timescale 1ns/1ps

module hk_regs #(
    parameter integer BITS = 32,
    parameter [7:0]   ID   = 8'hA5
) (
    input  wire            clk,
    input  wire            sdi,
    input  wire            we,
    output wire            sdo,
    output wire [BITS-1:0] cfg,
    output wire [7:0]      id
);

    localparam integer PART = BITS / 4;

    wire [BITS:0] chain;

    // Each quarter of the chain holds sdi with the opposite sense to the last.
    assign chain[0] = ~sdi;

    genvar bit;
    generate
        for (bit = 0; bit < BITS; bit = bit + 1) begin : stage
            wire d = (bit != 0 && bit % PART == 0) ? ~chain[bit] : chain[bit];

            // plain with a write enable, then hardened at CLK = 1, then at
            // both phases, then the guard-gate comparison register
            if (bit < PART) begin : plain
                // the plain group holds its value while we is low
                wire loaded = we ? d : chain[bit + 1];
                slice_tgff_x1 register (
                    .D   (loaded),
                    .CLK (clk),
                    .Q   (chain[bit + 1])
                );
            end else if (bit < 2 * PART) begin : hardened
                slice_frff_x1 register (
                    .D   (d),
                    .CLK (clk),
                    .Q   (chain[bit + 1])
                );
            end else if (bit < 3 * PART) begin : dual
                slice_dfrff_x1 register (
                    .D   (d),
                    .CLK (clk),
                    .Q   (chain[bit + 1])
                );
            end else begin : compared
                slice_ggff_x1 register (
                    .D   (d),
                    .CLK (clk),
                    .Q   (chain[bit + 1])
                );
            end
        end
    endgenerate

    // sdo is inverted so that it is a net of its own, not a second port
    // on the last register's output.
    assign cfg = chain[BITS:1];
    assign sdo = ~chain[BITS];

    // identification word, one tie cell a bit
    assign id = ID;

endmodule
