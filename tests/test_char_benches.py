# ============================================================================
# test_char_benches.py      schedules and trial criterion of the decks
# ============================================================================

import itertools
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from char import benches, grid
from char.cells import load
from char.measure import bisect, narrowed, read_state
from char.run import register_tables, search_result
from char.spice import CharError, corners, results, run

TT = corners()["tt"]


# ---------------------------------------------------------------- table runs
def test_full_table_run_has_twelve_windows_of_half():
    assert benches.register_windows(3.77, 0.77, True) == [3.77] * 12


def test_full_table_run_moves_d_with_the_clock_high():
    windows = benches.register_windows(3.77, 0.77, True)
    data, clock, start = benches.register_sequence(windows, 0.77, 0.77)
    # D rises in window 9 and falls in 10 between the clock's rise in 8 and fall in 11
    assert [event[:2] for event in data[2:]] == [(start[9], 1), (start[10], 0)]
    assert [event[:2] for event in clock[-3:]] == [(start[7], 0), (start[8], 1), (start[11], 0)]


def test_short_table_run_keeps_half_only_where_q_moves():
    windows = benches.register_windows(3.77, 0.77, False)
    assert windows == [3.77, 1.77, 1.77, 3.77, 1.77, 1.77, 3.77]
    data, clock, start = benches.register_sequence(windows, 0.77, 0.77)
    # Q's rising and falling edges are launched at the starts of windows 3 and 6
    assert [event[0] for event in clock if event[1] == 1] == [start[0], start[3], start[6]]
    assert [event[0] for event in data] == [start[2], start[5]]


def test_table_run_of_another_length_is_refused():
    with pytest.raises(CharError, match="7 or 12"):
        benches.register_sequence([1.0] * 8, 0.1, 0.1)


def test_table_with_a_load_never_run_fails():
    cell = SimpleNamespace(name="dummy", data="D", clock="CLK", outputs=["Q"], output_nodes=["q"])
    with pytest.raises(CharError, match="incomplete"):
        register_tables(cell, TT, {})


# ---------------------------------------------------------------- search schedules
STATE = {"xdut.m1": 3.3, "xdut.s1": 0.0, "q": 0.0, "d": 3.3, "clk": 0.0}


def pwl_points(wave, gap):
    """(times s, volts) of a deck's pwl(...) text at one gap."""
    inside = wave[wave.index("pwl(") + 4:wave.rindex(")")]
    words = re.findall(r"\{[^}]*\}|\S+", inside)
    times = []
    for word in words[0::2]:
        if word.startswith("{"):
            times.append(eval(word[1:-1].replace("gap", repr(gap))))
        else:
            times.append(float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1))
    return np.array(times), np.array([float(word) for word in words[1::2]])


def sources(deck):
    return {line.split()[0]: line for line in deck.splitlines() if line.startswith("v")}


def control_value(deck, name, gap):
    line = next(line for line in deck.splitlines() if line.startswith(f"let {name} = "))
    expression = line.split(" = ", 1)[1].replace("($gap)", repr(gap))
    return eval(expression, {"max": max})


def searches():
    cell = load("slice_tgff_x1")
    for kind, edge in itertools.product(("setup", "hold"), ("rise", "fall")):
        bracket = grid.SETUP_BRACKET if kind == "setup" else grid.HOLD_BRACKET
        for data_slew, clock_slew in itertools.product(grid.CONSTRAINT_SLEWS, repeat=2):
            search = benches.constraint(cell, TT, kind, edge, data_slew, clock_slew,
                                        grid.SETTLE["tt"], grid.CONSTRAINT_LOAD)
            yield (kind, edge, data_slew, clock_slew), search, bracket


