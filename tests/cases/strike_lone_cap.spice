* ============================================================================
* strike_lone_cap.spice     storage nodes with no restoring device
* ============================================================================

* lone_cap: node n is 100 fF held low only by 100 Gohm, an off PMOS gives it
* a p+ drain, so a strike can charge it, and Q follows it through 1 ohm.
.subckt lone_cap D CLK Q VDD VSS
c0 n VSS 100f
r0 n VSS 1e11
r1 n Q 1
x0 n VDD VDD VDD sg13_hv_pmos w=0.3u l=0.45u
.ends

* big_cap: the same with 1 pF, which 1000 fC cannot move by half the supply.
.subckt big_cap D CLK Q VDD VSS
c0 n VSS 1p
r0 n VSS 1e11
r1 n Q 1
x0 n VDD VDD VDD sg13_hv_pmos w=0.3u l=0.45u
.ends

* high_cap: n is held high by 100 Gohm with only a p+ drain, so no strike
* can discharge it, and Q = 1 while the case expects 0.
.subckt high_cap D CLK Q VDD VSS
c0 n VSS 100f
r0 n VDD 1e11
r1 n Q 1
x0 n VDD VDD VDD sg13_hv_pmos w=0.3u l=0.45u
.ends
