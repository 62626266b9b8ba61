* slice_buf_x2 rise and fall at the bank clock load
* ============================================================================
* slice_buf_x2_balance.sp   edges of the clock buffer at the bank load
* ============================================================================

* The load is the clock of regbank8_dfrff: eight slice_dfrff_x1 CLK pins and
* the Metal2 bridge over eight rows (cell description of slice_buf_x2).  A
* moves as a ramp of 0.463 ns from 20 to 80 %.

.param ramp = '0.463n / 0.6'
.param bridge = 4.06f

vdd   VDD 0 {vdd}
vss   VSS 0 0
vin   A   0 pwl(0 0 2n 0 '2n + ramp' {vdd} 12n {vdd} '12n + ramp' 0 24n 0)

xdut  A   X  VDD VSS slice_buf_x2
cbr   X   0  {bridge}
xr0   VSS X  q0 VDD VSS slice_dfrff_x1
xr1   VSS X  q1 VDD VSS slice_dfrff_x1
xr2   VSS X  q2 VDD VSS slice_dfrff_x1
xr3   VSS X  q3 VDD VSS slice_dfrff_x1
xr4   VSS X  q4 VDD VSS slice_dfrff_x1
xr5   VSS X  q5 VDD VSS slice_dfrff_x1
xr6   VSS X  q6 VDD VSS slice_dfrff_x1
xr7   VSS X  q7 VDD VSS slice_dfrff_x1

.tran 2p 24n
.meas tran rise trig v(A) val='vdd/2' rise=1 targ v(X) val='vdd/2' rise=1
.meas tran fall trig v(A) val='vdd/2' fall=1 targ v(X) val='vdd/2' fall=1
.meas tran rise_slew trig v(X) val='0.2*vdd' rise=1 targ v(X) val='0.8*vdd' rise=1
.meas tran fall_slew trig v(X) val='0.8*vdd' fall=1 targ v(X) val='0.2*vdd' fall=1
.meas tran rise_ps param='rise * 1e12'
.meas tran fall_ps param='fall * 1e12'
.meas tran rise_slew_ps param='rise_slew * 1e12'
.meas tran fall_slew_ps param='fall_slew * 1e12'
.meas tran rise_over_fall param='rise / fall'
.meas tran slew_rise_over_fall param='rise_slew / fall_slew'
.end
