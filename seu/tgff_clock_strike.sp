* slice_tgff_x1 clock-node strikes with D opposite to Q
* ============================================================================
* tgff_clock_strike.sp      false clock pulses from strikes on cn and cp
* ============================================================================

* Q is loaded with 0 and D then moves to 1, so a false clock pulse shows as
* Q = 1 at the end.  Each clock node is struck only in the sense its off
* drain allows: at CLK = 0, cn (high) loses charge and cp (low) gains it,
* and at CLK = 1 the other way round.
.param clock_level=0 charge_cn=0 charge_cp=0
.param rise_tau=5p fall_tau=50p strike_at=8n

vdd   VDD 0 {vdd}
vss   VSS 0 0
vclk  CLK 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n {clock_level * vdd})
vd    D   0 pwl(0 0 4n 0 4.1n {vdd})
xdut  D CLK Q VDD VSS slice_tgff_x1
cq    Q   0 2.2f

* double-exponential strike; positive current leaves the struck node
bcn   xdut.cn 0 i = (1 - 2 * clock_level) * charge_cn * 1e-15 / (fall_tau - rise_tau)
+     * (exp(-max(time - strike_at, 0) / fall_tau) - exp(-max(time - strike_at, 0) / rise_tau))
bcp   xdut.cp 0 i = (2 * clock_level - 1) * charge_cp * 1e-15 / (fall_tau - rise_tau)
+     * (exp(-max(time - strike_at, 0) / fall_tau) - exp(-max(time - strike_at, 0) / rise_tau))

.control
foreach charge 0 40 80
  alterparam charge_cp = 0
  alterparam charge_cn = $charge
  alterparam clock_level = 0
  reset
  tran 1p 14n 0 5p
  meas tran q_end find v(q) at=14n
  echo "cn_clk0_q_at$charge = $&q_end"
  alterparam clock_level = 1
  reset
  tran 1p 14n 0 5p
  meas tran q_end find v(q) at=14n
  echo "cn_clk1_q_at$charge = $&q_end"
  alterparam charge_cn = 0
  alterparam charge_cp = $charge
  alterparam clock_level = 0
  reset
  tran 1p 14n 0 5p
  meas tran q_end find v(q) at=14n
  echo "cp_clk0_q_at$charge = $&q_end"
  alterparam clock_level = 1
  reset
  tran 1p 14n 0 5p
  meas tran q_end find v(q) at=14n
  echo "cp_clk1_q_at$charge = $&q_end"
end
.endc
.end
