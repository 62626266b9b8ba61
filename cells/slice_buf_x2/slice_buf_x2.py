# ============================================================================
# slice_buf_x2.py           layout of the slice clock buffer
# ============================================================================

from hvslice.rules import rule
from hvslice.slice import Slice, output_path

WN, WP, L = 0.74, 2.00, 0.45

cell = Slice("slice_buf_x2", sites=8)
t = cell.template
bottom = t["nmos.gate_bottom"]
gap = round(t["pmos.gate_bottom"] - bottom - WN, 6)
n_middle = bottom + WN / 2
p_middle = t["pmos.gate_bottom"] + WP / 2
gate_y = bottom + WN + gap / 2
half = rule("Cnt.a") / 2

# input stage as slice_inv_x1, output stage of two such fingers
first_size = cell.drawing("hv_inverter", wn=WN, wp=WP, l=L, gap=gap).width
second_size = cell.drawing("hv_inverter", wn=WN, wp=WP, l=L, gap=gap, fingers=2).width
margin = (cell.width - first_size - rule("Act.b") - second_size) / 2
first = cell.device("hv_inverter", margin, bottom, wn=WN, wp=WP, l=L, gap=gap)
second = cell.device("hv_inverter", margin + first_size + rule("Act.b"), bottom,
                     wn=WN, wp=WP, l=L, gap=gap, fingers=2)

# sources to the rails
for source in (first.columns[0], second.columns[0], second.columns[2]):
    cell.metal1(source - half, 0, source + half, n_middle)
    cell.metal1(source - half, p_middle, source + half, cell.height)

# A to the first gate, the first drain to the second gate, all in the gap
a_x = cell.pin("A", 0, via_y=[gate_y])
cell.wire([(a_x, gate_y), (first.gates[0] + L / 2, gate_y)])
cell.wire([(first.columns[1], gate_y), (second.gates[0] + L / 2, gate_y)])
cell.node("xn", (first.columns[1] + second.columns[0]) / 2, gate_y)

# X from the shared drain, along the gap past the second source column
x_x = cell.pin("X", -1, via_y=[gate_y])
cell.wire([(second.columns[1], gate_y), (x_x, gate_y)])

cell.write(output_path("build/gds/slice_buf_x2.gds"))
