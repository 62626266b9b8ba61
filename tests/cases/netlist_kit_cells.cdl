* ============================================================================
* netlist_kit_cells.cdl     kit-style CDL with a resistor and thick devices
* ============================================================================

.SUBCKT kit_resistor A B
R0 A B rppd w=0.5u l=1u
MN0 A B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS

.SUBCKT kit_dff D Q VDD VSS
MN0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 Q D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP1 Q D VDD VDD sg13_lv_pmos w=0.42u
+ l=0.13u
.ENDS

.SUBCKT kit_thick A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.45u l=0.45u
.ENDS
