# ============================================================================
# test_write_range.py       flip-flop writes over the operating range
# ============================================================================

import re
import tomllib

import numpy as np
import pytest

from char import write_range as bench
from char.spice import ROOT, Corner, header, run
from char.write_range import (Crossing, RangeError, clock_points, data_points, least_margin,
                              m1_margin, rising_edges, samples, wrong_samples)
from seu.qcrit import QcritError

VDD = 3.3
NS = 1e-9
EXTRACTED = ROOT / "build" / "extracted"


def rows():
    return tomllib.loads((ROOT / "signoff" / "hvslice.toml").read_text())["spec"]


def row(name):
    found, = [entry for entry in rows() if entry["name"] == name]
    return found


def wave(points, step=0.001):
    """Time and values of a piecewise-linear wave given as (ns, volts)."""
    time = np.arange(0, points[-1][0] + step / 2, step) * NS
    return time, np.interp(time, [t * NS for t, _ in points], [v for _, v in points])


# ---------------------------------------------------------------- range
def test_every_crossing_of_the_range_is_run():
    found = {(point.process, point.vdd, point.temp) for point in bench.crossings()}
    assert len(found) == 27
    assert {point[0] for point in found} == {"tt", "ss", "ff"}
    assert {point[1] for point in found} == {3.0, 3.3, 3.6}
    assert {point[2] for point in found} == {-40, 25, 125}


def test_crossing_labels_name_the_signoff_rows():
    assert Crossing("ff", 3.6, -40).label == "ff_3p6v_m40c"
    assert Crossing("tt", 3.0, 125).label == "tt_3p0v_125c"
    for point in bench.BANK_CROSSINGS:
        label = Crossing(*point).label
        assert row(f"dfrff_writes_{label}")["figure"] == f"range_write.dfrff_wrong_{label}"
        assert row(f"bank_writes_{label}")["figure"] == f"bank_range_write.bank_wrong_{label}"


def test_the_header_loads_the_crossings_own_sections():
    text = header(Crossing("ff", 3.6, -40).corner)
    assert re.search(r"cornerMOShv\.lib mos_ff$", text, re.M)
    assert ".temp -40" in text and ".param vdd=3.6" in text


# ---------------------------------------------------------------- stimulus
def test_data_reaches_half_the_supply_its_lead_before_the_edge():
    time, clock = wave([(t, level * VDD) for t, level in clock_points(3)])
    edges = rising_edges(time, clock, VDD, 3)
    assert edges == pytest.approx([10 * NS, 30 * NS, 50 * NS], abs=1e-12)
    for lead in (bench.EARLY, bench.LATE):
        time, data = wave([(t, level * VDD) for t, level in data_points([0, 1, 0], lead)] +
                          [(60, 0)])
        rise = bench.crossing(time, data, VDD / 2, "rise")
        fall = bench.crossing(time, data, VDD / 2, "fall", rise)
        assert rise == pytest.approx(edges[1] - lead * NS, abs=1e-12)
        assert fall == pytest.approx(edges[2] - lead * NS, abs=1e-12)


def test_an_inverted_source_gives_the_level_after_its_inverter():
    assert clock_points(1, invert=True)[0] == (0.0, 1)
    assert data_points([1, 0], 5, invert=True)[0] == (0.0, 0)


def test_too_few_clock_edges_fail():
    time, clock = wave([(t, level * VDD) for t, level in clock_points(2)] + [(60, 0)])
    with pytest.raises(RangeError, match="2 rising edges of 3"):
        rising_edges(time, clock, VDD, 3)


# ---------------------------------------------------------------- samples
def test_samples_follow_every_edge_and_the_last_once():
    found = samples([10 * NS, 30 * NS, 50 * NS], [0, 1, 0], (9.0,))
    assert found == pytest.approx([(19 * NS, 0), (29 * NS, 0), (39 * NS, 1), (49 * NS, 1), (59 * NS, 0)])
    with pytest.raises(RangeError, match="2 edges for 3"):
        samples([10 * NS, 30 * NS], [0, 1, 0], (9.0,))


@pytest.mark.parametrize("share, wrong", [(0.099, 0), (0.101, 1)])
def test_a_sample_just_past_a_tenth_of_the_supply_is_wrong(share, wrong):
    time, q = wave([(0, share * VDD), (20, share * VDD)])
    assert wrong_samples(time, q, [(10 * NS, 0)], VDD) == wrong
    time, q = wave([(0, (1 - share) * VDD), (20, (1 - share) * VDD)])
    assert wrong_samples(time, q, [(10 * NS, 1)], VDD) == wrong


