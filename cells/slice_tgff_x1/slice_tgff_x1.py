# ============================================================================
# slice_tgff_x1.py          layout of the transmission-gate flip-flop
# ============================================================================

from hvslice.channel import SUPPLY, Channel, Strip
from hvslice.slice import Slice, output_path

WN, WP, L = 0.45, 1.05, 0.45
SITES     = 24
ROW_PITCH = 0.38
LEFT      = 0.12

# channel rows, 1 at the bottom; cn takes two so that every split gate
# finds its n net below its p net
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
}

# master, slave and output; slave inverter with the clock input inverter;
# clock output inverter
STRIPS = [
    Strip([SUPPLY, "dn", "m1", "mf", SUPPLY, "m2", "s1", "sf", SUPPLY, "Q"],
          [("D", "D"), ("cn", "cp"), ("cp", "cn"), ("m2", "m2"), ("m1", "m1"),
           ("cp", "cn"), ("cn", "cp"), ("s2", "s2"), ("s2", "s2")]),
    Strip(["s2", SUPPLY, "cn"], [("s1", "s1"), ("CLK", "CLK")]),
    Strip(["cp", SUPPLY], [("cn", "cn")]),
]

cell = Slice("slice_tgff_x1", sites=SITES)
t = cell.template
pins = {"D": t["metal2.d_track"], "CLK": t["metal2.clk_track"], "Q": -1 - t["metal2.q_track"]}
channel = Channel(cell, WN, WP, L, ROWS, ROW_PITCH, LEFT, pin_tracks=pins.values())
channel.place(STRIPS)
for name, track in pins.items():
    channel.pin(name, track, name)
channel.route()
for node in ("m1", "m2", "mf", "s1", "s2", "sf", "cn", "cp"):
    channel.label(node)

cell.write(output_path("build/gds/slice_tgff_x1.gds"))
