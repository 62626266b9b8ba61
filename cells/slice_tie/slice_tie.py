# ============================================================================
# slice_tie.py              layout of the tie slice
# ============================================================================

from hvslice.devices import Drawing, gate_contact
from hvslice.rules import rule
from hvslice.slice import Slice, output_path

WN, WP, L = 0.74, 0.74, 0.45

cell = Slice("slice_tie", sites=5)
t = cell.template
n_bottom, p_bottom = t["nmos.gate_bottom"], t["pmos.gate_bottom"]
n_middle = n_bottom + WN / 2
p_middle = p_bottom + WP / 2
gate_y = (n_bottom + WN + p_bottom) / 2
half = rule("Cnt.a") / 2

# Two fingers of each type on the same two gate lines.  The left line is x
# (LO driver under the PMOS diode), the right one y (NMOS diode under the HI
# driver).  The middle columns are the sources.
size = cell.drawing("hv_mos_stack", type="n", w=WN, l=L, fingers=2).width
left = (cell.width - size) / 2
n = cell.device("hv_mos_stack", left, n_bottom, type="n", w=WN, l=L, fingers=2)
p = cell.device("hv_mos_stack", left, p_bottom, type="p", w=WP, l=L, fingers=2)

# gate lines across the gap, contacted at its middle
joins = Drawing()
for gate in n.gates:
    joins.add("GatPoly", gate, n_bottom + WN, gate + L, p_bottom)
    gate_contact(joins, gate + L / 2, gate_y)
for layer, *box in joins.boxes:
    cell.box(layer, *box)
x_gate, y_gate = (gate + L / 2 for gate in n.gates)

# sources to the rails
source = n.columns[1]
cell.metal1(source - half, 0, source + half, n_middle)
cell.metal1(source - half, p_middle, source + half, cell.height)

# diode connections: the PMOS drain to the x line, the NMOS drain to the y line
cell.wire([(p.columns[0], p_middle), (p.columns[0], gate_y), (x_gate, gate_y)])
cell.wire([(n.columns[2], n_middle), (n.columns[2], gate_y), (y_gate, gate_y)])
cell.node("x", p.columns[0], gate_y)
cell.node("y", n.columns[2], gate_y)

# outputs on the outer tracks
cell.pin("LO", 0, via_y=[n_middle])
cell.pin("HI", -1, via_y=[p_middle])

cell.write(output_path("build/gds/slice_tie.gds"))
