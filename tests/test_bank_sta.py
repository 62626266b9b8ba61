# ============================================================================
# test_bank_sta.py          OpenSTA timing of the register bank
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BANK_LIBERTY = CASES / "lib_bank.lib"
STEP = re.compile(r"^\s*(?P<cap>\d\S*)?\s+(?P<slew>\S+)\s+(?P<delay>\S+)\s+(?P<time>\S+)\s+"
                  r"(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)$")


def run_sta(tmp_path, liberty, corner="tt"):
    """Run bank/sta_bank.tcl as the Makefile does, into a report of tmp_path."""
    assert shutil.which("sta"), "sta is not on PATH"
    report = tmp_path / f"sta_{corner}.rpt"
    environment = {**os.environ, "BANK_CORNER": corner, "BANK_LIBERTY": str(liberty),
                   "BANK_REPORT": str(report)}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "bank/sta_bank.tcl"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return result, report


def paths(text):
    """{path type: [step]} of the report, each step the match of one pin line."""
    found = {}
    for block in text.split("Startpoint:")[1:]:
        kind = re.search(r"Path Type: (\w+)", block)[1]
        found[kind] = [match for line in block.split("data arrival time")[0].splitlines()
                       if (match := STEP.match(line))]
    return found


def table(liberty, pin, kind, name):
    """(index_1, index_2, values) of one table of the bank in a Liberty file."""
    cell = parse_liberty(Path(liberty).read_text()).get_group("cell", "regbank8_dfrff")
    arc, = [group for group in cell.get_group("bus", pin).get_groups("timing")
            if group["timing_type"] == kind]
    group = arc.get_group(name)
    return group.get_array("index_1")[0], group.get_array("index_2")[0], group.get_array("values")


def interpolate(index_1, index_2, values, first, second):
    """Bilinear reading of a table, as OpenSTA reads one between its points."""
    column = numpy.array([numpy.interp(second, index_2, row) for row in values])
    return float(numpy.interp(first, index_1, column))


# ---------------------------------------------------------------- paths
def test_clock_to_q_is_the_table_at_the_slew_and_load_seen(tmp_path):
    result, report = run_sta(tmp_path, BANK_LIBERTY)
    assert result.returncode == 0, result.stderr + result.stdout
    steps = paths(report.read_text())["max"]

    clock, output, port = steps
    assert clock["pin"] == "bank/CLK" and clock["edge"] == "^"
    assert re.fullmatch(r"bank/Q\[[0-7]\]", output["pin"])
    assert re.fullmatch(r"Q\[[0-7]\]", port["pin"]) and port["cell"] == "out"
    slew, load = float(clock["slew"]), float(output["cap"])
    assert (slew, load) == (0.463, 0.0022)

    name = "cell_rise" if output["edge"] == "^" else "cell_fall"
    reading = interpolate(*table(BANK_LIBERTY, "Q", "rising_edge", name), slew, load)
    arrival = float(port["time"])
    assert abs(arrival - reading) <= 0.002
    # by hand: cell_rise, row 0.463 ns, column 0.0022 pF
    assert name == "cell_rise" and abs(arrival - 1.268992) <= 0.002


def test_hold_path_meets_the_table(tmp_path):
    result, report = run_sta(tmp_path, BANK_LIBERTY)
    assert result.returncode == 0, result.stderr
    text = report.read_text()
    assert re.fullmatch(r"D\[[0-7]\]", paths(text)["min"][0]["pin"])
    hold = float(re.search(r"(\S+)\s+\S+\s+library hold time", text)[1])
    # by hand: the falling data edge's hold, row and column 0.463 ns
    assert abs(hold - 0.192383) <= 0.002


# ---------------------------------------------------------------- refused inputs
# sta sends the script's messages for stderr to its standard output.
def test_missing_liberty_fails(tmp_path):
    result, report = run_sta(tmp_path, tmp_path / "absent.lib")
    assert result.returncode != 0
    assert "absent.lib" in result.stdout + result.stderr
    assert not report.exists()


def test_liberty_without_the_bank_fails(tmp_path):
    result, _ = run_sta(tmp_path, CASES / "liberty_small.lib")
    assert result.returncode != 0
    assert "no cell regbank8_dfrff" in result.stdout + result.stderr


def test_unknown_corner_fails(tmp_path):
    result, _ = run_sta(tmp_path, BANK_LIBERTY, corner="nokit")
    assert result.returncode != 0
    assert "neither tt nor ss" in result.stdout + result.stderr
