# ============================================================================
# test_char_measure.py      crossings, picks and searches of the characteriser
# ============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from char import benches, grid
from char.cells import load
from char.measure import (bisect, crossing, greatest, integral, least, narrowed,
                          read_wrdata, refine_log, search_log, transition)
from char.run import (capacitance, leakage_figures, search_parts, search_result, search_shapes,
                      slowest)
from char.spice import CharError, check_log, corners

TIME = np.linspace(0.0, 10e-9, 1001)


def wave(*points):
    """Piecewise-linear wave on TIME through (time in ns, volts) points."""
    times, volts = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-9, volts)


# ---------------------------------------------------------------- crossings
def test_crossing_interpolates_between_samples():
    values = wave((0, 0), (2, 0), (3, 3.3), (10, 3.3))
    assert crossing(TIME, values, 1.65, "rise") == pytest.approx(2.5e-9, rel=1e-9)


def test_waveform_that_never_crosses_fails():
    values = wave((0, 0), (10, 1.0))
    with pytest.raises(CharError, match="never rises"):
        crossing(TIME, values, 1.65, "rise")


def test_waveform_that_crosses_only_the_other_way_fails():
    values = wave((0, 3.3), (5, 0), (10, 0))
    with pytest.raises(CharError, match="never rises"):
        crossing(TIME, values, 1.65, "rise")


def test_two_crossings_pick_the_first_after_the_start():
    values = wave((0, 0), (1, 3.3), (3, 3.3), (4, 0), (6, 0), (7, 3.3), (10, 3.3))
    assert crossing(TIME, values, 1.65, "rise") == pytest.approx(0.5e-9, rel=1e-6)
    assert crossing(TIME, values, 1.65, "rise", after=2e-9) == pytest.approx(6.5e-9, rel=1e-6)
    assert crossing(TIME, values, 1.65, "fall") == pytest.approx(3.5e-9, rel=1e-6)


def test_crossing_refuses_an_unknown_edge():
    with pytest.raises(CharError, match="rise or fall"):
        crossing(TIME, wave((0, 0), (10, 3.3)), 1.65, "up")


def test_transition_is_the_20_to_80_percent_time():
    rising = wave((0, 0), (2, 0), (4, 3.3), (10, 3.3))
    falling = wave((0, 3.3), (2, 3.3), (3, 0), (10, 0))
    assert transition(TIME, rising, 0, 3.3, "rise") == pytest.approx(1.2e-9, rel=1e-6)
    assert transition(TIME, falling, 0, 3.3, "fall") == pytest.approx(0.6e-9, rel=1e-6)


def test_integral_of_a_constant_and_a_window_outside_the_run():
    assert integral(TIME, np.full_like(TIME, 2.0), 1e-9, 4e-9) == pytest.approx(6e-9)
    with pytest.raises(CharError, match="outside the run"):
        integral(TIME, np.ones_like(TIME), 9e-9, 12e-9)


# ---------------------------------------------------------------- picks
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_greatest_and_least_in_both_orders(values):
    assert greatest(values) == 2.0
    assert least(values) == 1.0


@pytest.mark.parametrize("values", [(), (1.0, None), (1.0, float("nan"))])
def test_picks_from_a_missing_figure_fail(values):
    with pytest.raises(CharError, match="missing"):
        greatest(values)
    with pytest.raises(CharError, match="missing"):
        least(values)


