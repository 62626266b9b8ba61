# ============================================================================
# test_pcells.py            device geometry, its checks and the PCells
# ============================================================================

import klayout.db as db
import pytest

import hvslice
from hvslice import devices, rules


def layer_boxes(drawing, layer):
    return [box[1:] for box in drawing.boxes if box[0] == layer]


def refusal(build, *args, **kwargs):
    with pytest.raises(ValueError) as caught:
        build(*args, **kwargs)
    return str(caught.value)


# ---------------------------------------------------------------- parameter limits
@pytest.mark.parametrize("kind, length, rule", [
    ("n", 0.445, "Gat.a3"),
    ("p", 0.395, "Gat.a4"),
    ("n", 0.40,  "Gat.a3"),
])
def test_short_gate_is_refused(kind, length, rule):
    assert rule in refusal(devices.mos_stack, kind, 0.74, length)


@pytest.mark.parametrize("kind, length", [("n", 0.45), ("p", 0.40)])
def test_least_gate_length_is_drawn(kind, length):
    assert devices.mos_stack(kind, 0.74, length).gates


def test_narrow_width_is_refused():
    assert "Cnt.c" in refusal(devices.mos_stack, "n", 0.295, 0.45)


def test_least_width_is_drawn():
    assert layer_boxes(devices.mos_stack("n", 0.30, 0.45), "Activ")[0][3] == pytest.approx(0.30)


@pytest.mark.parametrize("count", ["fingers", "stack"])
def test_zero_count_is_refused(count):
    assert count in refusal(devices.mos_stack, "n", 0.74, 0.45, **{count: 0})


def test_off_grid_width_is_refused():
    assert "grid" in refusal(devices.mos_stack, "n", 0.7412, 0.45)


def test_unknown_type_is_refused():
    assert "'x'" in refusal(devices.mos_stack, "x", 0.74, 0.45)


def test_inverter_gap_under_least_is_refused():
    assert "Cnt.e" in refusal(devices.inverter, 0.74, 1.80, 0.45, gap=0.435)


def test_inverter_least_gap_is_drawn():
    assert devices.inverter(0.74, 1.80, 0.45, gap=0.80).gates


def test_tgate_gap_under_least_is_refused():
    assert "Cnt.e" in refusal(devices.tgate, 0.74, 1.00, 0.45, gap=0.725)


def test_tgate_least_gap_is_drawn():
    assert devices.tgate(0.74, 1.00, 0.45, gap=0.80).gates


# ---------------------------------------------------------------- stack geometry
def test_stack_activ_box():
    (activ,) = layer_boxes(devices.mos_stack("n", 0.74, 0.45), "Activ")
    assert activ == pytest.approx((0, 0, 1.13, 0.74))


def test_stack_gate_crosses_activ():
    (gate,) = layer_boxes(devices.mos_stack("n", 0.74, 0.45), "GatPoly")
    left, bottom, right, top = gate
    assert right - left == pytest.approx(0.45)
    assert (bottom, top) == pytest.approx((-0.18, 0.74 + 0.18))


def test_stack_contact_columns():
    drawing = devices.mos_stack("n", 0.74, 0.45)
    contacts = layer_boxes(drawing, "Cont")
    assert len(drawing.columns) == 2
    for column in drawing.columns:
        assert sum(1 for box in contacts if (box[0] + box[2]) / 2 == pytest.approx(column)) == 2


def test_two_fingers_give_three_columns():
    drawing = devices.mos_stack("n", 0.74, 0.45, fingers=2)
    assert len(drawing.gates) == 2
    assert len(drawing.columns) == 3


def test_stack_of_two_shares_two_columns():
    drawing = devices.mos_stack("n", 0.74, 0.45, stack=2)
    assert len(drawing.gates) == 2
    assert len(drawing.columns) == 2


def test_implant_only_on_pmos():
    assert layer_boxes(devices.mos_stack("p", 0.74, 0.45), "pSD")
    assert not layer_boxes(devices.mos_stack("n", 0.74, 0.45), "pSD")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_thick_oxide_on_both_types(kind):
    assert layer_boxes(devices.mos_stack(kind, 0.74, 0.45), "ThickGateOx")


# ---------------------------------------------------------------- KLayout library
def test_library_is_registered():
    library = db.Library.library_by_name(hvslice.LIBRARY_NAME)
    assert library is not None and library.name() == "hvslice"


