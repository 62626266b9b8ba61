# ============================================================================
# test_char_cap.py          capped output load of the characteriser
# ============================================================================

import shutil

import pytest

from char import grid
from char.cells import load
from char.liberty import max_capacitance
from char.qload import HEAVY, largest_within, ratios, window_deck, window_value
from char.run import load_check, within
from char.spice import ROOT, CharError, corners

LOADS = (grid.CONSTRAINT_LOAD, 0.005)


@pytest.fixture
def cell_root(tmp_path):
    """A project root holding the DFRFF's description and a stand-in netlist."""
    folder = tmp_path / "cells" / "slice_dfrff_x1"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "slice_dfrff_x1" / "slice_dfrff_x1.toml", folder)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "slice_dfrff_x1.spice").write_text(
        ".subckt slice_dfrff_x1 D CLK Q VDD VSS\n.ends\n")
    return tmp_path


def with_cap(root, text):
    """The DFRFF's description with a cap stated on Q."""
    path = root / "cells" / "slice_dfrff_x1" / "slice_dfrff_x1.toml"
    before = path.read_text()
    after = before.replace('name      = "Q"\n', f'name      = "Q"\n{text}\n')
    assert after != before
    path.write_text(after)
    return load("slice_dfrff_x1", root)


# ---------------------------------------------------------------- description
def test_flip_flops_are_searched_at_light_load_only():
    # qd has its own inverter pair, so no output lies in the DFRFF's internal path
    assert load("slice_dfrff_x1").constraint_loads == (grid.CONSTRAINT_LOAD,)
    assert load("slice_dfrff_x1").capped_load is None
    assert load("slice_tgff_x1").constraint_loads == (grid.CONSTRAINT_LOAD,)


def test_a_stated_cap_is_searched_beside_the_light_load(cell_root):
    assert with_cap(cell_root, "max_capacitance = 0.005").constraint_loads == LOADS


def test_cap_at_the_largest_table_load_is_taken(cell_root):
    assert with_cap(cell_root, f"max_capacitance = {grid.LOADS[-1]}").capped_load == grid.LOADS[-1]


@pytest.mark.parametrize("text", [
    f"max_capacitance = {grid.LOADS[-1] + 0.001}",
    f"max_capacitance = {grid.CONSTRAINT_LOAD}",
    "max_capacitance = -0.04",
    'max_capacitance = "40f"',
    "max_capacitance = true",
])
def test_cap_past_the_tables_or_garbled_is_refused(cell_root, text):
    with pytest.raises(CharError, match="is not a load in pF"):
        with_cap(cell_root, text).constraint_loads


# ---------------------------------------------------------------- light against capped
def test_within_holds_at_the_bound_and_refuses_just_past_it():
    assert within(0.4, 0.52, 1.3)
    assert not within(0.4, 0.5201, 1.3)
    assert within(-0.1, -0.07, 1.3)
    assert not within(-0.1, -0.0699, 1.3)
    assert within(0.0, 0.0, 1.3) and not within(0.0, 1e-6, 1.3)


def searches(light, capped):
    keys = [("setup", "rise", 1, 1), ("pulse", 1, "fall", 1), ("hold", "rise", 1, 1)]
    table = {}
    for key, low, high in zip(keys, light, capped):
        table[key + (0,)], table[key + (1,)] = low, high
    return table


def test_load_check_passes_every_pair_within_the_bound():
    rows = load_check(searches([0.1, 0.4, 0.05], [0.12, 0.5, 0.5]), LOADS)
    assert [row["search"] for row in rows] == [["pulse", 1, "fall", 1], ["setup", "rise", 1, 1]]


@pytest.mark.parametrize("light, capped", [
    ([0.1, 0.4, 0.05], [0.1301, 0.4, 0.05]),
    ([0.1, 0.4, 0.05], [0.1, 0.5201, 0.05]),
])
def test_load_check_stops_on_a_setup_or_width_just_past_the_bound(light, capped):
    with pytest.raises(CharError, match="lower max_capacitance"):
        load_check(searches(light, capped), LOADS)


def test_load_check_without_a_search_fails():
    with pytest.raises(CharError, match="no setup or pulse-width search"):
        load_check({("hold", "rise", 0, 0, 0): 0.1, ("hold", "rise", 0, 0, 1): 0.1}, LOADS)


# ---------------------------------------------------------------- Liberty
def test_liberty_takes_the_cap_the_figures_were_searched_at():
    pin = {"name": "Q", "max_capacitance": LOADS[1]}
    assert max_capacitance(pin, {"constraint_loads": list(LOADS)}) == LOADS[1]
    assert max_capacitance({"name": "Q"}, {"constraint_loads": [grid.CONSTRAINT_LOAD]}) \
        == grid.LOADS[-1]


