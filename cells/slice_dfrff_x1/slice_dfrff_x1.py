# ============================================================================
# slice_dfrff_x1.py         layout of the dual feedback recovery flip-flop
# ============================================================================

from hvslice.channel import SUPPLY, Channel, Strip
from hvslice.slice import Slice, output_path

WN, WP, L = 0.45, 1.05, 0.45
SITES     = 30
ROW_PITCH = 0.38
LEFT      = 0.12

ROWS = {
    "cn":  [1, 5],
    "m1":  [2],
    "s1":  [2],
    "cp":  [3],
    "m2":  [4],
    "Q":   [4],
    "s2":  [6],
    "D":   [6],
    "CLK": [7],
    "sf":  [6],
    "qd":  [7],
}

# sf's row ends at its strap, one gate pitch left of the s2 gate on the same
# row, and Q's strap stands 0.42 um from its pin; both straps move left
# within their pads so that the Metal1 beside them keeps M1.b.
SHIFTS = {"sf": -0.055, "Q": -0.05}

# clock input inverter at the left edge, so CLK's row stays short and its
# far end carries qd; clock output inverter, master with its guard gate
# (ma over mb), slave with its guard gate (sa over sb) and the qd inverter;
# slave and output inverters
STRIPS = [
    Strip([SUPPLY, "cn"], [("CLK", "CLK")]),
    Strip(["cp", SUPPLY, "dn", "m1", "mf", ("ma", "mb"), SUPPLY, "m2", "s1", "sf", ("sa", "sb"),
           SUPPLY, "qd"],
          [("cn", "cn"), ("D", "D"), ("cn", "cp"), ("cp", "cn"), ("m2", "m2"), ("sf", "sf"), ("m1", "m1"),
           ("cp", "cn"), ("cn", "cp"), ("s2", "s2"), ("qd", "qd"), ("Q", "Q")]),
    Strip(["s2", SUPPLY, "Q"], [("s1", "s1"), ("s2", "s2")]),
]

cell = Slice("slice_dfrff_x1", sites=SITES)
t = cell.template
pins = {"D": t["metal2.d_track"], "CLK": t["metal2.clk_track"], "Q": -1 - t["metal2.q_track"]}
channel = Channel(cell, WN, WP, L, ROWS, ROW_PITCH, LEFT, pin_tracks=pins.values(),
                  shifts=SHIFTS)
channel.place(STRIPS)
for name, track in pins.items():
    channel.pin(name, track, name)
channel.route()
for node in ("m1", "m2", "mf", "s1", "s2", "sf", "qd", "ma", "mb", "sa", "sb"):
    channel.label(node)

cell.write(output_path("build/gds/slice_dfrff_x1.gds"))