def test_library_lists_four_pcells():
    library = db.Library.library_by_name("hvslice")
    assert sorted(library.layout().pcell_names()) == ["hv_guard_gate", "hv_inverter",
                                                      "hv_mos_stack", "hv_tgate"]


def test_pcell_activ_matches_drawing():
    parameters = {"type": "p", "w": 1.00, "l": 0.45, "fingers": 2, "stack": 1}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hv_mos_stack", "hvslice", parameters)
    (activ,) = layer_boxes(devices.mos_stack("p", 1.00, 0.45, 2, 1), "Activ")

    box = cell.dbbox(layout.find_layer(1, 0))
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(activ)


# ---------------------------------------------------------------- defaults
# A PCell that refuses its own defaults is handed back by KLayout as an empty
# cell, with the error only printed, so the layers are checked here.
def test_every_pcell_draws_at_its_defaults():
    library = db.Library.library_by_name(hvslice.LIBRARY_NAME)
    names = library.layout().pcell_names()
    assert names

    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name, hvslice.LIBRARY_NAME, {})
        assert cell is not None, f"{name} cannot be placed"
        for layer, number in (("Activ", (1, 0)), ("GatPoly", (5, 0))):
            index = layout.find_layer(*number)
            assert index is not None and not cell.begin_shapes_rec(index).at_end(), \
                f"{name} at its defaults draws no {layer}"


# The defaults that a cell placed from the library browser gets.  L is the
# library's 0.45 um for both types, so n and p share one gate line.
DEFAULTS = {
    "hv_mos_stack":  {"type": "n", "w": 0.74, "l": 0.45, "fingers": 1, "stack": 1},
    "hv_inverter":   {"wn": 0.74, "wp": 1.80, "l": 0.45, "fingers": 1, "gap": 0.80,
                      "digital": True},
    "hv_tgate":      {"wn": 0.74, "wp": 1.00, "l": 0.45, "gap": 0.80, "digital": True},
    "hv_guard_gate": {"wn": 0.74, "wp": 1.80, "l": 0.45, "fingers": 1, "gap": 0.80,
                      "digital": True},
}


def declared(name):
    library = db.Library.library_by_name(hvslice.LIBRARY_NAME)
    declaration = library.layout().pcell_declaration(name)
    return {parameter.name: parameter.default for parameter in declaration.get_parameters()}


