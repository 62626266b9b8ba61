* ============================================================================
* regbank8_dfrff.spice     schematic of the eight-bit DFRFF register bank
* ============================================================================
* Written by hand from section 9 of the architecture, never from the
* layout.  The subcircuits slice_buf_x2 and slice_dfrff_x1 are the
* slices' own schematics, which signoff reads as other cells of the
* library; the filler slices hold no device and are left out.

.SUBCKT regbank8_dfrff D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS
*.PININFO D[0]:I D[1]:I D[2]:I D[3]:I D[4]:I D[5]:I D[6]:I D[7]:I CLK:I Q[0]:O Q[1]:O Q[2]:O Q[3]:O Q[4]:O Q[5]:O Q[6]:O Q[7]:O VDD:B VSS:B

* the clock buffer in the bottom row drives the CLK track of every row
xbuf CLK clkb VDD VSS slice_buf_x2

* bit i in row i + 1
xbit0 D[0] clkb Q[0] VDD VSS slice_dfrff_x1
xbit1 D[1] clkb Q[1] VDD VSS slice_dfrff_x1
xbit2 D[2] clkb Q[2] VDD VSS slice_dfrff_x1
xbit3 D[3] clkb Q[3] VDD VSS slice_dfrff_x1
xbit4 D[4] clkb Q[4] VDD VSS slice_dfrff_x1
xbit5 D[5] clkb Q[5] VDD VSS slice_dfrff_x1
xbit6 D[6] clkb Q[6] VDD VSS slice_dfrff_x1
xbit7 D[7] clkb Q[7] VDD VSS slice_dfrff_x1
.ENDS
