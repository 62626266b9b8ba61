* slice_nand2 rise and fall balance at a fanout of four
* ============================================================================
* slice_nand2_balance.sp    rise and fall delay balance of the NAND
* ============================================================================

* Each input is driven in its own copy of the NAND, with the other input
* held at VDD and four slice_inv_x1 inputs on the output.  signoff sets
* vdd from the corner.

vdd   VDD 0 {vdd}
vss   VSS 0 0
vina  INA 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0)
vinb  INB 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0)

* input A switching
xdrva INA A   VDD VSS slice_inv_x1
xduta A   VDD Y   VDD VSS slice_nand2
xla1  Y   na1 VDD VSS slice_inv_x1
xla2  Y   na2 VDD VSS slice_inv_x1
xla3  Y   na3 VDD VSS slice_inv_x1
xla4  Y   na4 VDD VSS slice_inv_x1

* input B switching
xdrvb INB B   VDD VSS slice_inv_x1
xdutb VDD B   YB  VDD VSS slice_nand2
xlb1  YB  nb1 VDD VSS slice_inv_x1
xlb2  YB  nb2 VDD VSS slice_inv_x1
xlb3  YB  nb3 VDD VSS slice_inv_x1
xlb4  YB  nb4 VDD VSS slice_inv_x1

.tran 1p 10n
.meas tran fall trig v(A) val='vdd/2' rise=1 targ v(Y) val='vdd/2' fall=1
.meas tran rise trig v(A) val='vdd/2' fall=1 targ v(Y) val='vdd/2' rise=1
.meas tran fall_b trig v(B) val='vdd/2' rise=1 targ v(YB) val='vdd/2' fall=1
.meas tran rise_b trig v(B) val='vdd/2' fall=1 targ v(YB) val='vdd/2' rise=1
.meas tran fall_ps param='fall * 1e12'
.meas tran rise_ps param='rise * 1e12'
.meas tran fall_b_ps param='fall_b * 1e12'
.meas tran rise_b_ps param='rise_b * 1e12'
.meas tran rise_over_fall param='rise / fall'
.meas tran rise_over_fall_b param='rise_b / fall_b'
.end
