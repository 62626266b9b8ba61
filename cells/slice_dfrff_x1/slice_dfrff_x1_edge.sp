* slice_dfrff_x1 master node m1 at the rising clock edge
* ============================================================================
* slice_dfrff_x1_edge.sp     charge sharing from mf onto m1 at the edge
* ============================================================================

* D moves while CLK = 0, so the master guard gate sees m2 new and sf old
* and mf floats at the old level.  At the rising edge the feedback gate
* joins mf to m1, and sf stays old until qd has followed s2 through its
* inverter pair.  Each run moves D a given time before the edge and records
* how close m1 comes to half the supply from the edge, or from the time m1
* has made 90 % of its move if that is later, to 2 ns after the edge; Q
* must still take the new D.  The shortest lead is just over the setup time
* at ss (0.556 ns, D rising, 0.463 ns edges).  There m1 finishes its move
* only once sf turns, over 2 ns after the edge, so where it has not made
* 90 % of its move inside the watch, the watch starts at the edge.
.param lead=0.6n level=1 slew_full=0.772n
vdd   VDD 0 {vdd}
vss   VSS 0 0
vclk  CLK 0 pwl(0 0 1n 0 {1n + slew_full} {vdd} 3n {vdd} {3n + slew_full} 0
+              6n 0 {6n + slew_full} {vdd} 10n {vdd})
vd    D   0 pwl(0 {(1 - level) * vdd} {6n + slew_full / 2 - lead - slew_full / 2} {(1 - level) * vdd}
+              {6n + slew_full / 2 - lead + slew_full / 2} {level * vdd} 10n {level * vdd})
xdut  D CLK Q VDD VSS slice_dfrff_x1
cq    Q   0 2.2f

.control
let least = 1e3
foreach level 0 1
  foreach lead 0.6n 1n 2n
    alterparam level = $level
    alterparam lead = $lead
    reset
    tran 1p 10n 0 5p
    let supply = v(vdd)[0]
    let half = supply / 2
    meas tran edge when v(clk)=$&half rise=2
    meas tran q_end find v(q) at=9.9n
    let stop = edge + 2n
    if $level = 1
      let settled = 0.1 * supply
      meas tran arrived when v(xdut.m1)=$&settled fall=1 from=4n
      let start = max(edge, arrived)
      if start > stop
        let start = edge
      end
      meas tran high max v(xdut.m1) from=$&start to=$&stop
      let margin = half - high
      let q_wrong = abs(q_end - supply)
    else
      let settled = 0.9 * supply
      meas tran arrived when v(xdut.m1)=$&settled rise=1 from=4n
      let start = max(edge, arrived)
      if start > stop
        let start = edge
      end
      meas tran low min v(xdut.m1) from=$&start to=$&stop
      let margin = low - half
      let q_wrong = abs(q_end)
    end
    if q_wrong > 0.1 * supply
      let margin = -1
    end
    if margin < least
      let least = margin
    end
  end
end
echo "m1_margin = $&least"
.endc
.end
