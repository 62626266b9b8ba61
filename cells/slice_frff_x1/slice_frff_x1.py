# ============================================================================
# slice_frff_x1.py          layout of the feedback recovery flip-flop
# ============================================================================

from hvslice.channel import SUPPLY, Channel, Strip
from hvslice.slice import Slice, output_path

WN, WP, L = 0.45, 1.05, 0.45
FORWARD_L = 0.9
SITES     = 27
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
}

# sf's row ends at its strap, one gate pitch left of the s2 gate on the same
# row; the strap moves left within its pad so the two keep M1.b.
SHIFTS = {"sf": -0.055}

# master with its guard gate, whose n and p stacks meet at the unjoined
# column ma over mb, and its forward inverter at L = 0.9 um; slave and
# output; slave inverter with the clock input inverter; clock output
# inverter
STRIPS = [
    Strip([SUPPLY, "dn", "m1", "mf", ("ma", "mb"), SUPPLY, "m2", "s1", "sf", SUPPLY, "Q"],
          [("D", "D"), ("cn", "cp"), ("cp", "cn"), ("m2", "m2"), ("sf", "sf"), ("m1", "m1"),
           ("cp", "cn"), ("cn", "cp"), ("s2", "s2"), ("s2", "s2")], {5: FORWARD_L}),
    Strip(["s2", SUPPLY, "cn"], [("s1", "s1"), ("CLK", "CLK")]),
    Strip(["cp", SUPPLY], [("cn", "cn")]),
]

cell = Slice("slice_frff_x1", sites=SITES)
t = cell.template
pins = {"D": t["metal2.d_track"], "CLK": t["metal2.clk_track"], "Q": -1 - t["metal2.q_track"]}
channel = Channel(cell, WN, WP, L, ROWS, ROW_PITCH, LEFT, pin_tracks=pins.values(),
                  shifts=SHIFTS)
channel.place(STRIPS)
for name, track in pins.items():
    channel.pin(name, track, name)
channel.route()
for node in ("m1", "m2", "mf", "s1", "s2", "sf", "ma", "mb", "cn", "cp"):
    channel.label(node)

cell.write(output_path("build/gds/slice_frff_x1.gds"))
