* ============================================================================
* slice_buf_x2.spice        schematic of the slice clock buffer
* ============================================================================

.SUBCKT slice_buf_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 xn A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 xn A VDD VDD sg13_hv_pmos m=1 w=2.00u l=0.45u ng=1
MN1 X  xn VSS VSS sg13_hv_nmos m=2 w=0.74u l=0.45u ng=1
MP1 X  xn VDD VDD sg13_hv_pmos m=2 w=2.00u l=0.45u ng=1
.ENDS