def side_tables(first, second):
    shape = (len(grid.SLEWS), len(grid.LOADS))
    tables = {}
    for side, value in (("B0", first), ("B1", second)):
        tables[("A", side, "negative")] = {name: np.full(shape, value) for name in (
            "cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return tables


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_slowest_side_state_in_both_orders(first, second):
    picked = slowest(side_tables(first, second))
    assert np.all(picked["A"]["cell_rise"] == 0.3)


def test_slowest_refuses_a_pin_of_both_senses():
    tables = side_tables(0.1, 0.2)
    tables[("A", "B1", "positive")] = tables.pop(("A", "B1", "negative"))
    with pytest.raises(CharError, match="both senses"):
        slowest(tables)


@pytest.mark.parametrize("rise, fall", [(6e-15, 5e-15), (5e-15, 6e-15)])
def test_capacitance_states_the_larger_edge(rise, fall):
    shape = (len(grid.SLEWS), len(grid.LOADS))
    vdd = 3.3
    got = capacitance(np.full(shape, rise * vdd), np.full(shape, fall * vdd), vdd)
    assert got[0] == pytest.approx(rise * 1e12)
    assert got[1] == pytest.approx(fall * 1e12)
    assert got[2] == pytest.approx(0.006)


# ---------------------------------------------------------------- searches
def threshold(value):
    return lambda gap: gap >= value


def test_bisection_finds_a_threshold_within_its_resolution():
    found = bisect(threshold(0.3), -1.0, 3.0, 12)
    assert 0.3 <= found <= 0.3 + 4.0 / 2 ** 12


def test_threshold_just_past_the_high_end_fails():
    with pytest.raises(CharError, match="fails at its high end"):
        bisect(threshold(3.0001), -1.0, 3.0, 12)


def test_threshold_just_past_the_low_end_fails():
    with pytest.raises(CharError, match="passes at its low end"):
        bisect(threshold(-1.0001), -1.0, 3.0, 12)


def test_empty_bracket_is_no_search():
    with pytest.raises(CharError, match="no search"):
        bisect(threshold(0.0), 1.0, 1.0, 12)


def search_rows(value, low=-1.0, high=3.0, steps=grid.STEPS):
    """The rows an ngspice bisection prints for a pass at or over value."""
    rows = [(high, high >= value), (low, low >= value)]
    for _ in range(steps):
        middle = (low + high) / 2
        rows.append((middle, middle >= value))
        high, low = (middle, low) if middle >= value else (high, middle)
    return rows


def test_search_log_replays_the_bisection():
    assert search_log(search_rows(0.3), grid.STEPS) == bisect(threshold(0.3), -1.0, 3.0, grid.STEPS)


@pytest.mark.parametrize("value, message", [(3.0001, "high end"), (-1.0001, "low end")])
def test_search_log_past_each_end_fails(value, message):
    with pytest.raises(CharError, match=message):
        search_log(search_rows(value), grid.STEPS)


def test_search_log_refuses_a_short_or_wandering_search():
    rows = search_rows(0.3)
    with pytest.raises(CharError, match="steps"):
        search_log(rows[:-1], grid.STEPS)
    rows[5] = (rows[5][0] + 0.1, rows[5][1])
    with pytest.raises(CharError, match="not the middle"):
        search_log(rows, grid.STEPS)


def narrowed_rows(value, narrow, low=-1.0, high=3.0, steps=grid.STEPS):
    """The rows a search that tries narrow first prints for a pass at or over value."""
    a, b, width = narrow
    inside = search_rows(value, a, b, width)[2:]
    rows = [(high, high >= value)] + inside
    if 0 < sum(passed for _, passed in inside) < width:
        return rows
    return rows + search_rows(value, low, high, steps)[1:]


GRID = 4.0 / 2 ** grid.STEPS


def test_narrowed_bracket_lies_on_the_grid_around_its_prior():
    a, b, width = narrowed(0.3, -1.0, 3.0, grid.STEPS, 6)
    assert width == 6 and b - a == pytest.approx(64 * GRID)
    assert (a + 1.0) / GRID == pytest.approx(round((a + 1.0) / GRID), abs=1e-9)
    assert a <= 0.3 <= b and abs((a + b) / 2 - 0.3) <= GRID


@pytest.mark.parametrize("prior, end", [(-0.99, "low"), (2.99, "high")])
def test_narrowed_bracket_stays_inside_the_whole_one(prior, end):
    a, b, _ = narrowed(prior, -1.0, 3.0, grid.STEPS, 6)
    assert (a == -1.0) if end == "low" else (b == pytest.approx(3.0))
    assert -1.0 <= a < b <= 3.0 + 1e-12


def test_narrowing_wider_than_the_search_is_refused():
    with pytest.raises(CharError, match="no narrowing"):
        narrowed(0.3, -1.0, 3.0, grid.STEPS, grid.STEPS)


@pytest.mark.parametrize("value", [0.3, 0.3 + 20 * GRID, 0.3 - 40 * GRID, 0.3 + 40 * GRID, 2.5,
                                   -0.9])
def test_narrowed_search_ends_where_the_whole_one_does(value):
    # a prior of 0.3 holds the first three answers and misses the others on both sides
    narrow = narrowed(0.3, -1.0, 3.0, grid.STEPS, 6)
    whole = bisect(threshold(value), -1.0, 3.0, grid.STEPS)
    assert search_log(narrowed_rows(value, narrow), grid.STEPS, narrow) == pytest.approx(whole)


@pytest.mark.parametrize("value, rows", [(0.3, 7), (0.3 - 40 * GRID, 20), (0.3 + 40 * GRID, 20)])
def test_narrowed_search_runs_the_whole_one_only_when_its_steps_all_agree(value, rows):
    narrow = narrowed(0.3, -1.0, 3.0, grid.STEPS, 6)
    assert len(narrowed_rows(value, narrow)) == rows


def test_narrowed_search_of_the_wrong_shape_fails():
    narrow = narrowed(0.3, -1.0, 3.0, grid.STEPS, 6)
    rows = narrowed_rows(0.3, narrow)
    with pytest.raises(CharError, match="not 7"):
        search_log(rows + [rows[-1]], grid.STEPS, narrow)
    moved = [rows[0], (rows[1][0] + 0.01, rows[1][1])] + rows[2:]
    with pytest.raises(CharError, match="not the middle"):
        search_log(moved, grid.STEPS, narrow)
    failed = [(rows[0][0], False)] + rows[1:]
    with pytest.raises(CharError, match="high end"):
        search_log(failed, grid.STEPS, narrow)
    with pytest.raises(CharError, match="at least 7"):
        search_log(rows[:-1], grid.STEPS, narrow)
    agreeing = narrowed_rows(0.3 + 40 * GRID, narrow)
    with pytest.raises(CharError, match="not 14"):
        search_log(agreeing[:-1], grid.STEPS, narrow)


def checked_rows(value, check, narrow):
    """The rows a search first tried at check prints for a pass at or over value."""
    rows = narrowed_rows(value, narrow)
    return [rows[0], (check, check >= value)] + ([] if check >= value else rows[1:])


@pytest.mark.parametrize("value", [0.3, 0.3 + 2 * GRID])
def test_checked_search_passing_at_its_check_answers_the_check(value):
    narrow = narrowed(0.3, -1.0, 3.0, grid.STEPS, 6)
    check = 0.3 + 2 * GRID
    assert search_log(checked_rows(value, check, narrow), grid.STEPS, narrow, check) == check


@pytest.mark.parametrize("value", [0.3 + 3 * GRID, 0.3 + 40 * GRID])
def test_checked_search_failing_at_its_check_searches_on(value):
    narrow = narrowed(0.3, -1.0, 3.0, grid.STEPS, 6)
    check = 0.3 + 2 * GRID
    whole = bisect(threshold(value), -1.0, 3.0, grid.STEPS)
    rows = checked_rows(value, check, narrow)
    assert search_log(rows, grid.STEPS, narrow, check) == pytest.approx(whole)
    assert search_parts(len(rows), narrow, check) == ("bracket" if len(rows) == 8 else "whole")


def test_checked_search_of_the_wrong_shape_fails():
    narrow = narrowed(0.3, -1.0, 3.0, grid.STEPS, 6)
    check = 0.3 + 2 * GRID
    rows = checked_rows(0.3, check, narrow)
    assert search_parts(len(rows), narrow, check) == "checked"
    with pytest.raises(CharError, match="not 2"):
        search_log(rows + [rows[-1]], grid.STEPS, narrow, check)
    with pytest.raises(CharError, match="not at 0.3"):
        search_log([rows[0], (check + GRID, True)], grid.STEPS, narrow, check)
    with pytest.raises(CharError, match="high end"):
        search_log([(rows[0][0], False), rows[1]], grid.STEPS, narrow, check)
    with pytest.raises(CharError, match="at least 2"):
        search_log(rows[:1], grid.STEPS, narrow, check)


def test_search_shapes_count_each_part():
    narrow = narrowed(0.3, -1.0, 3.0, grid.STEPS, 6)
    check = 0.3 + 2 * GRID
    printed = {"checked": checked_rows(0.3, check, narrow),
               "bracket": checked_rows(0.3 + 3 * GRID, check, narrow),
               "whole": checked_rows(0.3 + 40 * GRID, check, narrow)}
    jobs = [SimpleNamespace(key=name, narrow=narrow, check=check) for name in printed]
    outputs = {name: "".join(f"search {value} {int(passed)} 1e-9\n" for value, passed in rows)
               for name, rows in printed.items()}
    assert search_shapes(jobs, outputs) == {"checked": 1, "bracket": 1, "whole": 1}


def test_garbled_search_output_fails_and_never_reads_as_zero():
    with pytest.raises(CharError, match="cannot read search row"):
        search_result("search 1e-9 yes 2e-10\n", "setup")
    with pytest.raises(CharError, match="printed 0 steps"):
        search_result("ngspice ended early\n", "setup")
    whole = "".join(f"search {value * 1e-9:.6g} {int(passed)} 1e-9\n"
                    for value, passed in search_rows(0.3))
    with pytest.raises(CharError, match="cannot read refine row"):
        search_result(whole + "refine 3e-9 1 1e-9\nrefine 0.3e-9 pass 1e-9\n", "setup")
    with pytest.raises(CharError, match="no row for its high end"):
        search_result(whole, "setup")


# ---------------------------------------------------------------- refine at the fine step
def refine_rows(found, fine, inward=True, high=3.0, unit=GRID, moves=grid.REFINE_MOVES):
    """The rows refine_block() prints where the fine trial passes at or over fine."""
    rows = [(high, high >= fine), (found, found >= fine)]
    top = bottom = found
    span, moved, settled = unit, 0, False
    if found >= fine:
        settled = not inward
        while not settled and moved < moves:
            gap = top - span
            rows.append((gap, gap >= fine))
            if gap >= fine:
                top, span = gap, 2 * span
            else:
                bottom, settled = gap, True
            moved += 1
    else:
        while not settled and moved < moves:
            gap = bottom + span
            rows.append((gap, gap >= fine))
            if gap >= fine:
                top, settled = gap, True
            else:
                bottom, span = gap, 2 * span
            moved += 1
    while top - bottom > 1.5 * unit:
        middle = (top + bottom) / 2
        rows.append((middle, middle >= fine))
        top, bottom = (middle, bottom) if middle >= fine else (top, middle)
    return rows


FOUND = bisect(threshold(0.3), -1.0, 3.0, grid.STEPS)


@pytest.mark.parametrize("moved", [0, 1, -1, 10, -10, 37, -100])
def test_refine_log_ends_one_grid_step_over_a_fine_failure(moved):
    fine = FOUND + (moved - 0.5) * GRID
    assert refine_log(refine_rows(FOUND, fine), FOUND, 3.0, GRID) == \
        pytest.approx(FOUND + moved * GRID)


def test_refine_log_of_a_passed_check_moves_only_out():
    assert refine_log(refine_rows(FOUND, FOUND - 9.5 * GRID, False), FOUND, 3.0, GRID,
                      False) == FOUND
    assert refine_log(refine_rows(FOUND, FOUND + 4.5 * GRID, False), FOUND, 3.0, GRID,
                      False) == pytest.approx(FOUND + 5 * GRID)


@pytest.mark.parametrize("moves, settles", [(11, False), (12, True)])
def test_refine_log_gives_up_past_its_moves(moves, settles):
    # a fine answer 2047.5 units out needs exactly 12 moves: 1, 3, ... 4095
    fine = FOUND + 2047.5 * GRID
    rows = refine_rows(FOUND, fine, high=6.0, moves=moves)
    if settles:
        assert refine_log(rows, FOUND, 6.0, GRID, moves=moves) == pytest.approx(FOUND + 2048 * GRID)
    else:
        with pytest.raises(CharError, match=f"moved {moves} times"):
            refine_log(rows, FOUND, 6.0, GRID, moves=moves)


def test_refine_log_of_the_wrong_shape_fails():
    rows = refine_rows(FOUND, FOUND + 9.5 * GRID)
    with pytest.raises(CharError, match="high end"):
        refine_log([(3.0, False)] + rows[1:], FOUND, 3.0, GRID)
    with pytest.raises(CharError, match="past its answer"):
        refine_log(rows + [rows[-1]], FOUND, 3.0, GRID)
    with pytest.raises(CharError, match="no row for a halving"):
        refine_log(rows[:-1], FOUND, 3.0, GRID)
    with pytest.raises(CharError, match="not at"):
        refine_log(rows[:1] + [(FOUND + GRID, False)] + rows[2:], FOUND, 3.0, GRID)
    with pytest.raises(CharError, match="a move out"):
        refine_log(rows[:2] + [(FOUND + 2 * GRID, False)] + rows[3:], FOUND, 3.0, GRID)
    with pytest.raises(CharError, match="grid of 0"):
        refine_log(rows, FOUND, 3.0, 0.0)


# ---------------------------------------------------------------- ngspice output
@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut a y vdd vss slice_inv_x1",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error: no such vector v(q)",
])
def test_ngspice_errors_fail(line):
    with pytest.raises(CharError, match="ngspice"):
        check_log(f"Circuit: deck\n{line}\n")


