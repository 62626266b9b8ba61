* slice_tie outputs struck with 1000 fC
* ============================================================================
* slice_tie_strike.sp       tie outputs after a heavy strike
* ============================================================================

* Each node is struck in its own implant's sense: HI and x carry p
* diffusion and are charged, LO and y carry n diffusion and are discharged.
* The strikes come 20 ns apart, and each output is read 10 ns after the
* strike that bears on it, as a share of the supply away from its rail.
* Each output drives four inverter inputs.
.param charge=1000f rise=5p fall=50p
.param peak={charge / (fall - rise)}
vdd   VDD 0 {vdd}
vss   VSS 0 0
xdut  HI LO VDD VSS slice_tie
xh1   HI h1 VDD VSS slice_inv_x1
xh2   HI h2 VDD VSS slice_inv_x1
xh3   HI h3 VDD VSS slice_inv_x1
xh4   HI h4 VDD VSS slice_inv_x1
xl1   LO l1 VDD VSS slice_inv_x1
xl2   LO l2 VDD VSS slice_inv_x1
xl3   LO l3 VDD VSS slice_inv_x1
xl4   LO l4 VDD VSS slice_inv_x1

ihi   0 HI      exp(0 {peak} 2n  {rise} 2n  {fall})
ilo   LO 0      exp(0 {peak} 22n {rise} 22n {fall})
ix    0 xdut.x  exp(0 {peak} 42n {rise} 42n {fall})
iy    xdut.y 0  exp(0 {peak} 62n {rise} 62n {fall})

.tran 1p 80n 0 5p
.meas tran hi_peak max v(HI) from=2n to=12n
.meas tran lo_peak min v(LO) from=22n to=32n
.meas tran x_peak  max v(xdut.x) from=42n to=52n
.meas tran y_peak  min v(xdut.y) from=62n to=72n
.meas tran hi_at  find v(HI) at=12n
.meas tran lo_at  find v(LO) at=32n
.meas tran lo_x   find v(LO) at=52n
.meas tran hi_y   find v(HI) at=72n
.meas tran hi_error   param='abs(hi_at - vdd) / vdd'
.meas tran lo_error   param='abs(lo_at) / vdd'
.meas tran x_lo_error param='abs(lo_x) / vdd'
.meas tran y_hi_error param='abs(hi_y - vdd) / vdd'
.end
