* ============================================================================
* pcell_hv_guard_gate.spice two-finger guard gate at L = 0.9 um, by hand
* ============================================================================
* Each finger has inputs of its own, A on the left gate and B on the right;
* column 1 is the output, columns 0 and 2 the supplies.

.SUBCKT hv_guard_gate_wn0p30_wp2p72_l0p90_f2_g0p80_d1 a0 b0 a1 b1 ns0 ps0 y1 ns2 ps2 sub well
MN0 ns0 a0 ni0 sub sg13_hv_nmos m=1 w=0.30u l=0.90u ng=1
MN1 ni0 b0 y1 sub sg13_hv_nmos m=1 w=0.30u l=0.90u ng=1
MN2 y1 a1 ni1 sub sg13_hv_nmos m=1 w=0.30u l=0.90u ng=1
MN3 ni1 b1 ns2 sub sg13_hv_nmos m=1 w=0.30u l=0.90u ng=1
MP0 ps0 a0 pi0 well sg13_hv_pmos m=1 w=2.72u l=0.90u ng=1
MP1 pi0 b0 y1 well sg13_hv_pmos m=1 w=2.72u l=0.90u ng=1
MP2 y1 a1 pi1 well sg13_hv_pmos m=1 w=2.72u l=0.90u ng=1
MP3 pi1 b1 ps2 well sg13_hv_pmos m=1 w=2.72u l=0.90u ng=1
.ENDS
