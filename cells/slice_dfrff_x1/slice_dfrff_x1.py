# ============================================================================
# slice_dfrff_x1.py         layout of the dual feedback recovery flip-flop
# ============================================================================

from hvslice.channel import SUPPLY, Channel, Strip, assign_rows
from hvslice.slice import Slice, output_path

WN, WP, L = 0.45, 1.05, 0.45
FORWARD_L = 0.9
SITES     = 48
ROW_PITCH = 0.38
ROW_COUNT = 7
LEFT      = 0.12

# Q's strap sits next to the Q pin on the same row, so it moves left within
# its pad until the two via pads on that row keep M1.b.
SHIFTS = {"Q": -0.07}

# clock inverters of two fingers each, the input inverter and the master with
# its guard gate of two fingers (ma over mb on both sides of a supply); the
# master forward inverter of two fingers at L = 0.9 um about one supply, and
# the slave with its guard gate of two fingers (sa over sb); the slave
# forward inverter at L = 0.9 um with the qx inverter, then the qd inverter
# with the output inverter
STRIPS = [
    Strip([SUPPLY, "cn", SUPPLY, "cp", SUPPLY, "dn", "m1", "mf", ("ma", "mb"), SUPPLY,
           ("ma", "mb"), "mf"],
          [("CLK", "CLK"), ("CLK", "CLK"), ("cn", "cn"), ("cn", "cn"), ("D", "D"), ("cn", "cp"),
           ("cp", "cn"), ("m2", "m2"), ("sf", "sf"), ("sf", "sf"), ("m2", "m2")]),
    Strip(["m2", SUPPLY, "m2", "s1", "sf", ("sa", "sb"), SUPPLY, ("sa", "sb"), "sf"],
          [("m1", "m1"), ("m1", "m1"), ("cp", "cn"), ("cn", "cp"), ("s2", "s2"), ("qd", "qd"),
           ("qd", "qd"), ("s2", "s2")], {0: FORWARD_L, 1: FORWARD_L}),
    Strip(["s2", SUPPLY, "qx"], [("s1", "s1"), ("s2", "s2")], {0: FORWARD_L}),
    Strip(["qd", SUPPLY, "Q"], [("qx", "qx"), ("qd", "qd")]),
]

cell = Slice("slice_dfrff_x1", sites=SITES)
t = cell.template
pins = {"D": t["metal2.d_track"], "CLK": t["metal2.clk_track"], "Q": -1 - t["metal2.q_track"]}
pin_xs = [(name, t.metal2_track(track, cell.width)) for name, track in pins.items()]
rows = assign_rows(STRIPS, LEFT, WN, L, ROW_COUNT, ROW_PITCH, pins=pin_xs, doubled=("cn",))
channel = Channel(cell, WN, WP, L, rows, ROW_PITCH, LEFT, pin_tracks=pins.values(),
                  shifts=SHIFTS)
channel.place(STRIPS)
for name, track in pins.items():
    channel.pin(name, track, name)
channel.route()
channel.join_inner()
for node in ("m1", "m2", "mf", "s1", "s2", "sf", "qx", "qd", "ma", "mb", "sa", "sb", "cn", "cp"):
    channel.label(node)

cell.write(output_path("build/gds/slice_dfrff_x1.gds"))
