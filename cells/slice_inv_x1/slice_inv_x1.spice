* ============================================================================
* slice_inv_x1.spice        schematic of the slice inverter
* ============================================================================

.SUBCKT slice_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
.ENDS
