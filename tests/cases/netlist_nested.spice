* ============================================================================
* netlist_nested.spice      subcircuit opened inside another
* ============================================================================

.SUBCKT nokit_buf_x1 A Y VDD VSS
.SUBCKT slice_inv_x1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
.ENDS
.ENDS