def test_trials_see_the_history_stimulus_shifted_by_the_split():
    for label, search, (low, high) in searches():
        history, trials = sources(search.history), sources(search.trials(STATE))
        split = search.split * 1e-9
        for gap, name in itertools.product((low * 1e-9, 0.0, high * 1e-9), ("vd", "vclk")):
            if name == "vd" or gap == 0.0:
                whole, seen = pwl_points(history[name], gap), pwl_points(trials[name], gap)
                after = np.linspace(split, whole[0][-1] + 1e-9, 400)
                assert np.allclose(np.interp(after, *whole),
                                   np.interp(after - split, *seen), atol=1e-3), (label, gap, name)
                assert np.all(np.diff(seen[0]) > 0), (label, gap, name)


def late_searches():
    cell = load("slice_tgff_x1")
    for kind, edge in itertools.product(("setup", "hold"), ("rise", "fall")):
        bracket = grid.SETUP_BRACKET if kind == "setup" else grid.HOLD_BRACKET
        for data_slew, clock_slew in ((0.1, 2.0), (2.0, 0.1)):
            search = benches.constraint(cell, TT, kind, edge, data_slew, clock_slew,
                                        grid.SETTLE["tt"], grid.CONSTRAINT_LOAD, late=True)
            yield (kind, edge, data_slew, clock_slew), search, bracket


def last_move(points):
    """Start (s) of the last ramp of a wave's (times, volts)."""
    times, volts = points
    return times[np.flatnonzero(np.diff(volts))[-1]]


def test_late_trials_see_the_history_stimulus_from_their_own_start():
    for label, search, (low, high) in late_searches():
        history, deck = sources(search.history), search.trials(STATE)
        trials = sources(deck)
        for gap in (low * 1e-9, 0.3e-9, high * 1e-9):
            whole = {name: pwl_points(history[name], gap) for name in ("vd", "vclk")}
            seen = {name: pwl_points(trials[name], gap) for name in ("vd", "vclk")}
            # each trial starts a lead before the earlier of its data and clock edges
            origin = min(last_move(whole["vd"]), last_move(whole["vclk"])) \
                - grid.HISTORY_LEAD * 1e-9
            assert origin >= search.split * 1e-9 - 1e-14, (label, gap)
            for name in ("vd", "vclk"):
                after = np.linspace(origin, whole[name][0][-1] + 1e-9, 400)
                assert np.allclose(np.interp(after, *whole[name]),
                                   np.interp(after - origin, *seen[name]), atol=1e-3), (label, gap)
                assert np.all(np.diff(seen[name][0]) > 0), (label, gap, name)
            assert control_value(deck, "start", gap) == pytest.approx(
                last_move(whole["vclk"]) - origin, abs=1e-15), (label, gap)


def clock_wave(deck, gap, times):
    """Volts of a trial deck's clock, a pwl or B source, at times (s) for one gap."""
    line = sources(deck).get("vclk") or next(line for line in deck.splitlines()
                                             if line.startswith("bclk"))
    if line.startswith("vclk"):
        return np.interp(times, *pwl_points(line, gap))
    expression = line.split(" = ", 1)[1].replace("{gap}", repr(gap))
    return eval(expression, {"max": np.maximum, "min": np.minimum, "time": times})


def last_rise(volts, times):
    """Start (s) of the last ramp that leaves the low rail upward."""
    leaves = np.flatnonzero((volts[:-1] <= 1e-9) & (volts[1:] > 1e-9))
    return times[leaves[-1]]


def test_every_trial_times_its_delay_from_the_start_of_the_clock_ramp():
    # the criterion that each Liberty header states
    assert "timed from the start of the ramp of the clock edge that moves it" in grid.CRITERION
    cell = load("slice_dfrff_x1")
    decks = [(label, search.trials(STATE), (low * 1e-9, 0.0, high * 1e-9))
             for label, search, (low, high) in searches()]
    decks += [((level, edge), benches.pulse_width(cell, TT, level, edge, 0.463, grid.SETTLE["tt"],
                                                 grid.CONSTRAINT_LOAD).trials(STATE),
               (1e-9, 2e-9)) for level, edge in itertools.product((0, 1), ("rise", "fall"))]
    times = np.arange(0.0, 12e-9, 1e-13)
    for label, deck, gaps in decks:
        for gap in gaps:
            start = last_rise(clock_wave(deck, gap, times), times)
            assert control_value(deck, "start", gap) == pytest.approx(start, abs=1.5e-13), \
                (label, gap)


