* ============================================================================
* strike_floating.spice     a guard gate whose inputs disagree
* ============================================================================

* float_gate: a guard gate with input a tied high and b tied low, so its
* output out and the p-stack inner node mb float, while ma is held low.  Q is
* held low through 1 kohm and meets none of them, so every strike holds.
.subckt float_gate D CLK Q VDD VSS
x0 mb VDD VDD VDD sg13_hv_pmos w=0.3u l=0.45u
x1 out VSS mb VDD sg13_hv_pmos w=0.3u l=0.45u
x2 out VSS ma VSS sg13_hv_nmos w=0.3u l=0.45u
x3 ma VDD VSS VSS sg13_hv_nmos w=0.3u l=0.45u
c0 out VSS 5f
r0 Q VSS 1k
.ends
