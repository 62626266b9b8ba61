* ============================================================================
* slice_nand2.spice         schematic of the two-input NAND slice
* ============================================================================

.SUBCKT slice_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* A's NMOS is the one next to Y, x is the node between the two
MN0 Y A x   VSS sg13_hv_nmos m=1 w=0.78u l=0.45u ng=1
MN1 x B VSS VSS sg13_hv_nmos m=1 w=0.78u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.47u l=0.45u ng=1
MP1 Y B VDD VDD sg13_hv_pmos m=1 w=1.47u l=0.45u ng=1
.ENDS
