* ============================================================================
* slice_tie.spice           schematic of the tie slice
* ============================================================================

.SUBCKT slice_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
* x is held high by a diode-connected PMOS and turns on the LO driver
MP0 x x VDD VDD sg13_hv_pmos m=1 w=0.74u l=0.45u ng=1
MN0 LO x VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
* y is held low by a diode-connected NMOS and turns on the HI driver
MN1 y y VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP1 HI y VDD VDD sg13_hv_pmos m=1 w=0.74u l=0.45u ng=1
.ENDS
