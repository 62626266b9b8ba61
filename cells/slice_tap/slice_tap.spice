* ============================================================================
* slice_tap.spice           schematic of the tap and endcap slice
* ============================================================================

.SUBCKT slice_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
