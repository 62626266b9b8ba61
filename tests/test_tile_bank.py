# ============================================================================
# test_tile_bank.py         register bank tiled from the slices
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bank.tile_bank import BankError, netlist, plan, tile
from bank.tile_bank import wires as wires_of
from hvslice.layers import LAYERS
from hvslice.template import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DFRFF_LEF = ROOT / "cells" / "slice_dfrff_x1" / "slice_dfrff_x1.lef"


def lef_pin(name):
    """(left, bottom, right, top) of the DFRFF's one pin rectangle."""
    block = re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", DFRFF_LEF.read_text(), re.S | re.M)[1]
    return tuple(float(value) for value in re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block).groups())


def microns(value):
    return round(value * 0.001, 6)


@pytest.fixture(scope="module")
def bank(bank_gds):
    layout = db.Layout()
    layout.read(str(bank_gds))
    return layout, layout.cell("regbank8_dfrff")


def vias(layout, cell):
    shapes = cell.shapes(layout.find_layer(*LAYERS["Via2"]))
    return {(microns(shape.bbox().center().x), microns(shape.bbox().center().y)) for shape in shapes.each()}


def bit_instance(cell, row, height=5.46):
    found = [inst for inst in cell.each_inst()
             if inst.cell.name == "slice_dfrff_x1" and inst.bbox().center().y * 0.001 // height == row]
    assert len(found) == 1
    return found[0]


# ---------------------------------------------------------------- one row against the LEF
def test_bit_row_pins_land_on_the_slice_tracks(bank):
    layout, cell = bank
    d, clk, q = (lef_pin(name) for name in ("D", "CLK", "Q"))
    template = load()
    row, height = 4, template.height
    stub_y = round(row * height + template["site.tracks"] // 2 * template["site.track_pitch"], 6)

    assert bit_instance(cell, row).trans.disp.y == round(row * height * 1000)
    centres = {(round((box[0] + box[2]) / 2, 6), stub_y) for box in (d, q)}
    assert centres <= vias(layout, cell)
    bridge = [shape.bbox() for shape in cell.shapes(layout.find_layer(*LAYERS["Metal2"])).each()]
    assert [(microns(box.left), microns(box.right)) for box in bridge] == [(clk[0], clk[2])]


def test_bank_plan_puts_bit_i_in_row_i_plus_one():
    bank = plan()
    bits = [one for one in bank.placed if one.cell == "slice_dfrff_x1"]
    assert [one.bottom for one in bits] == pytest.approx([5.46 * row for row in range(1, 9)])
    assert [one.flip_y for one in bits] == [row % 2 == 1 for row in range(1, 9)]
    assert (bank.width, bank.height) == pytest.approx((23.04, 49.14))


def test_buffer_output_lands_on_the_clk_track():
    bank = plan()
    buffer, = (one for one in bank.placed if one.cell == "slice_buf_x2")
    assert (buffer.left, buffer.flip_x) == (pytest.approx(0.48), True)
    assert bank.bridge == pytest.approx((0.62, 0.36, 0.82, 48.78))
    assert sum(one.cell == "slice_fill" for one in bank.placed) == 40


# ---------------------------------------------------------------- mirrored row
def test_mirrored_row_rails(bank):
    layout, cell = bank
    inst = bit_instance(cell, 1)
    rails = {}
    for shape in inst.cell.shapes(layout.find_layer(*LAYERS["Metal1.text"])).each():
        if shape.text_string in ("VDD", "VSS"):
            rails[shape.text_string] = microns(shape.text.transformed(inst.trans).y)
    assert rails == {"VDD": 5.46, "VSS": 10.92}


def test_rail_labels_alternate_from_vss(bank):
    layout, cell = bank
    texts = cell.shapes(layout.find_layer(*LAYERS["Metal1.text"])).each()
    found = sorted((microns(shape.text.y), shape.text_string) for shape in texts)
    assert found == [(round(5.46 * k, 6), "VSS" if k % 2 == 0 else "VDD") for k in range(10)]


# ---------------------------------------------------------------- refused inputs
def test_missing_cell_gds_is_refused(tmp_path):
    with pytest.raises(BankError, match="slice_buf_x2.gds is missing"):
        tile(tmp_path / "bank.gds", tmp_path)


def test_missing_cell_gds_fails_the_command(tmp_path):
    result = subprocess.run([sys.executable, "bank/tile_bank.py", "--gds", str(tmp_path),
                             str(tmp_path / "bank.gds")],
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": "pcells"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert not (tmp_path / "bank.gds").exists()


@pytest.mark.parametrize("words", [[], ["bank.gds", "--netlist", "bank.v"]])
def test_command_takes_a_gds_or_a_netlist_but_not_both(tmp_path, words):
    result = subprocess.run([sys.executable, "bank/tile_bank.py", *words], cwd=ROOT,
                            env={**os.environ, "PYTHONPATH": "pcells"}, capture_output=True, text=True)
    assert result.returncode != 0 and "either OUT.gds or --netlist" in result.stderr


def test_netlist_follows_the_drawn_bridge_and_stubs():
    bank = plan()
    wires = {(wire.net, wire.part): wire for wire in wires_of(bank)}
    left, bottom, right, top = bank.bridge
    assert wires[("clkb", "bridge, buffer row")].length + wires[("clkb", "bridge, bit rows")].length \
        == pytest.approx(top - bottom)
    stub = next(stub for stub in bank.stubs if stub.net == "Q[5]")
    assert wires[("Q[5]", "pin stub")].length == pytest.approx(stub.right - stub.left)
    assert "slice_dfrff_x1 xbit5 (.D(D[5]), .CLK(clkb), .Q(Q[5]));" in netlist(bank)


@pytest.mark.parametrize("case, message", [("lef_bank_no_size.lef", "no SIZE"),
                                           ("lef_bank_no_clk.lef", "PIN CLK")])
def test_garbled_slice_lef_is_refused(case, message):
    with pytest.raises(BankError, match=message):
        plan(lefs={"slice_dfrff_x1": CASES / case})