def test_a_sample_outside_the_run_fails():
    time, q = wave([(0, 0), (20, 0)])
    with pytest.raises(RangeError, match="outside the run"):
        wrong_samples(time, q, [(21 * NS, 0)], VDD)


def test_bank_count_against_a_hand_count():
    # Q[3] stuck at 0: bit 3 of 00 FF 55 AA 01 FE 80 7F 00 is 0 1 0 1 0 1 0 1 0,
    # four words with a 1, each sampled twice; every other bit follows its word.
    edges = [bench.FIRST + k * bench.PERIOD for k in range(len(bench.WORDS))]
    stop = edges[-1] + 20
    time, clock = wave([(0, 0)] + [point for edge in edges for point in
                                   ((edge - 0.1, 0), (edge + 0.1, VDD), (edge + 5, VDD), (edge + 5.2, 0))] +
                       [(stop, 0)], step=0.01)
    found = {"time": time, "v(clk)": clock}
    for bit in range(bench.BITS):
        levels = [0 if bit == 3 else (word >> bit) & 1 for word in bench.WORDS]
        points = [(0, levels[0] * VDD)]
        for edge, level in zip(edges, levels):
            points += [(edge + 1, points[-1][1]), (edge + 1.2, level * VDD)]
        found[f"v(q{bit})"] = np.interp(time, [t * NS for t, _ in points + [(stop, levels[-1] * VDD)]],
                                        [v for _, v in points + [(stop, levels[-1] * VDD)]])
    assert bench.judge_bank(found, VDD) == 8


def test_a_missing_vector_fails():
    time, clock = wave([(t, level * VDD) for t, level in clock_points(len(bench.WORDS))] + [(190, 0)])
    with pytest.raises(RangeError, match="no vector v\\(q3\\)"):
        bench.judge_bank({"time": time, "v(clk)": clock,
                          **{f"v(q{bit})": clock for bit in range(3)}}, VDD)


# ---------------------------------------------------------------- m1 margin
def m1_after_writing(level, bump_at, bump):
    """m1 settled at its new value 5 ns before an edge at 10 ns, moved toward the
    old value by bump volts at bump_at ns after the edge."""
    new, old = (0.0, VDD) if level == 1 else (VDD, 0.0)
    toward = bump if level == 1 else -bump
    return wave([(0, old), (4.9, old), (5.1, new), (10 + bump_at - 0.005, new),
                 (10 + bump_at, new + toward), (10 + bump_at + 0.005, new), (14, new)])


@pytest.mark.parametrize("level", [0, 1])
def test_margin_is_the_distance_from_half_the_supply(level):
    time, m1 = m1_after_writing(level, 1.0, 1.2)
    assert m1_margin(time, m1, 10 * NS, level, VDD) == pytest.approx(VDD / 2 - 1.2, abs=1e-6)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("bump_at, counted", [(1.99, True), (2.01, False)])
def test_margin_watches_two_ns_after_the_edge(level, bump_at, counted):
    time, m1 = m1_after_writing(level, bump_at, 1.2)
    margin = m1_margin(time, m1, 10 * NS, level, VDD)
    assert margin == pytest.approx(VDD / 2 - 1.2 if counted else VDD / 2, abs=1e-6)


def test_margin_of_m1_that_crosses_half_the_supply_is_negative():
    time, m1 = m1_after_writing(1, 1.0, 2.0)
    assert m1_margin(time, m1, 10 * NS, 1, VDD) == pytest.approx(VDD / 2 - 2.0, abs=1e-6)


def test_margin_watch_starts_when_m1_has_made_ninety_percent_of_its_move():
    # D late: m1 still falls at the edge and has made 90 % of its move 0.5 ns after it
    time, m1 = wave([(0, VDD), (9.7, VDD), (10.5, 0.1 * VDD - 0.001), (10.6, 0), (14, 0)])
    assert m1_margin(time, m1, 10 * NS, 1, VDD) == pytest.approx(VDD / 2 - 0.1 * VDD, abs=2e-3)


def test_margin_of_m1_that_never_arrives_is_watched_from_the_edge():
    time, m1 = wave([(0, VDD), (14, VDD)])
    assert m1_margin(time, m1, 10 * NS, 1, VDD) == pytest.approx(-VDD / 2)


