# ============================================================================
# test_seu_bulk.py          stack, pair, window and shared-charge strikes
# ============================================================================

from pathlib import Path

import pytest

from char.spice import corners, header
from seu import bulk
from seu.qcrit import (Case, Circuit, QcritError, SLICE, Strike, circuit, prepare, search,
                       search_control, times, window_chooser, deck)
from seu.spacing import Pair

CASES = Path(__file__).resolve().parent / "cases"
CAPS = CASES / "strike_lone_cap.spice"
VDD = 3.3

# a guard gate: p stack VDD-p1(a)-mb-p2(b)-out, n stack out-n2(b)-ma-n1(a)-VSS
GUARD = Circuit([("mb", "a", "VDD", "p"), ("out", "b", "mb", "p"), ("out", "b", "ma", "n"),
                 ("ma", "a", "VSS", "n")], {"a", "b", "out", "ma", "mb", "VDD", "VSS"},
                {"out": {"n", "p"}, "ma": {"n"}, "mb": {"p"}, "VDD": {"p"}, "VSS": {"n"}})


@pytest.fixture
def gate(monkeypatch):
    monkeypatch.setitem(bulk.GUARD_GATES, "gate", (("master", "out", "ma", "mb"),))
    return bulk.stacks(GUARD, "gate")


def levels(a, b, **nodes):
    return {"a": a * VDD, "b": b * VDD, "VDD": VDD, "VSS": 0.0, **nodes}


# ---------------------------------------------------------------- stacks
def test_both_stacks_are_found_with_their_devices(gate):
    n, p = gate
    assert (n.name, n.output, n.inner, n.outer, n.rail) == \
        ("master_n", "out", "ma", (("out", "b", "ma", "n"),), (("ma", "a", "VSS", "n"),))
    assert (p.name, p.inner) == ("master_p", "mb")


def test_missing_stack_fails(monkeypatch):
    monkeypatch.setitem(bulk.GUARD_GATES, "gate", (("master", "out", "ma", "mx"),))
    with pytest.raises(QcritError, match="no p stack from out through mx"):
        bulk.stacks(GUARD, "gate")


def test_off_p_stack_under_a_holding_n_stack_is_struck_three_ways(gate):
    chosen = bulk.stack_chooser(gate)(levels(1, 1, out=0.0, ma=0.0, mb=1.2), {"mb"}, VDD)
    assert chosen == [Strike("out", -1, False, both_ends=True),
                      Strike("mb", -1, True, both_ends=False),
                      Strike("out", -1, False, (("mb", -1),), both_ends=True)]


def test_off_n_stack_under_a_holding_p_stack_is_struck_three_ways(gate):
    chosen = bulk.stack_chooser(gate)(levels(0, 0, out=VDD, ma=0.4, mb=VDD), {"ma"}, VDD)
    assert [item.key for item in chosen] == ["out_d", "ma_d", "out_d_ma_d"]
    assert [item.runs_on for item in chosen] == [True, True, True]


def test_no_stack_is_struck_while_both_are_off(gate):
    # a low, b high: each stack has one device off, so neither holds the output
    chosen = bulk.stack_chooser(gate)(levels(0, 1, out=0.4, ma=0.4, mb=VDD), {"out", "ma"}, VDD)
    assert chosen == []


def test_stack_with_a_floating_output_is_not_struck(gate):
    chosen = bulk.stack_chooser(gate)(levels(1, 0, out=1.0, ma=0.0, mb=1.0), {"out", "mb"}, VDD)
    assert chosen == []


# ---------------------------------------------------------------- pairs
def test_pair_is_struck_through_its_own_implant():
    pair = Pair("n+", "m1", "mf", 0.45)
    strike = bulk.pair_strike(pair, {"m1": VDD, "mf": 0.0}, set(), VDD)
    assert strike == Strike("m1", 1, False, (("mf", 1),))
    strike = bulk.pair_strike(Pair("p+", "m1", "mf", 0.45), {"m1": VDD, "mf": 0.0}, set(), VDD)
    assert strike == Strike("m1", -1, False, (("mf", -1),))


def test_pair_that_neither_node_can_move_is_no_strike():
    strike = bulk.pair_strike(Pair("n+", "m1", "mf", 0.45), {"m1": 0.0, "mf": 0.0}, set(), VDD)
    assert strike.sign == 0 and strike.nodes == "m1+mf"


def test_pair_with_a_floating_node_is_left_out():
    assert bulk.pair_strike(Pair("n+", "mf", "ma", 0.45), {"mf": VDD, "ma": 0.4}, {"ma"},
                            VDD) is None


def test_pair_chooser_adds_each_node_alone():
    choose = bulk.pair_chooser([Pair("n+", "m1", "mf", 0.45)], {"m1": {"n", "p"},
                                                                 "mf": {"n", "p"}})
    chosen = choose({"m1": VDD, "mf": 0.0}, set(), VDD)
    assert [item.key for item in chosen] == ["m1_d_mf_d", "m1_d", "mf_c"]


# ---------------------------------------------------------------- ratios
@pytest.mark.parametrize("first, second, least", [(40.0, 60.0, 0.5), (60.0, 40.0, 0.5)])
def test_both_over_output_takes_the_least_in_either_order(first, second, least):
    figures = {"x_master_n_clk1_q1_output_fc": 80.0, "x_master_n_clk1_q1_both_fc": first,
               "x_slave_p_clk0_q0_output_fc": 120.0, "x_slave_p_clk0_q0_both_fc": second}
    assert bulk.both_over_output(figures) == pytest.approx(
        min(first / 80.0, second / 120.0))