def channels(name, parameters):
    """(L, W) of every gate over Activ of a PCell placed with these parameters."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, hvslice.LIBRARY_NAME, parameters)
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(1, 0)))
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(5, 0)))
    boxes = [polygon.bbox() for polygon in (activ & poly).each_merged()]
    return sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                  for box in boxes)


def test_pinned_defaults_cover_every_pcell():
    library = db.Library.library_by_name(hvslice.LIBRARY_NAME)
    assert sorted(library.layout().pcell_names()) == sorted(DEFAULTS)


@pytest.mark.parametrize("name", sorted(DEFAULTS))
def test_pcell_defaults_are_pinned(name):
    defaults = declared(name)
    assert sorted(defaults) == sorted(DEFAULTS[name])
    for key, value in DEFAULTS[name].items():
        exact = isinstance(value, (str, bool))
        assert defaults[key] == (value if exact else pytest.approx(value)), key


@pytest.mark.parametrize("name, kind, count", [
    ("hv_mos_stack",  "n", 1),
    ("hv_mos_stack",  "p", 1),
    ("hv_inverter",   "",  2),
    ("hv_tgate",      "",  2),
    ("hv_guard_gate", "",  4),
])
def test_defaults_draw_the_declared_gates(name, kind, count):
    values = DEFAULTS[name]
    parameters = {"type": kind} if kind else {}
    widths = [values["w"]] if "w" in values else [values["wn"], values["wp"]]

    gates = channels(name, parameters)
    assert len(gates) == count
    assert {length for length, _ in gates} == {values["l"]}
    assert {width for _, width in gates} == set(widths)


# ---------------------------------------------------------------- guard gate
WN, WP, L, GAP = 0.74, 1.80, 0.45, 0.80


def centre(box):
    left, bottom, right, top = box
    return (left + right) / 2, (bottom + top) / 2


def gate_contacts(drawing, wn=WN, gap=GAP):
    return [centre(box) for box in layer_boxes(drawing, "Cont")
            if wn < centre(box)[1] < wn + gap]


def test_guard_gate_short_gate_is_refused():
    assert "Gat.a3" in refusal(devices.guard_gate, WN, WP, 0.445)


@pytest.mark.parametrize("side", ["wn", "wp"])
def test_guard_gate_narrow_width_is_refused(side):
    widths = {"wn": WN, "wp": WP, side: 0.295}
    assert "Cnt.c" in refusal(devices.guard_gate, l=L, **widths)


def test_guard_gate_zero_fingers_is_refused():
    assert "fingers" in refusal(devices.guard_gate, WN, WP, L, fingers=0)


@pytest.mark.parametrize("name, value", [("wn", 0.7412), ("wp", 1.802), ("l", 0.452),
                                         ("gap", 0.803)])
def test_guard_gate_off_grid_value_is_refused(name, value):
    values = {"wn": WN, "wp": WP, "l": L, "gap": GAP, name: value}
    assert "grid" in refusal(devices.guard_gate, **values)


def test_guard_gate_least_values_are_drawn():
    drawing = devices.guard_gate(0.30, 0.30, 0.45)
    heights = sorted(top - bottom for _, bottom, _, top in layer_boxes(drawing, "Activ"))
    assert heights == pytest.approx([0.30, 0.30])
    assert len(gate_contacts(drawing, wn=0.30)) == 2


def test_guard_gate_gap_under_least_is_refused():
    assert "Cnt.e" in refusal(devices.guard_gate, WN, WP, L, gap=0.435)


def test_guard_gate_least_gap_is_drawn():
    assert devices.guard_gate(WN, WP, L, gap=0.80).gates


@pytest.mark.parametrize("fingers", [1, 2])
def test_guard_gate_lines_cross_both_devices(fingers):
    drawing = devices.guard_gate(WN, WP, L, fingers)
    poly = layer_boxes(drawing, "GatPoly")
    assert len(drawing.gates) == 2 * fingers
    for gate in drawing.gates:
        lines = [box for box in poly if box[0] == pytest.approx(gate)
                 and box[2] == pytest.approx(gate + L)]
        assert len(lines) == 1
        _, bottom, _, top = lines[0]
        assert bottom < 0 and top > WN + GAP + WP


@pytest.mark.parametrize("fingers", [1, 2])
def test_guard_gate_contacts_each_gate_in_the_gap(fingers):
    drawing = devices.guard_gate(WN, WP, L, fingers)
    contacts = gate_contacts(drawing)
    assert len(contacts) == 2 * fingers
    for gate in drawing.gates:
        assert sum(1 for x, _ in contacts if gate < x < gate + L) == 1


def test_guard_gate_contact_pads_keep_their_spacing():
    drawing = devices.guard_gate(WN, WP, L)
    for layer, name in (("GatPoly", "Gat.b"), ("Metal1", "M1.b")):
        pads = sorted(box for box in layer_boxes(drawing, layer)
                      if WN < box[1] and box[3] < WN + GAP)
        assert len(pads) == 2
        assert pads[1][0] - pads[0][2] >= rules.rule(name) - 1e-9


@pytest.mark.parametrize("fingers", [1, 2])
def test_guard_gate_devices_are_stacks_of_two(fingers):
    drawing = devices.guard_gate(WN, WP, L, fingers)
    activ = sorted(layer_boxes(drawing, "Activ"), key=lambda box: box[1])
    for box, kind, width in zip(activ, "np", (WN, WP)):
        (alone,) = layer_boxes(devices.mos_stack(kind, width, L, fingers, 2), "Activ")
        assert box[2] - box[0] == pytest.approx(alone[2])
    assert len(drawing.columns) == fingers + 1

    # no column between the series gates
    contacts = [centre(box)[0] for box in layer_boxes(drawing, "Cont")]
    for first, second in zip(drawing.gates[0::2], drawing.gates[1::2]):
        assert not any(first + L < x < second for x in contacts)


@pytest.mark.parametrize("fingers", [1, 2])
def test_guard_gate_joins_only_outputs(fingers):
    drawing = devices.guard_gate(WN, WP, L, fingers)
    crossing = [centre(box)[0] for box in layer_boxes(drawing, "Metal1")
                if box[1] < WN and box[3] > WN + GAP]
    assert crossing == pytest.approx(drawing.columns[1::2])


def test_guard_gate_offsets_crowded_contacts(monkeypatch):
    monkeypatch.setitem(rules.RULES, "M1.b", 0.45)
    assert "Cnt.e" in refusal(devices.guard_gate, WN, WP, L, gap=1.185)

    drawing = devices.guard_gate(WN, WP, L, gap=1.20)
    (_, a_y), (_, b_y) = sorted(gate_contacts(drawing, gap=1.20))
    assert b_y - a_y >= 0.30 + 0.45 - 1e-9


def test_guard_gate_is_in_the_slice_table():
    from hvslice.slice import Slice
    drawing = Slice.drawing("hv_guard_gate", wn=WN, wp=WP, l=L, fingers=2)
    assert drawing.boxes == devices.guard_gate(WN, WP, L, 2).boxes


def test_guard_gate_pcell_matches_drawing():
    parameters = {"wn": 0.74, "wp": 1.00, "l": 0.50, "fingers": 2, "gap": 0.90}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hv_guard_gate", "hvslice", parameters)
    drawing = devices.guard_gate(0.74, 1.00, 0.50, 2, 0.90)

    for layer, number in (("Activ", (1, 0)), ("GatPoly", (5, 0)), ("Cont", (6, 0))):
        shapes = cell.shapes(layout.find_layer(*number))
        assert shapes.size() == len(layer_boxes(drawing, layer))


# ---------------------------------------------------------------- implant gap
@pytest.mark.parametrize("build, wp", [(devices.inverter, 1.80), (devices.tgate, 1.00),
                                       (devices.guard_gate, 1.80)])
def test_gap_inside_the_p_implant_is_refused(build, wp):
    assert "pSD.j1" in refusal(build, 0.74, wp, 0.45, gap=0.795)


# ---------------------------------------------------------------- oxide and grid
@pytest.mark.parametrize("build, wp", [(devices.inverter, 1.80), (devices.tgate, 1.00),
                                       (devices.guard_gate, 1.80)])
def test_one_oxide_box_spans_n_and_p(build, wp):
    boxes = layer_boxes(build(0.74, wp, 0.45, gap=0.80), "ThickGateOx")
    assert len(boxes) == 1
    bottom, top = boxes[0][1], boxes[0][3]
    assert bottom < 0 and top > 0.74 + 0.80 + wp


def test_inverter_contact_at_an_odd_gap_stays_on_grid():
    drawing = devices.inverter(0.74, 1.80, 0.45, gap=0.805)
    for box in layer_boxes(drawing, "Cont"):
        assert all(rules.on_grid(value) for value in box)


# ---------------------------------------------------------------- n over p limits
# One grid step past each lower limit, and the limit itself, for the PCells
# that draw an n and a p device.
PAIRS = [(devices.inverter, 1.80), (devices.tgate, 1.00), (devices.guard_gate, 1.80)]


@pytest.mark.parametrize("build, wp", PAIRS)
@pytest.mark.parametrize("side", ["wn", "wp"])
def test_pair_narrow_width_is_refused(build, wp, side):
    widths = {"wn": 0.74, "wp": wp, side: 0.295}
    assert "Cnt.c" in refusal(build, l=0.45, **widths)


@pytest.mark.parametrize("build, wp", PAIRS)
def test_pair_short_gate_is_refused_by_the_n_minimum(build, wp):
    # 0.445 um passes the p device's Gat.a4, so the n device's Gat.a3 refuses it
    assert "Gat.a3" in refusal(build, 0.74, wp, 0.445)


@pytest.mark.parametrize("build, wp", PAIRS)
def test_pair_at_its_least_width_and_length_is_drawn(build, wp):
    drawing = build(0.30, 0.30, 0.45)
    heights = sorted(top - bottom for _, bottom, _, top in layer_boxes(drawing, "Activ"))
    assert heights == pytest.approx([0.30, 0.30])


@pytest.mark.parametrize("build", [devices.inverter, devices.guard_gate])
def test_pair_of_no_fingers_is_refused(build):
    assert "fingers" in refusal(build, 0.74, 1.80, 0.45, fingers=0)


@pytest.mark.parametrize("build", [devices.inverter, devices.guard_gate])
def test_pair_of_one_finger_is_drawn(build):
    assert build(0.74, 1.80, 0.45, fingers=1).gates


@pytest.mark.parametrize("count, value", [("fingers", 1), ("stack", 1)])
def test_stack_of_one_is_drawn(count, value):
    assert devices.mos_stack("n", 0.74, 0.45, **{count: value}).gates


# A PCell that refuses its parameters is handed back by KLayout as a cell
# with no Activ, and its bounding box is a point rather than empty.
def test_library_cell_past_a_limit_draws_no_activ():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hv_mos_stack", "hvslice",
                              {"type": "n", "w": 0.74, "l": 0.445, "fingers": 1, "stack": 1})
    assert cell.begin_shapes_rec(layout.layer(1, 0)).at_end()
    assert not cell.bbox().empty()


# ---------------------------------------------------------------- NWell gap
# Outside DigiBnd the p device's NWell needs NW.c1 around its Activ and NW.d1
# to the n Activ; inside it the .digibnd values hold.
GENERAL_GAP = rules.rule("NW.c1") + rules.rule("NW.d1")


@pytest.mark.parametrize("build, wp", PAIRS)
def test_general_pair_at_the_slice_gap_is_refused(build, wp):
    assert "NW.d1" in refusal(build, 0.74, wp, 0.45, gap=0.80, digital=False)


@pytest.mark.parametrize("build, wp", PAIRS)
def test_general_pair_a_step_under_the_well_gap_is_refused(build, wp):
    gap = round(GENERAL_GAP - rules.GRID, 3)
    assert "NW.d1" in refusal(build, 0.74, wp, 0.45, gap=gap, digital=False)


@pytest.mark.parametrize("build, wp", PAIRS)
def test_general_pair_at_the_well_gap_is_drawn(build, wp):
    drawing = build(0.74, wp, 0.45, gap=GENERAL_GAP, digital=False)
    bottoms = sorted(bottom for _, bottom, _, _ in layer_boxes(drawing, "Activ"))
    assert bottoms == pytest.approx([0, 0.74 + GENERAL_GAP])


@pytest.mark.parametrize("build, wp", PAIRS)
def test_digital_pair_at_the_slice_gap_is_drawn(build, wp):
    assert build(0.74, wp, 0.45, gap=0.80, digital=True).gates


@pytest.mark.parametrize("build, wp", PAIRS)
def test_digital_is_the_default(build, wp):
    assert build(0.74, wp, 0.45).boxes == build(0.74, wp, 0.45, digital=True).boxes


def test_digital_well_gap_is_under_the_implant_gap():
    # so no slice gap that pSD.j1 lets through is refused by the NWell
    digital = rules.rule("NW.c1.digibnd") + rules.rule("NW.d1.digibnd")
    assert digital < rules.rule("pSD.i1") + rules.rule("pSD.j1")
    assert devices.well_gap(True) == pytest.approx(digital)
    assert devices.well_gap(False) == pytest.approx(GENERAL_GAP)


@pytest.mark.parametrize("name, wp", [("hv_inverter", 1.80), ("hv_tgate", 1.00),
                                      ("hv_guard_gate", 1.80)])
def test_library_cell_takes_the_digital_flag(name, wp):
    def activ(**values):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name, "hvslice", {"wn": 0.74, "wp": wp, **values})
        return not cell.begin_shapes_rec(layout.layer(1, 0)).at_end()

    assert activ(gap=0.80)
    assert not activ(gap=0.80, digital=False)
    assert activ(gap=GENERAL_GAP, digital=False)


@pytest.mark.parametrize("name, build", [("hv_inverter", devices.inverter),
                                         ("hv_tgate", devices.tgate),
                                         ("hv_guard_gate", devices.guard_gate)])
def test_slice_table_passes_the_digital_flag(name, build):
    from hvslice.slice import DRAWINGS
    values = {"wn": 0.74, "wp": 1.00, "l": 0.45, "gap": GENERAL_GAP, "digital": False}
    assert DRAWINGS[name](values).boxes == build(0.74, 1.00, 0.45, gap=GENERAL_GAP,
                                                 digital=False).boxes
    with pytest.raises(ValueError, match="NW.d1"):
        DRAWINGS[name](values | {"gap": 0.80})


# ---------------------------------------------------------------- Metal1 pads
def metal_region(drawing):
    region = db.Region()
    for left, bottom, right, top in layer_boxes(drawing, "Metal1"):
        region.insert(db.Box(round(left * 1000), round(bottom * 1000),
                             round(right * 1000), round(top * 1000)))
    return region


def pad_spacing(drawing, pad):
    """Least distance from a gate contact's Metal1 pad to the other Metal1."""
    others = [box for box in layer_boxes(drawing, "Metal1") if box != pad]
    return min(devices.box_distance(pad, other) for other in others)


