# ============================================================================
# slice_inv_x1.py           layout of the slice inverter
# ============================================================================

from hvslice.rules import rule
from hvslice.slice import Slice, output_path

WN, WP, L = 0.74, 1.80, 0.45

cell = Slice("slice_inv_x1", sites=3)
t = cell.template
bottom = t["nmos.gate_bottom"]
gap = round(t["pmos.gate_bottom"] - bottom - WN, 6)

# inverter centred in the slice
size = cell.drawing("hv_inverter", wn=WN, wp=WP, l=L, gap=gap).width
inverter = cell.device("hv_inverter", (cell.width - size) / 2, bottom,
                       wn=WN, wp=WP, l=L, gap=gap)
source, drain = inverter.columns
gate_x = inverter.gates[0] + L / 2
gate_y = bottom + WN + gap / 2
half = rule("Cnt.a") / 2

# sources to the rails
cell.metal1(source - half, 0, source + half, bottom + WN / 2)
cell.metal1(source - half, t["pmos.gate_bottom"] + WP / 2, source + half, cell.height)

# input on the first track, output on the last
a_x = cell.pin("A", 0, via_y=[gate_y])
cell.wire([(a_x, gate_y), (gate_x, gate_y)])
y_x = cell.pin("Y", -1, via_y=[t["pmos.gate_bottom"] + WP / 2])
cell.wire([(drain, t["pmos.gate_bottom"] + WP / 2), (y_x, t["pmos.gate_bottom"] + WP / 2)])

cell.write(output_path("build/gds/slice_inv_x1.gds"))