def test_margin_watch_past_the_run_fails():
    time, m1 = m1_after_writing(1, 1.0, 1.0)
    with pytest.raises(RangeError, match="inside the watch"):
        m1_margin(time, m1, 12.5 * NS, 1, VDD)


@pytest.mark.parametrize("margins", [[0.4, 0.7], [0.7, 0.4]])
def test_least_margin_in_either_order(margins):
    assert least_margin(margins) == 0.4


@pytest.mark.parametrize("margins", [[], [0.4, None], [0.4, float("nan")]])
def test_least_of_a_missing_margin_fails(margins):
    with pytest.raises(RangeError, match="missing"):
        least_margin(margins)


# ---------------------------------------------------------------- command
@pytest.mark.parametrize("argv", [["x"], ["x", "cells"], ["x", "cells", "slice_inv_x1"],
                                  ["x", "bank"], ["x", "bank", "a", "b"], ["x", "banks", "a"]])
def test_a_wrong_command_line_is_refused(argv):
    with pytest.raises(SystemExit):
        bench.main(argv)


def test_the_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(QcritError, match="SIGNOFF_DIR"):
        bench.main(["x", "cells", "slice_dfrff_x1"])


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(RangeError, match="absent.spice is missing"):
        bench.main(["x", "cells", "slice_dfrff_x1"])


def test_the_signoff_rows_bind_what_the_bench_prints():
    for name in ("dfrff", "tgff", "frff", "ggff"):
        assert row(f"{name}_range_writes")["figure"] == f"range_write.{name}_wrong"
        assert row(f"{name}_range_writes")["max"] == 0
        assert row(f"{name}_range_m1_margin")["figure"] == f"range_write.{name}_m1_margin"
        assert row(f"{name}_range_m1_margin")["min"] == 0.3


# ---------------------------------------------------------------- second simulation
# The bench's samples and m1 margin of the DFRFF driven from ideal ramps, at
# one crossing, against a plain deck of the same stimulus that reads m1 and Q
# with .meas and its own trapezoidal integration.
PLAIN = """* slice_dfrff_x1 writes, plain deck
{header}
.include {netlist}
vdd VDD 0 {{vdd}}
vss VSS 0 0
vclk CLK 0 pwl(0 0 9.614n 0 10.386n {{vdd}} 19.614n {{vdd}} 20.386n 0
+ 29.614n 0 30.386n {{vdd}} 39.614n {{vdd}} 40.386n 0 49.614n 0 50.386n {{vdd}})
vd D 0 pwl(0 0 24.614n 0 25.386n {{vdd}} 44.614n {{vdd}} 45.386n 0)
xdut D CLK Q VDD VSS slice_dfrff_x1
cq Q 0 2.2f
.control
tran 1p 60n 0 0.01n
meas tran high max v(xdut.m1) from=30n to=32n
meas tran low min v(xdut.m1) from=50n to=52n
meas tran q0 find v(q) at=19n
meas tran q1 find v(q) at=29n
meas tran q2 find v(q) at=39n
meas tran q3 find v(q) at=49n
meas tran q4 find v(q) at=59n
.endc
.end
"""


def test_dfrff_figures_against_a_plain_deck(tmp_path, measured):
    point = Crossing("ff", 3.3, 125)
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in ("slice_dfrff_x1", bench.BUFFER)}
    text, names = bench.cells_deck(["slice_dfrff_x1"], netlists, point)
    found = bench.simulate(text, names, tmp_path / "bench")
    time, m1, q = found["time"], found["v(xdfrff_ideal.m1)"], found["v(q_dfrff_ideal)"]
    edges = rising_edges(time, found["v(clk)"], point.vdd, 3)
    margin = min(m1_margin(time, m1, edges[1], 1, point.vdd), m1_margin(time, m1, edges[2], 0, point.vdd))
    wrong = wrong_samples(time, q, samples(edges, bench.WRITES, (9.0,)), point.vdd)

    plain = run(PLAIN.format(header=header(point.corner), netlist=EXTRACTED / "slice_dfrff_x1.spice"),
                tmp_path / "plain", "plain")
    half = point.vdd / 2
    hand = min(half - measured(plain, "high"), measured(plain, "low") - half)
    levels = [0, 0, 1, 1, 0]
    hand_wrong = sum(abs(measured(plain, f"q{k}") - level * point.vdd) > 0.1 * point.vdd
                     for k, level in enumerate(levels))
    assert margin == pytest.approx(hand, abs=0.03)
    assert wrong == hand_wrong
