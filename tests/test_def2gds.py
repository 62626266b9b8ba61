# ============================================================================
# test_def2gds.py           block GDS merged from DEF and cell GDS
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
ACTIV, GATPOLY = (1, 0), (5, 0)


def def2gds(block_def, out, gds):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's LEF and layer map cannot be read"
    lefs = [Path(root) / TECH_LEF, "template/hvslice_site.lef",
            "cells/slice_inv_x1/slice_inv_x1.lef"]
    command = [sys.executable, "block/def2gds.py", str(block_def), str(out)]
    command += [item for lef in lefs for item in ("--lef", str(lef))]
    command += [item for path in gds for item in ("--gds", str(path))]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def shape_count(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return 0
    shapes = cell.begin_shapes_rec(index)
    count = 0
    while not shapes.at_end():
        count += 1
        shapes.next()
    return count


@pytest.fixture
def inverter_gds(build_gds):
    return build_gds("slice_inv_x1")


@pytest.fixture
def inverter_block(inverter_gds, tmp_path):
    out = tmp_path / "inv_block.gds"
    result = def2gds(CASES / "def_inverter.def", out, [inverter_gds])
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def refused(result, out):
    assert result.returncode != 0
    assert "def2gds: " in result.stderr
    assert not out.exists()
    return result.stderr


# ---------------------------------------------------------------- placed inverter
def test_top_cell_is_the_design(inverter_block):
    assert [cell.name for cell in inverter_block.top_cells()] == ["inv_block"]


def test_inverter_is_placed_once_at_its_origin(inverter_block):
    (instance,) = inverter_block.cell("inv_block").each_inst()
    assert instance.cell.name == "slice_inv_x1"
    assert instance.trans == db.Trans(db.Vector(960, 0))


@pytest.mark.parametrize("layer", [ACTIV, GATPOLY])
def test_inverter_holds_its_gds_shapes(inverter_block, inverter_gds, layer):
    source = db.Layout()
    source.read(str(inverter_gds))
    expected = shape_count(source, source.cell("slice_inv_x1"), layer)

    placed = inverter_block.cell("slice_inv_x1")
    assert expected > 0
    assert shape_count(inverter_block, placed, layer) == expected


# ---------------------------------------------------------------- refusals
def test_cell_without_gds_is_named(inverter_gds, tmp_path):
    out = tmp_path / "none_block.gds"
    message = refused(def2gds(CASES / "def_no_gds.def", out, [inverter_gds]), out)
    assert "slice_none_x1" in message


def test_known_cell_without_gds_is_named(build_gds, tmp_path):
    out = tmp_path / "inv_block.gds"
    message = refused(def2gds(CASES / "def_inverter.def", out, [build_gds("slice_fill")]), out)
    assert "slice_inv_x1" in message


def test_missing_def_is_named(inverter_gds, tmp_path):
    out = tmp_path / "absent_block.gds"
    message = refused(def2gds(CASES / "def_absent.def", out, [inverter_gds]), out)
    assert "def_absent.def" in message


@pytest.mark.parametrize("case, detail", [
    ("def_garbled_component.def", "PLACD"),
    ("def_garbled_diearea.def",   "5x60"),
    ("def_garbled_row.def",       "row line does not parse"),
])
def test_garbled_def_is_refused(inverter_gds, tmp_path, case, detail):
    out = tmp_path / "garbled_block.gds"
    assert detail in refused(def2gds(CASES / case, out, [inverter_gds]), out)
