* ============================================================================
* strike_tiny_bank.spice    two-bit banks with lone capacitor buffer nodes
* ============================================================================

* tiny_bank: clkb is 100 fF held low only by 100 Gohm, with a p+ drain from
* an off PMOS, and only Q[1] follows it through 1 ohm.  Q[0] is held low by
* 1 kohm.  xbuf_xn is 1 pF, which 1000 fC cannot move by half the supply.
.subckt tiny_bank D[0] D[1] CLK Q[0] Q[1] VDD VSS
c0 clkb VSS 100f
r0 clkb VSS 1e11
r1 clkb Q[1] 1
x0 clkb VDD VDD VDD sg13_hv_pmos w=0.3u l=0.45u
c1 xbuf_xn VSS 1p
r2 xbuf_xn VSS 1e11
x1 xbuf_xn VDD VDD VDD sg13_hv_pmos w=0.3u l=0.45u
r3 Q[0] VSS 1k
.ends

* no_buffer: the same bits with no buffer nets at all.
.subckt no_buffer D[0] D[1] CLK Q[0] Q[1] VDD VSS
c0 n VSS 100f
r0 n VSS 1e11
x0 n VDD VDD VDD sg13_hv_pmos w=0.3u l=0.45u
r1 Q[0] VSS 1k
r2 Q[1] VSS 1k
.ends
