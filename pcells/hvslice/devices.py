# ============================================================================
# devices.py                hv MOS geometry and its parameter checks
# ============================================================================
"""Geometry of the library's devices as lists of (layer, box) in um.

Gates run along y and Activ along x, so W is measured in y.  The origin of a
stack is the lower-left corner of its Activ.
"""

import math
from dataclasses import dataclass, field

from .rules import GRID, on_grid, rule, snap


@dataclass
class Drawing:
    """Boxes by kit layer name, with the points a cell script wires to."""
    boxes: list = field(default_factory=list)
    gates: list = field(default_factory=list)      # x of each gate's left edge
    columns: list = field(default_factory=list)    # x centre of each contacted column
    width: float = 0.0

    def add(self, layer, left, bottom, right, top):
        self.boxes.append((layer, snap(left), snap(bottom), snap(right), snap(top)))

    def moved(self, dx, dy):
        other = Drawing(width=self.width)
        other.boxes = [(layer, snap(a + dx), snap(b + dy), snap(c + dx), snap(d + dy))
                       for layer, a, b, c, d in self.boxes]
        other.gates = [snap(x + dx) for x in self.gates]
        other.columns = [snap(x + dx) for x in self.columns]
        return other


# ---------------------------------------------------------------- checks
def check_length(kind, length):
    name = "Gat.a3" if kind == "n" else "Gat.a4"
    if length < rule(name) - 1e-9:
        raise ValueError(f"{name}: L = {length} um is under the {rule(name)} um "
                         f"minimum of a 3.3 V {kind}MOS gate")


def check_width(width):
    least = rule("Cnt.a") + 2 * rule("Cnt.c")
    if width < least - 1e-9:
        raise ValueError(f"Cnt.c: W = {width} um leaves less than {rule('Cnt.c')} um "
                         f"of Activ around a contact (W must be {least:.2f} um or more)")


def check_grid(**values):
    for name, value in values.items():
        if not on_grid(value):
            raise ValueError(f"grid: {name} = {value} um is off the 5 nm grid")


def check_count(**values):
    for name, value in values.items():
        if int(value) != value or value < 1:
            raise ValueError(f"{name} = {value} must be a whole number of 1 or more")


def check_kind(kind):
    if kind not in ("n", "p"):
        raise ValueError(f"type = {kind!r} must be 'n' or 'p'")


def check_stack(kind, w, l, fingers, stack):
    check_kind(kind)
    check_grid(W=w, L=l)
    check_count(fingers=fingers, stack=stack)
    check_length(kind, l)
    check_width(w)


# ---------------------------------------------------------------- pieces
def contact_count(span):
    """Contacts that fit in a column of this span of Activ."""
    pitch = rule("Cnt.a") + rule("Cnt.b")
    return max(1, int(math.floor((span - 2 * rule("Cnt.c") + rule("Cnt.b")) / pitch + 1e-9)))


def contact_column(drawing, x, bottom, top):
    """Contacts centred in y between bottom and top, with Metal1 of M1.d area."""
    size, pitch = rule("Cnt.a"), rule("Cnt.a") + rule("Cnt.b")
    count = contact_count(top - bottom)
    span = count * size + (count - 1) * rule("Cnt.b")
    first = (bottom + top - span) / 2
    for k in range(count):
        y = first + k * pitch
        drawing.add("Cont", x - size / 2, y, x + size / 2, y + size)
    # a lone contact gets a square pad, so the column keeps M1.d within its Activ
    height = max(span + 2 * rule("M1.c1"), math.sqrt(rule("M1.d")))
    width = max(size, math.ceil(rule("M1.d") / height / 0.01 - 1e-6) * 0.01)
    middle = (bottom + top) / 2
    drawing.add("Metal1", x - width / 2, middle - height / 2, x + width / 2, middle + height / 2)


def gate_pads():
    """Sides of the poly pad and the Metal1 pad of a gate contact."""
    size = rule("Cnt.a")
    return size + 2 * rule("Cnt.d"), max(math.sqrt(rule("M1.d")), size + 2 * rule("M1.c1"))