def test_point_before_a_late_trial_start_is_refused():
    with pytest.raises(CharError, match="before a trial's own start"):
        benches.shifted([(0.0, 0), (1.0, 0), (2.0, 1)], 0.5, 3.3, ("1.5e-9 - gap", 1.5))


def test_history_ends_before_every_moving_edge():
    for label, search, (low, high) in searches():
        history = sources(search.history)
        split = search.split * 1e-9
        for name, gap in itertools.product(("vd", "vclk"), (low * 1e-9, high * 1e-9)):
            times, volts = pwl_points(history[name], gap)
            for (start, stop), (before, after) in zip(zip(times, times[1:]), zip(volts, volts[1:])):
                assert before == after or not start < split < stop, (label, name, gap)
            # the edges that differ between trials all come after the split
            moved, _ = pwl_points(history[name], gap + 1e-12)
            assert all(a == b or b >= split for a, b in zip(times, moved)), (label, name, gap)


def test_trials_end_after_their_last_edge_and_grow_with_the_gap():
    for label, search, (low, high) in searches():
        deck = search.trials(STATE)
        for gap in (low * 1e-9, high * 1e-9):
            last = max(pwl_points(sources(deck)[name], gap)[0][-1] for name in ("vd", "vclk"))
            # the whole settling time: after a short pulse or a late D the DFRFF's
            # master can lose its new value inside the write window, about 2 ns
            # after Q has moved at tt
            assert control_value(deck, "endtime", gap) >= last + grid.SETTLE["tt"] * 1e-9, label
        if label[0] == "hold":
            grown = control_value(deck, "endtime", 3e-9) - control_value(deck, "endtime", 0.0)
            assert grown == pytest.approx(3e-9)


@pytest.mark.parametrize("level", [0, 1])
def test_pulse_trials_watch_q_for_the_whole_settling_time(level):
    cell = load("slice_dfrff_x1")
    full = benches.ramp(0.1) * 1e-9
    search = benches.pulse_width(cell, TT, level, "rise", 0.1, grid.SETTLE["tt"],
                                 grid.CONSTRAINT_LOAD)
    deck = search.trials(STATE)
    for gap in (0.5e-9, 2e-9):
        # the pulse's second edge ends one ramp after its start plus the gap; a
        # low pulse's trial starts at that edge, a high pulse's at the first
        start = control_value(deck, "start", gap)
        last = start + (0.0 if level == 0 else gap) + full
        assert control_value(deck, "endtime", gap) - last >= grid.SETTLE["tt"] * 1e-9 - 1e-15


def test_trials_start_from_every_undriven_node():
    _, search, _ = next(searches())
    line = next(line for line in search.trials(STATE).splitlines() if line.startswith(".ic"))
    assert line == ".ic v(q)=0 v(xdut.m1)=3.3 v(xdut.s1)=0"
    with pytest.raises(CharError, match="no node"):
        search.trials({"d": 3.3, "CLK": 0.0})


def test_pulse_search_clock_is_seen_from_the_split():
    cell = load("slice_tgff_x1")
    search = benches.pulse_width(cell, TT, 1, "rise", 0.463, grid.SETTLE["tt"],
                                 grid.CONSTRAINT_LOAD)
    history = next(line for line in search.history.splitlines() if line.startswith("bclk"))
    trials = next(line for line in search.trials(STATE).splitlines() if line.startswith("bclk"))
    assert "(time + 0)" in history
    assert f"(time + {search.split * 1e-9:.9g})" in trials
    assert history.replace("(time + 0)", "") == trials.replace(
        f"(time + {search.split * 1e-9:.9g})", "")


