# ============================================================================
# slice_ggff_x1.py          layout of the guard-gate flip-flop
# ============================================================================

from hvslice.channel import SUPPLY, Channel, Strip, assign_rows
from hvslice.slice import Slice, output_path

WN, WP, L = 0.45, 1.05, 0.45
SITES     = 37
ROW_COUNT = 7
ROW_PITCH = 0.38
LEFT      = 0.12

# Both ends of the cell are supply columns, because a strap there would come
# within M2.b of the D or the Q pin.  With those two ends and the eight
# inverter outputs that end strips, five strips are the fewest.
#
# input inverter and master with its guard gate (ma over mb), then the CLK
# inverter on the guard gate's supply; master delay pair; cp inverter, slave
# with its guard gate (sa over sb) and the slave forward inverter; slave
# delay pair; output inverter
STRIPS = [
    Strip([SUPPLY, "dn", "m1", "mf", ("ma", "mb"), SUPPLY, "cn"],
          [("D", "D"), ("cn", "cp"), ("cp", "cn"), ("m2", "m2"), ("md", "md"), ("CLK", "CLK")]),
    Strip(["md", SUPPLY, "mx"], [("mx", "mx"), ("m2", "m2")]),
    Strip(["cp", SUPPLY, "m2", "s1", "sf", ("sa", "sb"), SUPPLY, "s2"],
          [("cn", "cn"), ("m1", "m1"), ("cp", "cn"), ("cn", "cp"), ("s2", "s2"), ("sd", "sd"),
           ("s1", "s1")]),
    Strip(["sd", SUPPLY, "sx"], [("sx", "sx"), ("s2", "s2")]),
    Strip(["Q", SUPPLY], [("s2", "s2")]),
]

cell = Slice("slice_ggff_x1", sites=SITES)
t = cell.template
pins = {"D": t["metal2.d_track"], "CLK": t["metal2.clk_track"], "Q": -1 - t["metal2.q_track"]}
pin_xs = [(name, t.metal2_track(track, cell.width)) for name, track in pins.items()]
rows = assign_rows(STRIPS, LEFT, WN, L, ROW_COUNT, ROW_PITCH, pins=pin_xs, doubled=("cn",))
channel = Channel(cell, WN, WP, L, rows, ROW_PITCH, LEFT, pin_tracks=pins.values())
channel.place(STRIPS)
for name, track in pins.items():
    channel.pin(name, track, name)
channel.route()
for node in ("m1", "m2", "mf", "s1", "s2", "sf", "ma", "mb", "sa", "sb", "mx", "md", "sx", "sd",
             "cn", "cp"):
    channel.label(node)

cell.write(output_path("build/gds/slice_ggff_x1.gds"))
