* ============================================================================
* pcell_hv_mos_stack.spice  two fingers of a p stack of two, by hand
* ============================================================================
* Finger 0 runs from c0 through g0, i0_0 and g1 to c1, finger 1 from c1
* through g2, i1_0 and g3 to c2; the NWell tap is the body.

.SUBCKT hv_mos_stack_p_w0p74_l0p45_f2_s2 c0 c1 c2 g0 g1 g2 g3 well
MP0 c0 g0 i0_0 well sg13_hv_pmos m=1 w=0.74u l=0.45u ng=1
MP1 i0_0 g1 c1 well sg13_hv_pmos m=1 w=0.74u l=0.45u ng=1
MP2 c1 g2 i1_0 well sg13_hv_pmos m=1 w=0.74u l=0.45u ng=1
MP3 i1_0 g3 c2 well sg13_hv_pmos m=1 w=0.74u l=0.45u ng=1
.ENDS