def levels_of(history, split):
    """(clock, data, data at the clock's last rise) of a history deck at split (ns),
    sampled from its D and CLK sources."""
    times = np.linspace(0.0, split * 1e-9, 4001)
    waves = {}
    for line in history.splitlines():
        if line.startswith("vd "):
            waves["d"] = np.interp(times, *pwl_points(line, 0.0))
        elif line.startswith("vclk "):
            waves["clk"] = np.interp(times, *pwl_points(line, 0.0))
        elif line.startswith("bclk "):
            expression = line.split(" = ", 1)[1].replace("{gap}", "0")
            waves["clk"] = np.array([eval(expression.replace("time", repr(float(t))),
                                          {"max": max, "min": min}) for t in times])
    clock, data = (waves[name] / TT.vdd for name in ("clk", "d"))
    rises = np.flatnonzero((clock[:-1] < 0.5) & (clock[1:] >= 0.5))
    return round(clock[-1]), round(data[-1]), round(data[rises[-1]])


def test_every_search_states_the_levels_its_own_history_leaves():
    cell = load("slice_dfrff_x1")
    decks = [search for _, search, _ in searches()]
    decks += [benches.pulse_width(cell, TT, level, edge, slew, grid.SETTLE["tt"],
                                  grid.CONSTRAINT_LOAD)
              for level, edge, slew in itertools.product((0, 1), ("rise", "fall"), (0.1, 2.0))]
    for search in decks:
        assert levels_of(search.history, search.split) == search.levels, search.history[:60]


@pytest.mark.parametrize("levels", list(itertools.product((0, 1), repeat=3)))
def test_state_history_ends_at_its_levels(levels):
    deck = benches.state_history(load("slice_dfrff_x1"), TT, levels, grid.SETTLE["tt"])
    stop = float(next(line.split()[2] for line in deck.splitlines()
                      if line.startswith("tran")).rstrip("n"))
    assert levels_of(deck, stop) == levels


def test_state_history_of_a_level_past_one_is_refused():
    with pytest.raises(CharError, match="levels of 0 or 1"):
        benches.state_history(load("slice_dfrff_x1"), TT, (0, 2, 1), grid.SETTLE["tt"])


def test_state_must_hold_clock_data_and_every_bit():
    cell = SimpleNamespace(clock="CLK", data="D", output_nodes=["q_0", "q_1"])
    state = {"clk": 0.0, "d": 3.3, "q_0": 0.0, "q_1": 0.2, "xdut.m1": 1.0}
    benches.state_matches(state, cell, (0, 1, 0), TT.vdd)
    for node, volts in (("q_1", 0.4), ("clk", 3.3), ("d", 0.3)):
        with pytest.raises(CharError, match=node):
            benches.state_matches({**state, node: volts}, cell, (0, 1, 0), TT.vdd)
    with pytest.raises(CharError, match="no voltage on q_1"):
        benches.state_matches({key: value for key, value in state.items() if key != "q_1"},
                              cell, (0, 1, 0), TT.vdd)


def test_wave_that_moves_across_the_split_fails():
    with pytest.raises(CharError, match="across the split"):
        benches.shifted([(0.0, 0), (1.0, 0), (2.0, 1)], 1.5, 3.3)


