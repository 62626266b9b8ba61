# ============================================================================
# test_reports.py           area report and site LEF
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from hvslice.template import load
from report_area import AreaError, macro_size
from write_site_lef import site_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ["slice_inv_x1", "slice_fill"]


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


# ---------------------------------------------------------------- committed reports
def test_area_report_matches_committed(tmp_path):
    out = tmp_path / "area.md"
    lefs = [f"cells/{cell}/{cell}.lef" for cell in CELLS]
    result = subprocess.run([sys.executable, "scripts/report_area.py", str(out), *lefs],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "reports" / "area.md").read_text()


def test_site_lef_size():
    assert "  SIZE 0.48 BY 5.46 ;" in site_lef(load()).splitlines()


def test_site_lef_matches_committed():
    assert site_lef(load()) == (ROOT / "template" / "hvslice_site.lef").read_text()
