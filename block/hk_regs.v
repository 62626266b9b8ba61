// ============================================================================
// hk_regs.v                housekeeping configuration chain of slices
// ============================================================================

`timescale 1ns/1ps

module hk_regs #(
    parameter integer BITS = 16
) (
    input  wire            clk,
    input  wire            sdi,
    output wire            sdo,
    output wire [BITS-1:0] cfg
);

    wire [BITS:0] chain;

    // The lower half of the chain holds sdi inverted, the upper half true.
    assign chain[0] = ~sdi;

    genvar bit;
    generate
        for (bit = 0; bit < BITS; bit = bit + 1) begin : stage
            wire d = (bit == BITS / 2) ? ~chain[bit] : chain[bit];

            // the upper half holds hardened registers
            if (bit < BITS / 2) begin : plain
                slice_tgff_x1 register (
                    .D   (d),
                    .CLK (clk),
                    .Q   (chain[bit + 1])
                );
            end else begin : hardened
                slice_frff_x1 register (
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

endmodule
