* slice_dfrff_x1 write window after a rising edge that loads a new D
* ============================================================================
* slice_dfrff_x1_window.sp  rising edge to sf driven, light and full Q load
* ============================================================================

* After an edge that loads a new D, the slave guard gate sees s2 new and qd
* old until qd has followed s2 through its inverter pair, so sf floats, the
* master guard gate sees m2 new and sf old, mf floats and m1 is only a
* dynamic node (design review DR-18, DR-32).  The window runs from CLK at
* half the supply to sf at half the supply in its new sense.  Each data
* value is loaded at Q's max_capacitance of 0.08 pF (heavy) and at 0.5 fF,
* the lightest load of the Liberty tables; Q must take the new D in every
* run.  Q is outside the slave loop, so the two windows must agree.
.param level=1 load=0.5f slew_full=0.772n
vdd   VDD 0 {vdd}
vss   VSS 0 0
vclk  CLK 0 pwl(0 0 1n 0 {1n + slew_full} {vdd} 5n {vdd} {5n + slew_full} 0
+              10n 0 {10n + slew_full} {vdd} 20n {vdd})
vd    D   0 pwl(0 {(1 - level) * vdd} 7n {(1 - level) * vdd} {7n + slew_full} {level * vdd}
+              20n {level * vdd})
xdut  D CLK Q VDD VSS slice_dfrff_x1
cq    Q   0 {load}

.control
set heavy = 0.08p
let window_heavy = 0
let window_light = 0
foreach load $heavy 0.5f
  foreach level 0 1
    alterparam level = $level
    alterparam load = $load
    reset
    tran 1p 20n 0 5p
    let supply = v(vdd)[0]
    let half = supply / 2
    meas tran edge when v(clk)=$&half rise=2
    meas tran q_end find v(q) at=19.9n
    if $level = 1
      meas tran driven when v(xdut.sf)=$&half rise=1 from=10n
      let q_wrong = abs(q_end - supply)
    else
      meas tran driven when v(xdut.sf)=$&half fall=1 from=10n
      let q_wrong = abs(q_end)
    end
    let window = (driven - edge) / 1n
    if q_wrong > 0.1 * supply
      let window = 1e3
    end
    if $load = $heavy
      let window_heavy = max(window_heavy, window)
    else
      let window_light = max(window_light, window)
    end
  end
end
echo "window_ns = $&window_heavy"
echo "window_light_ns = $&window_light"
.endc
.end
