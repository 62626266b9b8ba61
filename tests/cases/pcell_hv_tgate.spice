* ============================================================================
* pcell_hv_tgate.spice      transmission gate at its defaults, by hand
* ============================================================================
* The n and p columns stay apart, as do the two gates.

.SUBCKT hv_tgate_wn0p74_wp1p00_l0p45_g0p80_d1 n0 n1 p0 p1 gn gp sub well
MN0 n0 gn n1 sub sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 p0 gp p1 well sg13_hv_pmos m=1 w=1.00u l=0.45u ng=1
.ENDS
