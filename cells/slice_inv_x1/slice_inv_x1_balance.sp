* slice_inv_x1 rise and fall balance at a fanout of four
* ============================================================================
* slice_inv_x1_balance.sp   rise and fall delay balance of the inverter
* ============================================================================

vdd   VDD 0 {vdd}
vss   VSS 0 0
vin   IN  0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0)

* driver, cell under test and four loads
xdrv  IN  A  VDD VSS slice_inv_x1
xdut  A   Y  VDD VSS slice_inv_x1
xl1   Y   n1 VDD VSS slice_inv_x1
xl2   Y   n2 VDD VSS slice_inv_x1
xl3   Y   n3 VDD VSS slice_inv_x1
xl4   Y   n4 VDD VSS slice_inv_x1

.tran 1p 10n
.meas tran fall trig v(A) val='vdd/2' rise=1 targ v(Y) val='vdd/2' fall=1
.meas tran rise trig v(A) val='vdd/2' fall=1 targ v(Y) val='vdd/2' rise=1
.meas tran fall_ps param='fall * 1e12'
.meas tran rise_ps param='rise * 1e12'
.meas tran rise_over_fall param='rise / fall'
.end
