# ============================================================================
# slice_nand2.py            layout of the two-input NAND slice
# ============================================================================

import math

from hvslice.devices import Drawing, gate_contact, gate_pads
from hvslice.rules import GRID, rule, snap
from hvslice.slice import Slice, output_path

WN, WP, L = 0.78, 1.47, 0.45

cell = Slice("slice_nand2", sites=5)
t = cell.template
n_bottom = t["nmos.gate_bottom"]
n_middle = n_bottom + WN / 2
half = rule("Cnt.a") / 2
wire = t["metal1.width"] / 2
spacing = rule("M1.b")
pad = gate_pads()[1] / 2

# Two fingers of each type on the same two gate lines, B on the left and A
# on the right.  The n side is drawn as two fingers in series through a
# contacted middle column x rather than as a stack of two, because a stack's
# gate pitch is 0.13 um short of the p fingers' and the lines must stay
# straight.  A's NMOS sits next to Y, and the p fingers share Y in the middle.
size = cell.drawing("hv_mos_stack", type="n", w=WN, l=L, fingers=2).width
left = (cell.width - size) / 2
n = cell.device("hv_mos_stack", left, n_bottom, type="n", w=WN, l=L, fingers=2)
b_gate, a_gate = (gate + L / 2 for gate in n.gates)

# Gate contacts stacked in the gap: B low beside its own pin, A above it with
# its wire clearing B's pad.  The p drain is fenced in by the two VDD
# columns, so Y leaves it downward and crosses to the n drain above A's pad.
# The p device is raised off its band's floor to make room for that wire.
b_y = snap(n_bottom + WN + rule("Cnt.e") + half)
a_y = snap(b_y + pad + spacing + wire)
y_y = snap(a_y + pad + spacing + wire)
p_shape = cell.drawing("hv_mos_stack", type="p", w=WP, l=L, fingers=2)
p_metal = min(box[2] for box in p_shape.boxes if box[0] == "Metal1")
p_bottom = snap(max(t["pmos.gate_bottom"],
                    math.ceil((y_y + wire + spacing - p_metal) / GRID - 1e-6) * GRID))
if p_bottom + WP > t["pmos.gate_top"] + 1e-9:
    raise ValueError(f"slice_nand2: Wp = {WP} um does not fit above the gap's wiring "
                     f"(p band top {t['pmos.gate_top']} um)")
p = cell.device("hv_mos_stack", left, p_bottom, type="p", w=WP, l=L, fingers=2)
p_middle = p_bottom + WP / 2

# gate lines across the gap
joins = Drawing()
for gate, y in zip(n.gates, (b_y, a_y)):
    joins.add("GatPoly", gate, n_bottom + WN, gate + L, p_bottom)
    gate_contact(joins, gate + L / 2, y)
for layer, *box in joins.boxes:
    cell.box(layer, *box)

# supplies
vss, inner, drain = n.columns
cell.metal1(vss - half, 0, vss + half, n_middle)
for column in p.columns[0::2]:
    cell.metal1(column - half, p_middle, column + half, cell.height)
cell.node("x", inner, n_middle)

# output: p drain down into the gap and over to the n drain
cell.wire([(p.columns[1], p_middle), (p.columns[1], y_y), (drain, y_y), (drain, n_middle)])

# inputs on the first two tracks, output on the last
a_x = cell.pin("A", 0, via_y=[a_y])
cell.wire([(a_x, a_y), (a_gate, a_y)])
b_x = cell.pin("B", 1, via_y=[b_y])
cell.wire([(b_x, b_y), (b_gate, b_y)])
y_x = cell.pin("Y", -1, via_y=[n_middle])
cell.wire([(drain, n_middle), (y_x, n_middle)])

cell.write(output_path("build/gds/slice_nand2.gds"))