def tgate_pads(drawing, wn, wp, gap=0.80):
    """Metal1 pads of the n gate contact (in the gap) and the p one (above)."""
    top = wn + gap + wp
    contacts = [centre(box) for box in layer_boxes(drawing, "Cont")
                if drawing.gates[0] < centre(box)[0] < drawing.gates[0] + 0.45]
    pads = []
    for low, high in ((wn, wn + gap), (top, top + 1)):
        (spot,) = [point for point in contacts if low < point[1] < high]
        (pad,) = [box for box in layer_boxes(drawing, "Metal1")
                  if box[0] < spot[0] < box[2] and box[1] < spot[1] < box[3]]
        pads.append(pad)
    return pads


@pytest.mark.parametrize("wn, wp", [(0.30, 1.00), (0.74, 0.30), (0.30, 0.30)])
def test_tgate_gate_pads_keep_m1b_from_the_column_pads(wn, wp):
    drawing = devices.tgate(wn, wp, 0.45)
    for pad in tgate_pads(drawing, wn, wp):
        assert pad_spacing(drawing, pad) >= rules.rule("M1.b") - 1e-9
    assert metal_region(drawing).space_check(round(rules.rule("M1.b") * 1000)).is_empty()


def test_tgate_lifts_its_contact_only_where_m1b_asks():
    # at 0.74 um the column pads are narrow and the contacts sit Cnt.e off the Activ
    usual = rules.rule("Cnt.e") + rules.rule("Cnt.a") / 2
    wide = devices.tgate(0.74, 1.00, 0.45)
    (n_pad, p_pad) = tgate_pads(wide, 0.74, 1.00)
    assert (n_pad[1] + n_pad[3]) / 2 == pytest.approx(0.74 + usual)
    assert (p_pad[1] + p_pad[3]) / 2 == pytest.approx(0.74 + 0.80 + 1.00 + usual)

    narrow = devices.tgate(0.30, 0.30, 0.45)
    (n_pad, p_pad) = tgate_pads(narrow, 0.30, 0.30)
    assert (n_pad[1] + n_pad[3]) / 2 > 0.30 + usual
    assert (p_pad[1] + p_pad[3]) / 2 > 0.30 + 0.80 + 0.30 + usual
    for pad in (n_pad, p_pad):
        assert pad_spacing(narrow, pad) == pytest.approx(rules.rule("M1.b"), abs=0.006)


