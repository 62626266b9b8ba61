# ============================================================================
# test_block_function.py    mapped hk_regs against its shift rule
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "block" / "hk_regs.synth.v"
BENCH = ROOT / "tests" / "cases" / "hk_regs_tb.v"


def simulate(netlist, folder):
    """Errors the testbench counts on a netlist, from its last line."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    models = sorted(str(path) for path in (ROOT / "cells").glob("slice_*/slice_*.v"))
    compiled = folder / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(BENCH), str(netlist),
                            *models], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if line.startswith("hk_regs_tb:")]
    assert len(lines) == 1, f"the bench printed no single count: {run.stdout[-400:]}"
    return int(lines[0].split()[1])


@pytest.fixture
def netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make block first"
    return NETLIST.read_text()


def test_mapped_block_shifts_holds_and_reads_its_id(netlist, tmp_path):
    assert simulate(NETLIST, tmp_path) == 0


def test_enable_tied_to_the_serial_input_is_caught(netlist, tmp_path):
    edited = netlist.replace(".A(we)", ".A(sdi)").replace(".B(we)", ".B(sdi)")
    assert edited != netlist
    path = tmp_path / "edited.v"
    path.write_text(edited)
    assert simulate(path, tmp_path) > 0


def test_id_bit_from_the_wrong_tie_output_is_caught(netlist, tmp_path):
    edited = netlist.replace(".HI(id[0])", ".LO(id[0])", 1)
    assert edited != netlist
    path = tmp_path / "edited.v"
    path.write_text(edited)
    assert simulate(path, tmp_path) > 0


def test_garbled_netlist_fails(netlist, tmp_path):
    path = tmp_path / "garbled.v"
    path.write_text(netlist[: len(netlist) // 2])
    with pytest.raises(AssertionError):
        simulate(path, tmp_path)