# ---------------------------------------------------------------- trial criterion
def trial_deck(dip, reference=0):
    """Q rises through half the supply at 2 ns, then dips back by dip volts; the
    trial's reference delay is reference (s), none at 0."""
    half = TT.vdd / 2
    lines = ["* trial criterion", "vq q 0 pwl(0 0 1n 0 3n 3.3 4n 3.3 4.2n "
             f"{half - dip:.6g} 4.4n 3.3)", "rq q 0 1k", ".param gap=0", ".control",
             f"set reference = {reference:.9g}", "set gap = 0"]
    lines += benches.trial(TT, "Q", "rise", "0", "6e-9", 0.01)
    lines += ['echo "search $gap $pass $delay"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("share, passed", [(0.5, True), (2.0, False)])
def test_swing_back_counts_only_past_its_margin(tmp_path, share, passed):
    text = run(trial_deck(share * grid.BACK_MARGIN * TT.vdd), tmp_path, "deck",
               ("crossed", "qback"))
    rows = results(text, "search")
    assert len(rows) == 1 and (float(rows[0][1]) == 1) is passed


@pytest.mark.parametrize("share, passed", [(1 + grid.PUSH_OUT - 0.005, True),
                                           (1 + grid.PUSH_OUT + 0.005, False)])
def test_delay_passes_only_within_its_push_out(tmp_path, share, passed):
    # a delay of 2 ns against a reference of 2 ns / share, with no swing back
    text = run(trial_deck(0.0, 2e-9 / share), tmp_path, "deck", ("crossed", "qback"))
    rows = results(text, "search")
    assert len(rows) == 1 and (float(rows[0][1]) == 1) is passed
    assert float(rows[0][2]) == pytest.approx(2e-9, rel=1e-3)


# ---------------------------------------------------------------- history state
CASES = Path(__file__).resolve().parent / "cases"


def test_state_is_the_last_point_of_the_circuit_nodes():
    state = read_state(CASES / "history_state.raw")
    assert state == {"clk": 0.0, "q": 1.25e-3, "xdut.m1": 3.299}


def test_short_or_garbled_raw_fails(tmp_path):
    text = (CASES / "history_state.raw").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text[: text.rindex("3.299")])
    with pytest.raises(CharError, match="numbers for 2 points"):
        read_state(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("1.250000000000000e-03", "1.25e-03V"))
    with pytest.raises(CharError, match="not an ASCII raw"):
        read_state(garbled)
    with pytest.raises(CharError, match="cannot be read"):
        read_state(tmp_path / "none.raw")


def test_raw_without_node_voltages_fails(tmp_path):
    text = (CASES / "history_state.raw").read_text()
    for name in ("v(clk)", "v(q)", "v(xdut.m1)"):
        text = text.replace(f"\t{name}\tvoltage", f"\ti({name[2:-1]})\tcurrent")
    path = tmp_path / "currents.raw"
    path.write_text(text)
    with pytest.raises(CharError, match="no node voltage"):
        read_state(path)


# ---------------------------------------------------------------- bisection block
def threshold_test(value):
    return ["let g = $gap", "set pass = 0", f"if g >= {value}e-9", "set pass = 1", "end",
            'set delay = "1e-9"']


def block_deck(value, narrow, check=None, fine=None):
    """A bisection whose trial passes at or over value (ns), and whose fine trial
    passes at or over fine (value where not given), run by ngspice alone."""
    lines = ["* bisection block", "r1 a 0 1k", "v1 a 0 1", ".control", "op"]
    lines += benches.search_block(threshold_test(value),
                                  threshold_test(value if fine is None else fine), grid.STEPS,
                                  *grid.SETUP_BRACKET, narrow, check=check)
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.mark.parametrize("value, count", [(0.3, 2), (0.33, 8), (1.7, 21)])
def test_checked_block_in_ngspice_stops_only_where_its_check_passes(tmp_path, value, count):
    narrow = narrowed(0.3, *grid.SETUP_BRACKET, grid.STEPS, 6)
    check = 0.3125
    text = run(block_deck(value, narrow, check), tmp_path, "deck")
    assert len(results(text, "search")) == count
    answer = check if value <= check else bisect(lambda gap: gap >= value,
                                                 *grid.SETUP_BRACKET, grid.STEPS)
    assert search_result(text, "setup", narrow, check) == pytest.approx(answer, abs=1e-5)


