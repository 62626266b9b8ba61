# ============================================================================
# test_seu_qcrit.py         critical-charge search and its strike sense
# ============================================================================

import math
from pathlib import Path

import pytest

from char.spice import corners, header
from seu.qcrit import (HIGHEST, LOWEST, STEPS, Case, QcritError, implants, least, levels,
                       replay, run_case, searches, sense)

CASES = Path(__file__).resolve().parent / "cases"
CAPS = CASES / "strike_lone_cap.spice"
VDD = 3.3


def strike(cell, case, tmp_path):
    corner = corners()["tt"]
    (tmp_path / "header.spice").write_text(header(corner) + "\n")
    kinds = implants(CAPS.read_text(), cell)
    return run_case(cell, tmp_path / "header.spice", CAPS, case, ["n"], kinds, corner.vdd,
                    tmp_path / cell)["n"]


def bisection(critical):
    """Rows that a search prints for a node whose critical charge is critical."""
    rows, low, high = [(HIGHEST, True)], LOWEST, HIGHEST
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        rows.append((middle, middle >= critical))
        if middle >= critical:
            high = middle
        else:
            low = middle
    return rows


# ---------------------------------------------------------------- hand checks
def test_lone_capacitor_needs_c_times_the_switching_voltage(tmp_path):
    """100 fF with no restoring device is judged upset once it crosses half the
    supply, so the charge is C (VDD / 2 - its level before the strike)."""
    level, sign, charge = strike("lone_cap", Case(0, 0), tmp_path)
    assert sign == -1
    assert charge == pytest.approx(100e-15 * (VDD / 2 - level) / 1e-15, rel=0.10)


def test_node_that_holds_at_1000_fc_is_held(tmp_path):
    _, _, charge = strike("big_cap", Case(0, 0), tmp_path)
    assert charge is None


def test_cell_upset_with_no_strike_fails(tmp_path):
    with pytest.raises(QcritError, match="upset at 0 fC"):
        strike("high_cap", Case(0, 0), tmp_path)


def test_node_with_no_drain_of_the_needed_implant_is_refused(tmp_path):
    with pytest.raises(QcritError, match="refused: n at .* n\\+ drain"):
        strike("high_cap", Case(1, 1), tmp_path)


# ---------------------------------------------------------------- sense
@pytest.mark.parametrize("level, kinds, expected", [
    (3.3, {"n", "p"}, 1), (0.0, {"n", "p"}, -1), (3.3, {"n"}, 1), (0.0, {"p"}, -1),
    (0.9 * VDD + 0.01, {"n"}, 1), (0.1 * VDD - 0.01, {"p"}, -1)])
def test_sense_follows_the_level_and_the_implant(level, kinds, expected):
    assert sense("m1", level, VDD, kinds) == expected


@pytest.mark.parametrize("level, kinds, message", [
    (3.3, {"p"}, "refused"), (0.0, {"n"}, "refused"),
    (0.9 * VDD - 0.01, {"n", "p"}, "off both rails"), (1.65, {"n", "p"}, "off both rails")])
def test_wrong_sense_or_no_rail_is_refused(level, kinds, message):
    with pytest.raises(QcritError, match=message):
        sense("m1", level, VDD, kinds)


# ---------------------------------------------------------------- netlist
def test_implants_come_from_drains_and_sources_only():
    text = (".subckt cell A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=1u\n"
            "X1 Y A VDD VDD sg13_hv_pmos\n+ w=1u l=1u\nX2 VDD A mid VDD sg13_hv_pmos w=1u\n.ends\n"
            ".subckt other Z VSS\nX0 Z Z VSS VSS sg13_hv_nmos w=1u\n.ends\n")
    found = implants(text, "cell")
    assert found == {"Y": {"n", "p"}, "VSS": {"n"}, "VDD": {"p"}, "mid": {"p"}}
    assert "A" not in found and "Z" not in found


def test_netlist_without_the_cell_fails():
    with pytest.raises(QcritError, match="no devices of cell"):
        implants(".subckt other A\n.ends\n", "cell")


# ---------------------------------------------------------------- replay
@pytest.mark.parametrize("critical", [1.5, 76.5, 999.0])
def test_replay_returns_the_least_upsetting_charge(critical):
    found = replay(bisection(critical))
    assert critical <= found <= critical * (HIGHEST / LOWEST) ** (1 / 2 ** STEPS)


def test_replay_of_a_held_node_is_none():
    assert replay([(HIGHEST, False)]) is None


@pytest.mark.parametrize("rows, message", [
    ([], "printed no run"),
    ([(500.0, True)] + bisection(50)[1:], "began at 500 fC"),
    (bisection(50)[:-1], "printed 9 steps"),
    ([(HIGHEST, False), (31.6, False)], "held at 1000 fC printed 2 runs"),
    ([(HIGHEST, True), (30.0, False)] + bisection(50)[2:], "is not the middle"),
])
def test_replay_refuses_a_search_that_did_not_run_as_written(rows, message):
    with pytest.raises(QcritError, match=message):
        replay(rows)


def test_searches_read_every_node_and_refuse_garbled_rows():
    text = "\n".join(f"strike m1 {charge:.6g} {int(upset)}" for charge, upset in bisection(40))
    text += f"\nstrike s1 {HIGHEST:g} 0\n"
    found = searches(text, ["m1", "s1"])
    assert found["s1"] is None and 40 <= found["m1"] < 41
    for garbled in ("strike m1 x 1", "strike m1 31.6 0.5", "strike q9 31.6 1", "strike m1"):
        with pytest.raises(QcritError):
            searches(text + garbled + "\n", ["m1", "s1"])


def test_node_missing_from_the_output_fails_and_never_reads_zero():
    with pytest.raises(QcritError, match="printed no run"):
        searches(f"strike m1 {HIGHEST:g} 0\n", ["m1", "s1"])


# ---------------------------------------------------------------- settle run
def test_levels_are_read_and_q_must_hold_without_a_strike():
    text = "level cn 3.3\nlevel m1 1e-6\nsettled_q 2e-9\n"
    assert levels(text, ["cn", "m1"], Case(0, 0), VDD) == {"cn": 3.3, "m1": 1e-6}
    with pytest.raises(QcritError, match="upset at 0 fC"):
        levels(text, ["cn", "m1"], Case(0, 1), VDD)


@pytest.mark.parametrize("text, message", [
    ("level cn 3.3\nsettled_q 0\n", "no level printed for m1"),
    ("level cn high\nlevel m1 0\nsettled_q 0\n", "cannot read level row"),
    ("level cn 3.3\nlevel m1 0\nsettled_q low\n", "cannot read the end of Q"),
    ("level cn 3.3\nlevel m1 0\n", "cannot read the end of Q"),
])
def test_garbled_settle_output_fails(text, message):
    with pytest.raises(QcritError, match=message):
        levels(text, ["cn", "m1"], Case(0, 0), VDD)


# ---------------------------------------------------------------- least
@pytest.mark.parametrize("values", [[35.0, 77.0], [77.0, 35.0]])
def test_least_takes_the_smaller_in_either_order(values):
    assert least(values) == (35.0, 0)


def test_least_counts_held_searches_at_the_top_of_the_range():
    assert least([None, 80.0, None]) == (80.0, 2)
    assert least([None, None]) == (HIGHEST, 2)
    with pytest.raises(QcritError, match="no search"):
        least([])