def test_tgate_lifted_contact_keeps_the_least_gap():
    drawing = devices.tgate(0.30, 1.00, 0.45, gap=0.80)
    poly = layer_boxes(drawing, "GatPoly")
    n_top = max(top for _, bottom, _, top in poly if bottom < 0.30)
    p_bottom = min(bottom for _, bottom, _, top in poly if top > 0.30 + 0.80)
    assert p_bottom - n_top >= rules.rule("Gat.b") - 1e-9

    # the lift raises the least gap to 0.80 um, so Cnt.e refuses a step under it
    assert "Cnt.e" in refusal(devices.tgate, 0.30, 1.00, 0.45, gap=0.795)


@pytest.mark.parametrize("build, fingers", [(devices.inverter, 1), (devices.inverter, 3),
                                            (devices.guard_gate, 1), (devices.guard_gate, 3)])
@pytest.mark.parametrize("gap, digital", [(0.80, True), (GENERAL_GAP, False)])
def test_pair_at_its_least_widths_keeps_m1b(build, fingers, gap, digital):
    drawing = build(0.30, 0.30, 0.45, fingers, gap, digital)
    assert metal_region(drawing).space_check(round(rules.rule("M1.b") * 1000)).is_empty()


def test_gate_contact_lift_past_its_step_count_is_refused(monkeypatch):
    # at Wn = 0.30 um the n contact is lifted 0.07 um, 14 grid steps, which
    # takes 15 tries counting the first height
    monkeypatch.setattr(devices, "LIFT_STEPS", 14)
    with pytest.raises(ValueError, match="M1.b: no gate contact height"):
        devices.tgate(0.30, 1.00, 0.45)
    monkeypatch.setattr(devices, "LIFT_STEPS", 15)
    devices.tgate(0.30, 1.00, 0.45)
