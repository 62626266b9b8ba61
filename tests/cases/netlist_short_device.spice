* ============================================================================
* netlist_short_device.spice MOSFET line with no model or bulk
* ============================================================================

.SUBCKT slice_inv_x1 A Y VDD VSS
MN0 Y A VSS
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
.ENDS