def test_failed_measure_fails_unless_expected():
    text = "meas tran crossed when v(q)=1.65 rise=1 failed!\n"
    with pytest.raises(CharError, match="crossed failed"):
        check_log(text)
    check_log(text, may_fail=("crossed",))


def test_garbled_wrdata_fails(tmp_path):
    names = ["time", "a", "y"]
    path = tmp_path / "point0"
    path.write_text("time a y\n0 0 3.3\n1e-9 0.5 3.3\n2e-9 x 0\n")
    with pytest.raises(CharError, match="not a number"):
        read_wrdata(path, names)
    path.write_text("time a\n0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(CharError, match="header"):
        read_wrdata(path, names)
    with pytest.raises(CharError, match="cannot be read"):
        read_wrdata(tmp_path / "absent", names)


def test_leakage_rows_missing_or_garbled_fail():
    states = [{"A": 0}, {"A": 1}]
    with pytest.raises(CharError, match="no leakage printed"):
        leakage_figures("leak 0 -1e-12 3.3\n", states, 3.3)
    with pytest.raises(CharError, match="cannot read leakage row"):
        leakage_figures("leak 0 -1e-12\nleak 1 -2e-12 0\n", states, 3.3)


def test_leakage_of_a_lost_state_fails():
    states = [{"CLK": 0, "D": 0, "Q": 1}]
    with pytest.raises(CharError, match="lost its stored Q"):
        leakage_figures("leak 0 -1e-12 0.2\n", states, 3.3)


def test_leakage_is_supply_current_times_vdd():
    states = [{"A": 0}]
    figures = leakage_figures("leak 0 -2e-12 3.3\n", states, 3.3)
    assert figures[0][1] == pytest.approx(6.6)


# ---------------------------------------------------------------- inputs
def test_missing_netlist_fails(tmp_path):
    folder = tmp_path / "cells" / "slice_inv_x1"
    folder.mkdir(parents=True)
    (folder / "slice_inv_x1.toml").write_text('name = "slice_inv_x1"\n')
    with pytest.raises(CharError, match="run signoff extract first"):
        load("slice_inv_x1", root=tmp_path)


def test_netlist_of_other_ports_fails(tmp_path):
    folder = tmp_path / "cells" / "slice_inv_x1"
    folder.mkdir(parents=True)
    (folder / "slice_inv_x1.toml").write_text(
        'name = "slice_inv_x1"\n[[pin]]\nname = "A"\ndirection = "input"\n'
        '[[pin]]\nname = "Y"\ndirection = "output"\n')
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "slice_inv_x1.spice").write_text(
        ".subckt slice_inv_x1 A Z VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="not the description"):
        load("slice_inv_x1", root=tmp_path)


def test_missing_or_garbled_corners_fail(tmp_path):
    with pytest.raises(CharError, match="absent"):
        corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(CharError, match="lacks"):
        corners(garbled)


def test_ramp_spans_the_slew_over_60_percent():
    assert benches.ramp(0.463) == pytest.approx(0.463 / 0.6)
