# ============================================================================
# test_buffer_load.py       bank clock load of the clock buffer
# ============================================================================

import os
import re
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hvslice.template import load as load_template

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "slice_buf_x2"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / \
    "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def described_load():
    return tomllib.loads((CELL / "slice_buf_x2.toml").read_text())["load"]


def metal2_per_um():
    """pF/um of a 0.20 um Metal2 wire from the kit's technology LEF."""
    text = TECH_LEF.read_text()
    layer = text[text.index("LAYER Metal2\n"):text.index("END Metal2")]
    area = float(re.search(r"CPERSQDIST\s+(\S+)\s*;", layer).group(1))
    edge = float(re.search(r"EDGECAPACITANCE\s+(\S+)\s*;", layer).group(1))
    width = float(re.search(r"\n\s*WIDTH\s+(\S+)\s*;", layer).group(1))
    return area * width + 2 * edge


def test_clk_pin_is_that_of_the_typical_liberty():
    library = parse_liberty((ROOT / "lib" / "hvslice_typ_3p30V_25C.lib").read_text())
    pin = library.get_group("cell", "slice_dfrff_x1").get_group("pin", "CLK")
    assert described_load()["dfrff_clk_pf"] == pytest.approx(pin["capacitance"], rel=0.01)


def test_bridge_is_metal2_over_the_rows_by_hand():
    """8 rows of 13 x 0.42 um, 43.68 um, at 1.81e-5 x 0.20 + 2 x 4.47e-5 pF/um,
    9.30e-5 pF/um, is 4.06 fF."""
    load = described_load()
    length = load["bridge_rows"] * load_template().height
    assert length == pytest.approx(43.68)
    assert metal2_per_um() == pytest.approx(9.302e-5, rel=1e-3)
    assert load["bridge_pf"] == pytest.approx(length * metal2_per_um(), rel=0.005)


def test_total_is_the_pins_and_the_bridge():
    load = described_load()
    total = load["dfrff_clk_pins"] * load["dfrff_clk_pf"] + load["bridge_pf"]
    assert load["total_pf"] == pytest.approx(total, rel=0.005)


def test_bench_drives_the_described_load():
    deck = (CELL / "slice_buf_x2_balance.sp").read_text()
    load = described_load()
    bridge = float(re.search(r"\.param bridge = (\S+)f", deck).group(1))
    assert bridge * 1e-3 == pytest.approx(load["bridge_pf"], rel=1e-6)
    pins = re.findall(r"^x\w+\s+\S+\s+X\s+\S+\s+VDD VSS slice_dfrff_x1$", deck, re.MULTILINE)
    assert len(pins) == load["dfrff_clk_pins"]