def gate_contact(drawing, x, y):
    """A contact on poly at (x, y) with a Metal1 pad of M1.d area."""
    size = rule("Cnt.a")
    poly, pad = gate_pads()
    drawing.add("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    drawing.add("GatPoly", x - poly / 2, y - poly / 2, x + poly / 2, y + poly / 2)
    drawing.add("Metal1", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


LIFT_STEPS = 200          # grid steps a gate contact may be lifted, 1 um


def box_distance(first, second):
    """Euclidean distance between two (left, bottom, right, top) boxes."""
    across = max(first[0] - second[2], second[0] - first[2], 0.0)
    along = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(across, along)


def clear_height(below, x, y):
    """Least y from y up at which a gate contact at x keeps M1.b from the
    Metal1 of the device below it.

    A lone contact's square pad is wider than a column, and at the least
    widths it comes within M1.b of a gate contact's pad at the usual height.
    """
    pads = [box[1:] for box in below.boxes if box[0] == "Metal1"]
    start = y
    for _ in range(LIFT_STEPS):
        trial = Drawing()
        gate_contact(trial, x, y)
        (pad,) = [box[1:] for box in trial.boxes if box[0] == "Metal1"]
        if all(box_distance(pad, other) >= rule("M1.b") - 1e-9 for other in pads):
            return y
        y = snap(y + GRID)
    raise ValueError(f"M1.b: no gate contact height within {LIFT_STEPS * GRID:.2f} um "
                     f"above y = {start} um clears the Metal1 below it")


# ---------------------------------------------------------------- devices
def end_extension():
    return rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")


def stack_spacing():
    return max(rule("Gat.b"), rule("Gat.b1"))


def mos_stack(kind, w, l, fingers=1, stack=1):
    """`stack` gates in series, `fingers` such stacks in parallel, contacts between."""
    check_stack(kind, w, l, fingers, stack)
    d = Drawing()
    end = end_extension()
    between = rule("Cnt.a") + 2 * rule("Cnt.f")

    x = 0.0
    d.columns.append(snap(x + rule("Cnt.c") + rule("Cnt.a") / 2))
    x += end
    for finger in range(fingers):
        for k in range(stack):
            d.gates.append(snap(x))
            x += l
            if k < stack - 1:
                x += stack_spacing()
        if finger < fingers - 1:
            d.columns.append(snap(x + between / 2))
            x += between
    d.columns.append(snap(x + rule("Cnt.f") + rule("Cnt.a") / 2))
    x += end
    d.width = snap(x)

    d.add("Activ", 0, 0, x, w)
    for gate in d.gates:
        d.add("GatPoly", gate, -rule("Gat.c"), gate + l, w + rule("Gat.c"))
    for column in d.columns:
        contact_column(d, column, 0, w)
    grow = rule("TGO.c")
    d.add("ThickGateOx", -grow, -grow, x + grow, w + grow)
    if kind == "p":
        d.add("pSD", -rule("pSD.c"), -rule("pSD.i1"), x + rule("pSD.c"), w + rule("pSD.i1"))
    return d


def well_gap(digital):
    """Least Activ gap that the NWell rules leave between n and p devices."""
    suffix = ".digibnd" if digital else ""
    return rule("NW.c1" + suffix) + rule("NW.d1" + suffix)


def check_gap(gap, least, what, digital):
    check_grid(gap=gap)
    if gap < least - 1e-9:
        raise ValueError(f"Cnt.e: gap = {gap} um is under the {least:.2f} um that {what} needs")
    # the p device's implant reaches pSD.i1 below its Activ
    implant = rule("pSD.i1") + rule("pSD.j1")
    if gap < implant - 1e-9:
        raise ValueError(f"pSD.j1: gap = {gap} um puts the n Activ inside the p device's "
                         f"implant ({implant:.2f} um needed)")
    well = well_gap(digital)
    if gap < well - 1e-9:
        suffix, where = (".digibnd", "inside") if digital else ("", "outside")
        raise ValueError(f"NW.d1{suffix}: gap = {gap} um is under the {well:.2f} um "
                         f"(NW.c1{suffix} + NW.d1{suffix}) that the p device's NWell "
                         f"needs {where} DigiBnd")


def over(n, p, wn, gap, wp):
    """n and p drawings as one, without their poly, under one oxide box.

    Two boxes of ThickGateOx would leave a space in the gap far under TGO.e
    when the device stands outside a slice.
    """
    d = Drawing(width=n.width, gates=n.gates, columns=n.columns)
    d.boxes = [box for box in n.boxes + p.boxes if box[0] not in ("GatPoly", "ThickGateOx")]
    grow = rule("TGO.c")
    d.add("ThickGateOx", -grow, -grow, n.width + grow, wn + gap + wp + grow)
    return d


def gate_contact_reach():
    """From an Activ edge to the far edge of a poly contact pad beyond it."""
    return rule("Cnt.e") + rule("Cnt.a") + rule("Cnt.d")


def inverter(wn, wp, l, fingers=1, gap=0.80, digital=True):
    """n and p stacks on shared straight gates, gates contacted in the gap.

    A digital device must lie inside DigiBnd, whose NWell rules allow the
    narrower gap.
    """
    check_width(wn)
    check_width(wp)
    check_grid(Wn=wn, Wp=wp, L=l, gap=gap)
    check_count(fingers=fingers)
    check_length("n", l)
    check_length("p", l)
    check_gap(gap, 2 * rule("Cnt.e") + rule("Cnt.a"), "a gate contact between the devices",
              digital)

    n = mos_stack("n", wn, l, fingers, 1)
    p = mos_stack("p", wp, l, fingers, 1).moved(0, wn + gap)
    d = over(n, p, wn, gap, wp)
    for gate in n.gates:
        d.add("GatPoly", gate, -rule("Gat.c"), gate + l, wn + gap + wp + rule("Gat.c"))
    middle = snap(wn + gap / 2)
    if fingers > 1:
        poly = rule("Cnt.a") + 2 * rule("Cnt.d")
        d.add("GatPoly", n.gates[0], middle - poly / 2, n.gates[-1] + l, middle + poly / 2)
    gate_contact(d, n.gates[0] + l / 2, middle)

    # drains joined across the gap
    for column in n.columns[1::2]:
        d.add("Metal1", column - rule("Cnt.a") / 2, wn / 2, column + rule("Cnt.a") / 2,
              wn + gap + wp / 2)
    return d


def tgate(wn, wp, l, gap=0.80, digital=True):
    """n over p on separate gates, n contacted in the gap, p above its Activ.

    The n and p columns line up, and the cell script joins them.  A digital
    device must lie inside DigiBnd, whose NWell rules allow the narrower gap.
    """
    check_width(wn)
    check_width(wp)
    check_grid(Wn=wn, Wp=wp, L=l, gap=gap)
    check_length("n", l)
    check_length("p", l)

    # each gate contact lifted off its Activ only as far as M1.b asks
    n = mos_stack("n", wn, l)
    centre = n.gates[0] + l / 2
    reach = gate_contact_reach()
    usual = rule("Cnt.e") + rule("Cnt.a") / 2
    n_lift = snap(clear_height(n, centre, snap(wn + usual)) - wn - usual)
    p_lift = snap(clear_height(mos_stack("p", wp, l), centre, snap(wp + usual)) - wp - usual)
    least = n_lift + reach + rule("Gat.b") + rule("Gat.c")
    check_gap(gap, least, "the n gate's contact beside the p gate's end", digital)

    p = mos_stack("p", wp, l).moved(0, wn + gap)
    d = over(n, p, wn, gap, wp)
    gate = n.gates[0]
    top = wn + gap + wp
    d.add("GatPoly", gate, -rule("Gat.c"), gate + l, wn + n_lift + reach)
    d.add("GatPoly", gate, wn + gap - rule("Gat.c"), gate + l, top + p_lift + reach)
    gate_contact(d, centre, wn + n_lift + usual)
    gate_contact(d, centre, top + p_lift + usual)
    return d


def guard_gate(wn, wp, l, fingers=1, gap=0.80, digital=True):
    """Two series n under two series p on shared straight gates, each gate
    contacted in the gap.

    In every finger the left gate is input A and the right one B.  Supply
    columns are columns[0::2] and the output Y is columns[1::2].  A digital
    device must lie inside DigiBnd, whose NWell rules allow the narrower gap.
    """
    check_width(wn)
    check_width(wp)
    check_grid(Wn=wn, Wp=wp, L=l, gap=gap)
    check_count(fingers=fingers)
    check_length("n", l)
    check_length("p", l)

    # contacts side by side, else A below B
    poly, pad = gate_pads()
    pitch = l + stack_spacing()
    rise, what = 0.0, "a row of gate contacts"
    if pitch - poly < rule("Gat.b") or pitch - pad < rule("M1.b"):
        rise, what = max(poly + rule("Gat.b"), pad + rule("M1.b")), "A's contact below B's"
    check_gap(gap, 2 * rule("Cnt.e") + rule("Cnt.a") + rise, what, digital)

    n = mos_stack("n", wn, l, fingers, 2)
    p = mos_stack("p", wp, l, fingers, 2).moved(0, wn + gap)
    d = over(n, p, wn, gap, wp)

    # Contact centres are snapped, because half an odd gap or L would put
    # one edge of the cut off grid and draw it as a short contact bar.
    middle = wn + gap / 2
    for k, gate in enumerate(n.gates):
        d.add("GatPoly", gate, -rule("Gat.c"), gate + l, wn + gap + wp + rule("Gat.c"))
        offset = rise / 2 if k % 2 else -rise / 2
        gate_contact(d, snap(gate + l / 2), snap(middle + offset))

    # outputs joined across the gap
    for column in n.columns[1::2]:
        d.add("Metal1", column - rule("Cnt.a") / 2, wn / 2, column + rule("Cnt.a") / 2,
              wn + gap + wp / 2)
    return d
