* ============================================================================
* slice_ggff_x1.spice       schematic of the guard-gate flip-flop
* ============================================================================

.SUBCKT slice_ggff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* clock inverters
MN0  cn  CLK VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP0  cn  CLK VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN1  cp  cn  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP1  cp  cn  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* input inverter
MN2  dn  D   VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP2  dn  D   VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* master: input gate open at CLK = 0, feedback gate open at CLK = 1;
* the feedback is a guard gate on m2 and md, its own input delayed by
* two inverters
MN3  dn  cn  m1  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP3  dn  cp  m1  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN4  m2  m1  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP4  m2  m1  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN5  mf  m2  ma  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MN12 ma  md  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP5  mf  m2  mb  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MP12 mb  md  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN6  mf  cp  m1  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP6  mf  cn  m1  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* master delay: m2 to mx to md
MN14 mx  m2  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP14 mx  m2  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN15 md  mx  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP15 md  mx  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* slave: input gate open at CLK = 1, feedback gate open at CLK = 0;
* the feedback is a guard gate on s2 and sd, its own input delayed by
* two inverters
MN7  m2  cp  s1  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP7  m2  cn  s1  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN8  s2  s1  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP8  s2  s1  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN9  sf  s2  sa  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MN13 sa  sd  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP9  sf  s2  sb  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MP13 sb  sd  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN10 sf  cn  s1  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP10 sf  cp  s1  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* slave delay: s2 to sx to sd
MN16 sx  s2  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP16 sx  s2  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN17 sd  sx  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP17 sd  sx  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* output inverter
MN11 Q   s2  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP11 Q   s2  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
.ENDS
