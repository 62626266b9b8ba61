# ============================================================================
# conftest.py               import paths and cell builds for the tests
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

for folder in ("pcells", "scripts", "."):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))


def build_cell(cell, out):
    """Run a cell script as the Makefile does, writing its GDS to out."""
    result = subprocess.run(
        [sys.executable, f"cells/{cell}/{cell}.py", str(out)],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": "pcells"},
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture
def build_gds(tmp_path):
    """Builder of a cell's GDS in the test's own folder; returns its path."""
    return lambda cell: build_cell(cell, tmp_path / f"{cell}.gds")


@pytest.fixture
def measured():
    """Reader of one figure that an ngspice .meas line printed."""

    def read(text, name):
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        assert len(found) == 1, f"ngspice printed no single {name}"
        return float(found[0])

    return read


@pytest.fixture(scope="session")
def bank_gds(tmp_path_factory):
    """The register bank tiled from freshly built slices; returns its GDS path."""
    from bank.tile_bank import tile

    folder = tmp_path_factory.mktemp("bank")
    for cell in ("slice_dfrff_x1", "slice_buf_x2", "slice_fill"):
        build_cell(cell, folder / f"{cell}.gds")
    out = folder / "regbank8_dfrff.gds"
    tile(out, folder)
    return out
