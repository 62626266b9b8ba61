* ============================================================================
* pcell_hv_inverter.spice   three-finger inverter, by hand
* ============================================================================
* Columns 1 and 3 are drains joined across the gap, each its own output;
* columns 0 and 2 are sources, apart on the n and the p side.

.SUBCKT hv_inverter_wn0p74_wp1p80_l0p45_f3_g0p80_d1 a ns0 ps0 y1 ns2 ps2 y3 sub well
MN0 ns0 a y1 sub sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MN1 y1 a ns2 sub sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MN2 ns2 a y3 sub sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 ps0 a y1 well sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MP1 y1 a ps2 well sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MP2 ps2 a y3 well sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
.ENDS
