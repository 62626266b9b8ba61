# ============================================================================
# test_reports.py           area report and site LEF
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hvslice.template import load
from report_area import AreaError, cell_figures, kit_area, macro_size, tables
from write_site_lef import site_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ["slice_inv_x1", "slice_buf_x2", "slice_nand2", "slice_tgff_x1", "slice_frff_x1",
         "slice_dfrff_x1", "slice_ggff_x1", "slice_tie", "slice_fill", "slice_tap"]
TGFF = "slice_tgff_x1"


def copied_cell(root, cell, old, new):
    """Copy of a cell's LEF and description under root, the description edited."""
    folder = root / "cells" / cell
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / cell / f"{cell}.lef", folder)
    description = (ROOT / "cells" / cell / f"{cell}.toml").read_text()
    assert old in description
    (folder / f"{cell}.toml").write_text(description.replace(old, new))
    return root


# ---------------------------------------------------------------- refused LEF files
def test_two_macros_are_refused():
    with pytest.raises(AreaError, match="more than one MACRO"):
        macro_size(CASES / "lef_two_macros.lef")


def test_garbled_size_is_refused():
    with pytest.raises(AreaError, match="SIZE"):
        macro_size(CASES / "lef_garbled_size.lef")


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(AreaError, match="absent.lef"):
        macro_size(tmp_path / "absent.lef")


def test_zero_width_is_refused(tmp_path):
    committed = ROOT / "cells" / "slice_fill" / "slice_fill.lef"
    lef = tmp_path / "slice_fill.lef"
    lef.write_text(committed.read_text().replace("SIZE 0.48 BY 5.46", "SIZE 0 BY 5.46"))

    with pytest.raises(AreaError, match="positive area"):
        macro_size(lef)


# ---------------------------------------------------------------- cell figures
def test_tgff_area():
    width, height, bits, paper = cell_figures(TGFF)
    assert (width, height, bits, paper) == (11.52, 5.46, 1, 1.00)
    assert width * height == pytest.approx(62.8992, abs=1e-9)


def test_negative_bits_are_refused(tmp_path):
    root = copied_cell(tmp_path, TGFF, "bits        = 1", "bits        = -1")
    with pytest.raises(AreaError, match="bits"):
        cell_figures(TGFF, root)


def test_description_without_bits_is_no_register():
    assert cell_figures("slice_fill")[2] == 0


# ---------------------------------------------------------------- kit flip-flop
def test_kit_flip_flop_area():
    assert kit_area() == pytest.approx(48.9888, abs=1e-9)


def test_tgff_to_kit_flip_flop():
    width, height, _, _ = cell_figures(TGFF)
    assert width * height / kit_area() == pytest.approx(1.2840, abs=1e-4)

    _, registers = tables([TGFF])
    row = [field.strip() for field in registers[-1].strip("|").split("|")]
    assert row == [TGFF, "62.90", "1.00", "1.00", "1.28"]


def test_kit_without_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AreaError, match="PDK_ROOT"):
        kit_area()


def test_cell_missing_from_the_kit_is_refused():
    with pytest.raises(AreaError, match="nokit_dff"):
        kit_area("nokit_dff")


# ---------------------------------------------------------------- committed reports
def test_area_report_matches_committed(tmp_path):
    assert os.environ.get("PDK_ROOT"), "the area report reads the kit's LEF under PDK_ROOT"
    out = tmp_path / "area.md"
    result = subprocess.run([sys.executable, "scripts/report_area.py", str(out), *CELLS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "reports" / "area.md").read_text()


def test_site_lef_size():
    assert "  SIZE 0.48 BY 5.46 ;" in site_lef(load()).splitlines()


def test_site_lef_matches_committed():
    assert site_lef(load()) == (ROOT / "template" / "hvslice_site.lef").read_text()
