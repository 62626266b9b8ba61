# ============================================================================
# test_lef.py               LEF abstracts written from the slice GDS
# ============================================================================

import re
from pathlib import Path

import klayout.db as db
import pytest

from report_area import macro_size
from write_lef import LefError, abstract

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
INVERTER = ROOT / "cells" / "slice_inv_x1" / "slice_inv_x1.toml"
FLIP_FLOP = ROOT / "cells" / "slice_tgff_x1" / "slice_tgff_x1.toml"


def pin_block(lef, name):
    return re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", lef, re.S | re.M)[1]


def edited_gds(source, out, change):
    """Copy of a GDS with change(layout, top cell) applied."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(out))
    return out


@pytest.fixture
def inverter_gds(build_gds):
    return build_gds("slice_inv_x1")


@pytest.fixture
def inverter_lef(inverter_gds):
    return abstract(inverter_gds, INVERTER)


# ---------------------------------------------------------------- inverter abstract
def test_inverter_size(inverter_lef):
    assert "  SIZE 1.44 BY 5.46 ;" in inverter_lef.splitlines()


def test_inverter_area(inverter_lef, tmp_path):
    lef = tmp_path / "slice_inv_x1.lef"
    lef.write_text(inverter_lef)

    name, width, height = macro_size(lef)
    assert name == "slice_inv_x1"
    assert abs(width * height - 7.8624) < 1e-9


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_signal_pin_spans_metal2_track(inverter_lef, pin):
    block = pin_block(inverter_lef, pin)
    rects = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)
    assert "LAYER Metal2 ;" in block and "Metal1" not in block
    assert len(rects) == 1
    assert (float(rects[0][1]), float(rects[0][3])) == pytest.approx((0.36, 5.10))


@pytest.mark.parametrize("pin, use", [("VDD", "POWER"), ("VSS", "GROUND")])
def test_supply_pin_use(inverter_lef, pin, use):
    assert f"USE {use} ;" in pin_block(inverter_lef, pin)


# ---------------------------------------------------------------- flip-flop abstract
@pytest.fixture
def flip_flop_lef(build_gds):
    return abstract(build_gds("slice_tgff_x1"), FLIP_FLOP)


def test_flip_flop_pins_on_metal2_tracks(flip_flop_lef):
    spans = {}
    for pin in ("D", "CLK", "Q"):
        block = pin_block(flip_flop_lef, pin)
        rects = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)
        assert "LAYER Metal2 ;" in block and "Metal1" not in block
        assert len(rects) == 1
        left, bottom, right, top = (float(value) for value in rects[0])
        spans[pin] = ((left + right) / 2, bottom, top)

    assert spans == {
        "D":   pytest.approx((0.24,  0.36, 5.10)),
        "CLK": pytest.approx((0.72,  0.36, 5.10)),
        "Q":   pytest.approx((11.28, 0.36, 5.10)),
    }


# ---------------------------------------------------------------- committed views
@pytest.mark.parametrize("cell", ["slice_inv_x1", "slice_tgff_x1", "slice_fill", "slice_tap"])
def test_abstract_matches_committed_lef(build_gds, cell):
    folder = ROOT / "cells" / cell
    lef = abstract(build_gds(cell), folder / f"{cell}.toml")
    assert lef == (folder / f"{cell}.lef").read_text()


# ---------------------------------------------------------------- refused inputs
def test_missing_pin_label_is_refused(inverter_gds, tmp_path):
    def erase_label(layout, cell):
        shapes = cell.shapes(layout.find_layer(10, 25))
        labels = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "A"]
        assert labels
        for shape in labels:
            shapes.erase(shape)

    gds = edited_gds(inverter_gds, tmp_path / "no_label.gds", erase_label)
    with pytest.raises(LefError, match="pin A"):
        abstract(gds, INVERTER)


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(LefError, match="absent.gds"):
        abstract(tmp_path / "absent.gds", INVERTER)


def test_garbled_description_is_refused(inverter_gds):
    with pytest.raises(LefError, match="garbled TOML"):
        abstract(inverter_gds, CASES / "description_garbled.toml")


def test_unknown_pin_direction_is_refused(inverter_gds, tmp_path):
    description = tmp_path / "slice_inv_x1.toml"
    description.write_text(INVERTER.read_text().replace('"output"', '"sideways"'))

    with pytest.raises(LefError, match="'Y'"):
        abstract(inverter_gds, description)


def test_tap_is_a_welltap_and_the_filler_plain_core(build_gds):
    for cell, kind in (("slice_tap", "CORE WELLTAP"), ("slice_fill", "CORE")):
        lef = abstract(build_gds(cell), ROOT / "cells" / cell / f"{cell}.toml")
        assert f"  CLASS {kind} ;" in lef.splitlines()


def test_unknown_lef_class_is_refused(inverter_gds, tmp_path):
    description = tmp_path / "slice_inv_x1.toml"
    description.write_text(INVERTER.read_text().replace('sites', 'lef_class = "ENDCAP"\nsites', 1))
    with pytest.raises(LefError, match="ENDCAP"):
        abstract(inverter_gds, description)


def test_wrong_boundary_height_is_refused(inverter_gds, tmp_path):
    def shorten_boundary(layout, cell):
        boundary = layout.find_layer(189, 4)
        box = cell.bbox(boundary)
        cell.shapes(boundary).clear()
        cell.shapes(boundary).insert(db.Box(box.left, box.bottom, box.right, box.top - 420))

    gds = edited_gds(inverter_gds, tmp_path / "short.gds", shorten_boundary)
    with pytest.raises(LefError, match="5.46"):
        abstract(gds, INVERTER)


# ---------------------------------------------------------------- block abstract
BANK = ROOT / "bank" / "regbank8_dfrff.toml"


@pytest.fixture(scope="module")
def bank_lef(bank_gds):
    return abstract(bank_gds, BANK)


def rects_of(block):
    return [tuple(float(value) for value in rect)
            for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]


def test_block_is_class_block_without_site(bank_lef):
    lines = bank_lef.splitlines()
    assert "  CLASS BLOCK ;" in lines and "  SYMMETRY X Y ;" in lines
    assert not any(line.strip().startswith("SITE") for line in lines)
    assert "SHAPE ABUTMENT" not in bank_lef


def test_block_pins_follow_the_schematic(bank_lef):
    schematic = (ROOT / "bank" / "regbank8_dfrff.spice").read_text()
    ports = re.search(r"^\.SUBCKT regbank8_dfrff (.*)$", schematic, re.M)[1].split()
    assert re.findall(r"^  PIN (\S+)$", bank_lef, re.M) == ports


@pytest.mark.parametrize("pin, edge", [("D[0]", 0.0), ("D[7]", 0.0), ("CLK", 0.0),
                                       ("Q[0]", 23.04), ("Q[7]", 23.04)])
def test_block_signal_pin_reaches_its_edge_on_metal3(bank_lef, pin, edge):
    block = pin_block(bank_lef, re.escape(pin))
    rects = rects_of(block)
    assert re.findall(r"LAYER (\S+) ;", block) == ["Metal3"]
    assert len(rects) == 1 and edge in (rects[0][0], rects[0][2])


@pytest.mark.parametrize("pin, first", [("VSS", 0), ("VDD", 1)])
def test_block_supply_pins_are_the_rails(bank_lef, pin, first):
    rects = rects_of(pin_block(bank_lef, pin))
    assert {(left, right) for left, _, right, _ in rects} == {(0.0, 23.04)}
    centres = [round((bottom + top) / 2, 6) for _, bottom, _, top in rects]
    assert centres == [round(5.46 * k, 6) for k in range(first, 10, 2)]


def test_block_abstract_matches_committed_lef(bank_lef):
    assert bank_lef == (ROOT / "bank" / "regbank8_dfrff.lef").read_text()


def test_bad_bus_width_is_refused(bank_gds, tmp_path):
    description = tmp_path / "regbank8_dfrff.toml"
    description.write_text(BANK.read_text().replace("bus       = 8", "bus       = 0"))
    with pytest.raises(LefError, match="bus = 0"):
        abstract(bank_gds, description)
