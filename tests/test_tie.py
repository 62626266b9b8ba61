# ============================================================================
# test_tie.py               tie cell figures, Liberty and second simulation
# ============================================================================

import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from char import grid
from char.cells import Cell, port_names
from char.liberty import cell_group
from char.run import leakage_figures
from char.spice import CharError, corners, header, run

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTION = tomllib.loads((ROOT / "cells" / "slice_tie" / "slice_tie.toml").read_text())
NETLIST = ROOT / "build" / "extracted" / "slice_tie.spice"


def tie(description=DESCRIPTION):
    return Cell("slice_tie", description, NETLIST, port_names(description))


def tie_figures(pw=0.00033, states=None):
    states = [{}] if states is None else states
    return {"cell": "slice_tie", "corner": "tt", "kind": "tie",
            "leakage": [{"when": state, "pw": pw} for state in states]}


# ---------------------------------------------------------------- kind
def test_a_cell_with_outputs_and_no_inputs_is_a_tie():
    cell = tie()
    assert cell.kind == "tie"
    assert [cell.function(pin)({}) for pin in cell.outputs] == [1, 0]


# ---------------------------------------------------------------- output levels
def test_tie_levels_at_their_rails_pass():
    figures = leakage_figures("leak 0 -1e-12 3.3 0\n", [{}], 3.3, [1, 0])
    assert figures[0][1] == pytest.approx(3.3)


# 10 % of 3.3 V is 0.33 V: 0.34 V away from a rail is just past it
@pytest.mark.parametrize("row", ["leak 0 -1e-12 2.96 0\n", "leak 0 -1e-12 3.3 0.34\n"])
def test_tie_level_just_past_ten_percent_fails(row):
    with pytest.raises(CharError, match="not within 10 %"):
        leakage_figures(row, [{}], 3.3, [1, 0])


@pytest.mark.parametrize("row", ["leak 0 -1e-12 0 3.3\n", "leak 0 -1e-12 3.3\n",
                                 "leak 0 -1e-12 3.3 0 0\n"])
def test_swapped_or_miscounted_tie_levels_fail(row):
    with pytest.raises(CharError):
        leakage_figures(row, [{}], 3.3, [1, 0])


def test_garbled_tie_row_fails():
    with pytest.raises(CharError, match="cannot read leakage row"):
        leakage_figures("leak 0 -1e-12 high 0\n", [{}], 3.3, [1, 0])


# ---------------------------------------------------------------- leakage floor
def test_leakage_under_the_tolerance_is_stated_at_it():
    # by hand: 1e-16 A times 3.3 V is 3.3e-16 W, 3.3e-4 pW
    for current in ("-5e-18", "5e-18", "0"):
        figures = leakage_figures(f"leak 0 {current} 3.3 0\n", [{}], 3.3, [1, 0])
        assert figures[0][1] == pytest.approx(3.3e-4)


def test_leakage_just_over_the_tolerance_is_kept():
    figures = leakage_figures("leak 0 -1.1e-16 3.3 0\n", [{}], 3.3, [1, 0])
    assert figures[0][1] == pytest.approx(3.63e-4)


def test_negative_leakage_past_the_tolerance_fails():
    with pytest.raises(CharError, match="negative leakage"):
        leakage_figures("leak 0 1.1e-16 3.3 0\n", [{}], 3.3, [1, 0])


# ---------------------------------------------------------------- Liberty group
def test_tie_group_has_constant_outputs_and_one_leakage():
    text = str(cell_group(DESCRIPTION, tie_figures(), 13.104))
    assert "cell_leakage_power : 0.00033;" in text
    assert 'function : "1";' in text and 'function : "0";' in text
    assert "leakage_power ()" not in text
    assert "capacitance" not in text and "timing" not in text


def test_tie_group_with_two_leakage_states_fails():
    with pytest.raises(CharError, match="one leakage state"):
        cell_group(DESCRIPTION, tie_figures(states=[{}, {}]), 13.104)


def test_tie_output_with_a_function_of_no_constant_fails():
    description = tomllib.loads((ROOT / "cells" / "slice_tie" / "slice_tie.toml").read_text())
    description["pin"][0]["function"] = "LO"
    with pytest.raises(CharError, match="not \"0\" or \"1\""):
        cell_group(description, tie_figures(), 13.104)


# ---------------------------------------------------------------- second simulation
# An operating point of the extracted tie with a current tolerance 100 times
# finer than the leakage run's gives the levels and the supply current that
# the Liberty must bound.  At 1e-20 A the operating point at ss put x at
# 2.93 V with 77 nA from the supply, against 3.0 V and under 1e-17 A at every
# tolerance from 1e-14 to 1e-18 A, so the tolerance stops at 1e-18 A.
def operating_point(corner, folder):
    deck = "\n".join([
        f"* slice_tie operating point at {corner.name}",
        header(corner),
        f".include {NETLIST}",
        ".option abstol=1e-18",
        f"vdd VDD 0 {corner.vdd}",
        "vss VSS 0 0",
        "xdut HI LO VDD VSS slice_tie",
        ".control",
        "op",
        'echo "point $&v(hi) $&v(lo) $&i(vdd)"',
        ".endc",
        ".end", ""])
    text = run(deck, folder, "deck")
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("point ")]
    assert len(rows) == 1, "the operating point printed no single row"
    return [float(word) for word in rows[0]]


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_liberty_against_an_operating_point(tmp_path, corner_name):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract first"
    corner = corners()[corner_name]
    hi, lo, current = operating_point(corner, tmp_path)
    library = parse_liberty((ROOT / corner.lib).read_text())
    cell = library.get_group("cell", "slice_tie")
    levels = {"1": corner.vdd, "0": 0.0}
    for pin, level in (("HI", hi), ("LO", lo)):
        function = str(cell.get_group("pin", pin)["function"]).strip('"')
        assert level == pytest.approx(levels[function], abs=0.01 * corner.vdd)
    stated = float(cell["cell_leakage_power"])
    assert stated == pytest.approx(grid.LEAKAGE_ABSTOL * corner.vdd * 1e12, rel=0.01)
    assert abs(current) * corner.vdd * 1e12 <= stated