@pytest.mark.parametrize("pin, searched", [
    ({"name": "Q", "max_capacitance": 0.04}, [grid.CONSTRAINT_LOAD, 0.02]),
    ({"name": "Q", "max_capacitance": 0.04}, [grid.CONSTRAINT_LOAD]),
    ({"name": "Q"}, [grid.CONSTRAINT_LOAD, 0.04]),
])
def test_liberty_refuses_figures_of_another_cap(pin, searched):
    with pytest.raises(CharError, match="max_capacitance"):
        max_capacitance(pin, {"constraint_loads": searched})


# ---------------------------------------------------------------- load study
def test_ratios_are_over_the_first_value():
    assert ratios([0.4, 0.44, 0.6]) == pytest.approx([1.0, 1.1, 1.5])
    with pytest.raises(CharError, match="no positive reference"):
        ratios([0.0, 0.1])


def test_largest_within_stops_at_the_first_load_past_the_bound():
    loads = [0.001, 0.01, 0.02, 0.04]
    table = {"width": [1.0, 1.1, 1.3, 1.31], "setup": [1.0, 1.0, 1.0, 1.0]}
    assert largest_within(loads, table, 1.3) == 0.02
    table = {"width": [1.0, 1.0, 1.0, 1.0], "setup": [1.0, 1.31, 1.0, 1.0]}
    assert largest_within(loads, table, 1.3) == 0.001


def test_largest_within_counts_no_load_after_a_miss():
    table = {"width": [1.0, 1.4, 1.2]}
    assert largest_within([0.001, 0.01, 0.02], table, 1.3) == 0.001


@pytest.mark.parametrize("loads, table", [
    ([0.01, 0.001], {"width": [1.0, 1.0]}),
    ([0.001, 0.001], {"width": [1.0, 1.0]}),
    ([0.001, 0.01], {"width": [1.0, None]}),
])
def test_largest_within_refuses_unordered_loads_or_missing_values(loads, table):
    with pytest.raises(CharError):
        largest_within(loads, table, 1.3)


def test_largest_within_reads_windows_against_a_limit_in_either_order():
    loads = [0.005, 0.04, 0.08]
    windows = {"tt": [1.2, 1.5, 1.9], "ss": [1.3, 1.99, 2.01]}
    assert largest_within(loads, windows, 2.0) == 0.04
    swapped = {"ss": windows["ss"], "tt": windows["tt"]}
    assert largest_within(loads, swapped, 2.0) == 0.04


def test_short_figure_is_refused():
    with pytest.raises(CharError, match="no value at every load"):
        largest_within([0.001, 0.01], {"width": [1.0]}, 1.3)


# ---------------------------------------------------------------- window bench
WINDOW_BENCH = ROOT / "cells" / "slice_dfrff_x1" / "slice_dfrff_x1_window.sp"


def test_window_bench_runs_at_the_liberty_max_capacitance():
    line, = HEAVY.findall(WINDOW_BENCH.read_text())
    assert line.endswith("p")
    assert float(line.split()[-1][:-1]) == grid.LOADS[-1]
    assert max_capacitance({"name": "Q"}, {"constraint_loads": [grid.CONSTRAINT_LOAD]}) == \
        grid.LOADS[-1]


def test_window_deck_sets_the_load_and_keeps_the_title_first(cell_root):
    cell = load("slice_dfrff_x1", cell_root)
    deck = window_deck(WINDOW_BENCH.read_text(), cell, corners()["ss"], 0.005)
    lines = deck.splitlines()
    assert lines[0].startswith("* slice_dfrff_x1 write window")
    assert "set heavy = 0.005p" in lines and "set heavy = 0.08p" not in lines
    assert f".include {cell.netlist}" in lines and ".param vdd=3.0" in lines


@pytest.mark.parametrize("text", ["* title\n.control\n.endc\n",
                                  "* title\nset heavy = 1p\nset heavy = 2p\n"])
def test_window_deck_needs_one_heavy_line(cell_root, text):
    with pytest.raises(CharError, match="sets its heavy load"):
        window_deck(text, load("slice_dfrff_x1", cell_root), corners()["tt"], 0.01)


def test_window_value_is_read_once():
    assert window_value("edge = 1\nwindow_ns = 1.1514\nwindow_light_ns = 0.8\n") == 1.1514


@pytest.mark.parametrize("text, message", [
    ("", "printed 0 windows"),
    ("window_ns = 1\nwindow_ns = 2\n", "printed 2 windows"),
    ("window_ns = soon\n", "cannot read window"),
])
def test_missing_or_garbled_window_is_refused(text, message):
    with pytest.raises(CharError, match=message):
        window_value(text)