def test_no_shared_stack_strike_fails():
    with pytest.raises(QcritError, match="no stack was struck"):
        bulk.both_over_output({"x_master_n_clk1_q1_output_fc": 80.0})


@pytest.mark.parametrize("singles", [[50.0, 70.0], [70.0, 50.0], [50.0]])
def test_pair_over_single_takes_the_lesser_node(singles):
    assert bulk.pair_over_single(40.0, singles, "p") == pytest.approx(0.8)


def test_pair_struck_with_no_single_fails():
    with pytest.raises(QcritError, match="neither node alone"):
        bulk.pair_over_single(40.0, [], "p")


# ---------------------------------------------------------------- shared strike
def test_shared_strike_splits_the_charge_between_its_sources():
    text = deck("cell", "h", "n", Case(0, 0), [Strike("m1", 1, False, (("mf", 1),))], VDD, [])
    sources = [line for line in text.splitlines() if line.startswith("i_")]
    assert len(sources) == 2
    assert all("/ 2 /" in line for line in sources)
    assert "xdut.m1" in sources[0] and "xdut.mf" in sources[1]


def test_split_strike_on_one_lone_node_needs_the_whole_charge(tmp_path):
    """Half the charge twice on one 100 fF node moves it as the whole charge once,
    so both searches end on the same step."""
    corner = corners()["tt"]
    (tmp_path / "header.spice").write_text(header(corner) + "\n")
    netlist_circuit = circuit(CAPS.read_text(), "lone_cap")
    prepared = prepare("lone_cap", tmp_path / "header.spice", CAPS, Case(0, 0), ["n"],
                       netlist_circuit, corner.vdd, tmp_path / "settle")
    whole = Strike("n", -1, False)
    split = Strike("n", -1, False, (("n", -1),))
    found = search(prepared, [whole, split], tmp_path / "header.spice", corner.vdd,
                   tmp_path / "search")
    assert found["n_c"] == pytest.approx(found["n_c_n_c"], rel=1e-6)
    assert found["n_c"] == pytest.approx(100e-15 * VDD / 2 / 1e-15, rel=0.10)


# ---------------------------------------------------------------- judging
def test_strike_on_a_held_node_with_both_ends_is_judged_twice():
    lines = search_control(Case(1, 1), [Strike("mf", 1, False, both_ends=True)], VDD)
    upset = next(line for line in lines if line.startswith("let upset"))
    assert "qend - 3.3" in upset and "qnext - 3.3" in upset


def test_floating_node_is_judged_at_the_following_end_only():
    lines = search_control(Case(0, 1), [Strike("ma", 1, True)], VDD)
    upset = next(line for line in lines if line.startswith("let upset"))
    assert "qnext - 0" in upset and "qend" not in upset


# ---------------------------------------------------------------- strike times
@pytest.mark.parametrize("phase, edge, into", [(1, 1.0, 2.5), (0, 7.0, 2.0)])
def test_map_strikes_2_5_ns_into_clk1_and_2_ns_into_clk0(phase, edge, into):
    # the DFRFF's m1 comes back to its rail after its write window ends
    at = times(Case(phase, 0))
    assert at["strike"] == pytest.approx(edge + 0.772 / 2 + into, abs=1e-3)
    assert at["split"] == pytest.approx(at["strike"] - 0.1)


# ---------------------------------------------------------------- write window
def test_write_case_strikes_after_the_second_edge():
    case = Case(1, 0, 0.9)
    at = times(case)
    assert at["strike"] == pytest.approx(13.0 + 0.772 / 2 + 0.9, abs=1e-3)
    assert at["judge"] == pytest.approx(18.95)
    assert [edge[:2] for edge in at["clock"]] == [(1.0, 1), (7.0, 0), (13.0, 1), (19.0, 0)]
    assert at["data"][0][1] == 1
    assert (case.held, case.following) == (1, 1)


@pytest.mark.parametrize("phase, write", [(0, 0.9), (1, 0.0), (1, -0.2)])
def test_write_case_outside_the_high_phase_after_the_edge_fails(phase, write):
    with pytest.raises(QcritError, match="after the edge"):
        Case(phase, 0, write)


def test_window_strike_outside_the_window_fails():
    with pytest.raises(QcritError, match="not inside the write window"):
        window_chooser("slice_dfrff_x1", {"m1": 1.3}, {"m1", "mf"}, VDD, {"m1": {"n", "p"}})


def test_window_strike_on_floating_m1_is_struck_both_ways_and_judged_twice():
    chosen = window_chooser("slice_dfrff_x1", {"m1": 1.3}, {"m1", "mf", "sf"}, VDD,
                            {"m1": {"n", "p"}})
    assert [(item.key, item.both_ends) for item in chosen] == [("m1_d", True), ("m1_c", True)]


def test_window_strike_on_a_cell_without_a_floating_guard_output_needs_no_float():
    # the TGFF's sf is an inverter output, so its m1 is struck at the same
    # time after the edge whatever floats then
    chosen = window_chooser("slice_tgff_x1", {"m1": 3.3}, set(), VDD, {"m1": {"n", "p"}})
    assert [(item.key, item.both_ends) for item in chosen] == [("m1_d", True)]


def test_harness_load_reaches_the_deck():
    from dataclasses import replace
    text = deck("cell", "h", "n", Case(1, 0), [], VDD, [], harness=replace(SLICE, load=5e-15))
    assert "cq Q 0 5e-15" in text