@pytest.mark.parametrize("value", [0.3, 0.32, 0.1, 1.7])
def test_narrowed_block_in_ngspice_ends_where_the_whole_search_does(tmp_path, value):
    narrow = narrowed(0.3, *grid.SETUP_BRACKET, grid.STEPS, 6)
    text = run(block_deck(value, narrow), tmp_path, "deck")
    rows = results(text, "search")
    inside = narrow[0] < value <= narrow[1]
    assert len(rows) == (7 if inside else 20)
    whole = bisect(lambda gap: gap >= value, *grid.SETUP_BRACKET, grid.STEPS)
    # ngspice prints six digits, a hundredth of a picosecond here
    assert search_result(text, "setup", narrow) == pytest.approx(whole, abs=1e-5)


GRID_NS = (grid.SETUP_BRACKET[1] - grid.SETUP_BRACKET[0]) / 2 ** grid.STEPS


@pytest.mark.parametrize("moved, rows", [(0, 3), (10, 9), (-5, 7), (1, 3), (-1, 5), (300, 19)])
def test_refine_in_ngspice_takes_the_fine_answer_on_the_grid(tmp_path, moved, rows):
    # the coarse trial passes from 0.3, the fine one moved grid steps away
    coarse = bisect(lambda gap: gap >= 0.3, *grid.SETUP_BRACKET, grid.STEPS)
    fine = coarse + (moved - 0.5) * GRID_NS
    text = run(block_deck(0.3, None, fine=fine), tmp_path, "deck")
    assert len(results(text, "refine")) == rows
    answer = bisect(lambda gap: gap >= fine, *grid.SETUP_BRACKET, grid.STEPS)
    assert answer == pytest.approx(coarse + moved * GRID_NS)
    assert search_result(text, "setup") == pytest.approx(answer, abs=1e-5)


@pytest.mark.parametrize("fine, answer, rows", [(0.29, 0.3125, 2), (0.32, 0.3203125, 9)])
def test_refine_of_a_passed_check_only_moves_out(tmp_path, fine, answer, rows):
    narrow = narrowed(0.3, *grid.SETUP_BRACKET, grid.STEPS, 6)
    text = run(block_deck(0.3, narrow, 0.3125, fine), tmp_path, "deck")
    assert len(results(text, "search")) == 2 and len(results(text, "refine")) == rows
    assert search_result(text, "setup", narrow, 0.3125) == pytest.approx(answer, abs=1e-5)


def test_refine_that_never_settles_fails(tmp_path):
    # the fine trial fails all the way past the bracket's own high end
    text = run(block_deck(0.3, None, fine=5.0), tmp_path, "deck")
    with pytest.raises(CharError, match="high end"):
        search_result(text, "setup")


def test_every_search_takes_its_answer_at_the_fine_step():
    cell = load("slice_dfrff_x1")
    decks = [search.trials(STATE) for _, search, _ in searches()]
    decks += [benches.pulse_width(cell, TT, level, "rise", slew, grid.SETTLE["tt"],
                                  grid.CONSTRAINT_LOAD).trials(STATE)
              for level, slew in itertools.product((0, 1), grid.CONSTRAINT_SLEWS)]
    for deck in decks:
        lines = deck.splitlines()
        refine = lines.index('set gap = $found') if 'set gap = $found' in lines else None
        assert refine is not None
        limits = [float(line.split()[-1].rstrip("n")) for line in lines if line.startswith("tran ")]
        fine = [float(line.split()[-1].rstrip("n")) for line in lines[refine:]
                if line.startswith("tran ")]
        assert fine and set(fine) == {grid.FINE_STEP}
        assert min(limits) == grid.FINE_STEP and max(limits) > grid.FINE_STEP


def test_a_retry_moves_only_the_runs_at_the_fine_step():
    deck = "* d\n.control\ntran 1p 5n 0 0.05n\ntran 1p 5n 0 0.005n\ntran 1p 9n 8n 0.005n\n.endc\n"
    moved = benches.at_share(deck, 0.96).splitlines()
    assert moved[2] == "tran 1p 5n 0 0.05n"
    assert moved[3:5] == ["tran 1p 5n 0 0.0048n", "tran 1p 9n 8n 0.0048n"]
    assert benches.at_share(deck, 1.0) == deck
