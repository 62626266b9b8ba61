# ============================================================================
# test_entry_check.py       Liberty constraint entries tried on extracted cells
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from char import entry_check as check
from char import grid
from char import run as runner
from char.cells import load
from char.libdiff import LibdiffError, read
from char.spice import CharError, corners, header

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "entry_check.lib"
VDD = 3.3


def library(tmp_path, old=None, new=None):
    text = LIBERTY.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return read(path)


def entry(kind, edge, data_slew, clock_slew, value):
    return check.Entry("slice_dfrff_x1", kind, edge, data_slew, clock_slew, value)


# ---------------------------------------------------------------- liberty
def test_every_table_gives_its_entries_by_data_then_clock_slew():
    found = check.entries(read(LIBERTY), ["slice_dfrff_x1"])
    assert len(found) == 4 * 9 + 2 * 3 * 2
    by_key = {(e.kind, e.edge, e.data_slew, e.clock_slew): e.value for e in found}
    # index_1 is D's slew and index_2 the clock's
    assert by_key["setup", "rise", 2.0, 0.1] == 0.64
    assert by_key["setup", "rise", 0.1, 2.0] == 0.28
    assert by_key["hold", "fall", 0.463, 0.463] == -0.055
    assert by_key["high", "rise", 2.0, 2.0] == by_key["high", "fall", 2.0, 2.0] == 0.48
    assert by_key["low", "fall", 0.1, 0.1] == 0.47


def test_cell_without_every_table_fails(tmp_path):
    lib = library(tmp_path, "timing_type : hold_rising;", "timing_type : hold_falling;")
    with pytest.raises(check.EntryError, match="not every constraint table"):
        check.entries(lib, ["slice_dfrff_x1"])


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(check.EntryError, match="no cell slice_tgff_x1"):
        check.entries(read(LIBERTY), ["slice_dfrff_x1", "slice_tgff_x1"])


def test_garbled_table_fails(tmp_path):
    lib = library(tmp_path, '"0.35, 0.29, 0.28", ', "")
    with pytest.raises(check.EntryError, match="6 values"):
        check.entries(lib, ["slice_dfrff_x1"])
    with pytest.raises(LibdiffError, match="not Liberty"):
        library(tmp_path, "library (entry_check) {", "library (entry_check) ")


