* ============================================================================
* slice_dfrff_x1.spice      schematic of the dual feedback recovery flip-flop
* ============================================================================

.SUBCKT slice_dfrff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* clock inverters, two fingers each
MN0  cn  CLK VSS VSS sg13_hv_nmos m=2 w=0.45u l=0.45u ng=1
MP0  cn  CLK VDD VDD sg13_hv_pmos m=2 w=1.05u l=0.45u ng=1
MN1  cp  cn  VSS VSS sg13_hv_nmos m=2 w=0.45u l=0.45u ng=1
MP1  cp  cn  VDD VDD sg13_hv_pmos m=2 w=1.05u l=0.45u ng=1

* input inverter
MN2  dn  D   VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP2  dn  D   VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* master: input gate open at CLK = 0, feedback gate open at CLK = 1;
* the feedback is a guard gate on m2 and sf, which drives mf only when
* the slave agrees with the master, and has two fingers; the forward
* inverter is 0.9 um long with two fingers, so that m2 stays near its rail
* while s1 and the floating mf share their old charge at a writing edge
MN3  dn  cn  m1  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP3  dn  cp  m1  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN4  m2  m1  VSS VSS sg13_hv_nmos m=2 w=0.45u l=0.9u ng=1
MP4  m2  m1  VDD VDD sg13_hv_pmos m=2 w=1.05u l=0.9u ng=1
MN5  mf  m2  ma  VSS sg13_hv_nmos m=2 w=0.45u l=0.45u ng=1
MN12 ma  sf  VSS VSS sg13_hv_nmos m=2 w=0.45u l=0.45u ng=1
MP5  mf  m2  mb  VDD sg13_hv_pmos m=2 w=1.05u l=0.45u ng=1
MP12 mb  sf  VDD VDD sg13_hv_pmos m=2 w=1.05u l=0.45u ng=1
MN6  mf  cp  m1  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP6  mf  cn  m1  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* slave: input gate open at CLK = 1, feedback gate open at CLK = 0;
* the feedback is a guard gate on s2 and qd, a delayed copy of s2 from an
* inverter pair of its own; the forward inverter is 0.9 um long and the
* guard gate has two fingers
MN7  m2  cp  s1  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP7  m2  cn  s1  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN8  s2  s1  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.9u ng=1
MP8  s2  s1  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.9u ng=1
MN9  sf  s2  sa  VSS sg13_hv_nmos m=2 w=0.45u l=0.45u ng=1
MN13 sa  qd  VSS VSS sg13_hv_nmos m=2 w=0.45u l=0.45u ng=1
MP9  sf  s2  sb  VDD sg13_hv_pmos m=2 w=1.05u l=0.45u ng=1
MP13 sb  qd  VDD VDD sg13_hv_pmos m=2 w=1.05u l=0.45u ng=1
MN10 sf  cn  s1  VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP10 sf  cp  s1  VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* qd pair: s2 to qx to qd, inside the slave loop
MN14 qx  s2  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP14 qx  s2  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
MN15 qd  qx  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP15 qd  qx  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1

* output inverter, driven from qd so that the load on Q stays out of the loop
MN11 Q   qd  VSS VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
MP11 Q   qd  VDD VDD sg13_hv_pmos m=1 w=1.05u l=0.45u ng=1
.ENDS
