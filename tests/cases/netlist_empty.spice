* ============================================================================
* netlist_empty.spice       schematic holding comments only
* ============================================================================

* slice_inv_x1 A Y VDD VSS
* MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
