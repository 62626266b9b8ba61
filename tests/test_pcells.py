# ============================================================================
# test_pcells.py            device geometry, its checks and the PCells
# ============================================================================

import klayout.db as db
import pytest

import hvslice
from hvslice import devices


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
    assert devices.inverter(0.74, 1.80, 0.45, gap=0.44).gates


def test_tgate_gap_under_least_is_refused():
    assert "Cnt.e" in refusal(devices.tgate, 0.74, 1.00, 0.45, gap=0.725)


def test_tgate_least_gap_is_drawn():
    assert devices.tgate(0.74, 1.00, 0.45, gap=0.73).gates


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


def test_library_lists_three_pcells():
    library = db.Library.library_by_name("hvslice")
    assert sorted(library.layout().pcell_names()) == ["hv_inverter", "hv_mos_stack", "hv_tgate"]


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
