* ============================================================================
* slice_fill.spice          schematic of the filler slice
* ============================================================================

.SUBCKT slice_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