# ---------------------------------------------------------------- stimulus
def crossings(points, level=0.5):
    """Times (ns) at which a wave of (ns, share) points crosses level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("data_slew, clock_slew", [(0.1, 2.0), (2.0, 0.1)])
def test_d_moves_exactly_the_entry_from_the_clock_edge(kind, sign, edge, data_slew, clock_slew):
    value = 0.2371
    stim = check.stimulus(entry(kind, edge, data_slew, clock_slew, value))
    edge_time = crossings(stim.clock)[-1]
    assert edge_time == pytest.approx(stim.edge + check.ramp(clock_slew) / 2)
    assert crossings(stim.data)[-1] - edge_time == pytest.approx(sign * value, abs=1e-12)
    # the last D ramp goes the entry's way, and the cell must end on the other level for hold
    moved = stim.data[-1][1] - stim.data[-2][1]
    assert moved == (1 if edge == "rise" else -1)
    assert (stim.before, stim.after) == ((0, 1) if (kind == "setup") == (edge == "rise")
                                         else (1, 0))
    assert all(b[0] > a[0] for a, b in zip(stim.data, stim.data[1:]))


@pytest.mark.parametrize("kind", ["high", "low"])
@pytest.mark.parametrize("width", [0.3, 2.9, 4.0])
def test_clock_pulse_is_exactly_the_entry_wide(kind, width):
    stim = check.stimulus(entry(kind, "rise", 2.0, 2.0, width))
    times = crossings(stim.clock)
    assert times[-1] - times[-2] == pytest.approx(width, abs=1e-12)
    assert times[-2] == pytest.approx(stim.edge + check.ramp(2.0) / 2)
    assert (stim.before, stim.after) == (0, 1)
    assert all(b[0] > a[0] for a, b in zip(stim.clock, stim.clock[1:]))


def test_move_that_leaves_its_phase_or_a_pulse_of_no_width_is_refused():
    with pytest.raises(check.EntryError, match="leaves its phase"):
        check.stimulus(entry("hold", "rise", 2.0, 0.1, -check.PHASE))
    with pytest.raises(check.EntryError, match="pulse width of 0"):
        check.stimulus(entry("high", "rise", 0.1, 0.1, 0.0))


# ---------------------------------------------------------------- judging
TIME = np.linspace(0.0, 20.0, 4001)


def q_wave(*points):
    times, volts = zip(*points)
    return np.interp(TIME, times, volts)


def test_bit_that_moves_and_settles_stores():
    q = q_wave((0, 0), (5.5, 0), (6, VDD), (20, VDD))
    assert check.stores(TIME, q, 5.0, 0, 1, VDD)


@pytest.mark.parametrize("share, stored", [(0.49, True), (0.51, False)])
def test_swing_back_counts_only_past_half_the_supply(share, stored):
    q = q_wave((0, VDD), (5.5, VDD), (6, 0), (7, 0), (7.5, share * VDD), (8, 0), (20, 0))
    assert check.stores(TIME, q, 5.0, 1, 0, VDD) is stored


@pytest.mark.parametrize("share, stored", [(0.91, True), (0.89, False)])
def test_bit_must_end_within_a_tenth_of_its_rail(share, stored):
    q = q_wave((0, 0), (5.5, 0), (6, share * VDD), (20, share * VDD))
    assert check.stores(TIME, q, 5.0, 0, 1, VDD) is stored


def test_bit_that_never_moves_or_moves_back_for_good_is_wrong():
    assert not check.stores(TIME, q_wave((0, 0), (20, 0)), 5.0, 0, 1, VDD)
    assert not check.stores(TIME, q_wave((0, 0), (6, 0), (6.5, VDD), (8, VDD), (8.5, 0),
                                         (20, 0)), 5.0, 0, 1, VDD)


def test_bit_not_at_its_old_level_before_the_edge_fails():
    with pytest.raises(check.EntryError, match="before the edge"):
        check.stores(TIME, q_wave((0, VDD), (20, VDD)), 5.0, 0, 1, VDD)
    with pytest.raises(check.EntryError, match="does not span"):
        check.stores(TIME, q_wave((0, 0), (20, 0)), 25.0, 0, 1, VDD)


@pytest.mark.parametrize("passed, counts", [([True, False, True, True], (1, 0)),
                                             ([True, True, False, False], (0, 2))])
def test_figures_count_each_cell_apart(passed, counts):
    cases = [check.Entry(cell, "setup", "rise", 0.1, 0.1, 0.3)
             for cell in ("slice_tgff_x1", "slice_tgff_x1", "slice_dfrff_x1", "slice_dfrff_x1")]
    found = check.figures(["slice_tgff_x1", "slice_dfrff_x1"], cases, passed)
    assert (found["tgff_wrong"], found["dfrff_wrong"]) == counts
    assert found["wrong"] == sum(counts) and found["entries"] == 4 and found["dfrff_entries"] == 2


# ---------------------------------------------------------------- ngspice
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.sp"
    path.write_text(header(corners()["tt"]) + "\n")
    return path


@pytest.mark.parametrize("value, stored", [(-0.0546875, False), (-0.0439453, True)])
def test_dfrff_hold_of_the_old_liberty_is_wrong_and_the_fine_answer_stores(
        tmp_path, typical, value, stored):
    # hold with D falling at 0.463 ns on both pins at tt: the Liberty of 7371630
    # and the search's answer at a 5 ps step limit
    cell = load("slice_dfrff_x1")
    case = entry("hold", "fall", 0.463, 0.463, value)
    wave = check.simulate(cell, case, cell.netlist, typical, VDD, tmp_path)
    assert check.judge(wave, cell.output_nodes, case, VDD) is stored


def failing_runs(monkeypatch, log, count):
    """Make the first count ngspice runs stop with log in their output; return
    the list of the decks they were given."""
    real, tried = runner.run_timed, []

    def stopping(text, folder, name, may_fail=()):
        if len(tried) >= count:
            return real(text, folder, name, may_fail)
        tried.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "deck.out").write_text(log + "\n")
        raise CharError(f"ngspice: {log}")

    monkeypatch.setattr(runner, "run_timed", stopping)
    return tried


TGFF_SETUP = check.Entry("slice_tgff_x1", "setup", "rise", 0.463, 0.463, 1.0)


@pytest.mark.parametrize("failures, limit", [(0, 1.0), (1, grid.FINE_RETRIES[0]),
                                             (2, grid.FINE_RETRIES[1]), (3, None)])
def test_run_that_finds_the_step_too_small_is_repeated_at_a_smaller_step(
        tmp_path, typical, monkeypatch, failures, limit):
    # ngspice stops so where a breakpoint lies a whole number of half steps
    # from an earlier one
    failing_runs(monkeypatch, "doAnalyses: TRAN:  Timestep too small", failures)
    cell = load("slice_tgff_x1")
    if limit is None:
        with pytest.raises(CharError, match="too small at 3 fine step limits"):
            check.simulate(cell, TGFF_SETUP, cell.netlist, typical, VDD, tmp_path)
        return
    wave = check.simulate(cell, TGFF_SETUP, cell.netlist, typical, VDD, tmp_path)
    used = next(line for line in (tmp_path / "deck.sp").read_text().splitlines()
                if line.startswith("tran")).split()[-1]
    assert used == f"{grid.FINE_STEP * limit:.6g}n"
    assert check.judge(wave, cell.output_nodes, TGFF_SETUP, VDD)


def test_run_that_fails_otherwise_is_not_repeated(tmp_path, typical, monkeypatch):
    tried = failing_runs(monkeypatch, "Error: no such vector v(q)", 3)
    cell = load("slice_tgff_x1")
    with pytest.raises(CharError, match="no such vector"):
        check.simulate(cell, TGFF_SETUP, cell.netlist, typical, VDD, tmp_path)
    assert len(tried) == 1
