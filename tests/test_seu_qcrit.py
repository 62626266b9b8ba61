# ============================================================================
# test_seu_qcrit.py         critical-charge search and its strike sense
# ============================================================================

import math
from pathlib import Path

import pytest

from char.spice import corners, header
from seu.qcrit import (HIGHEST, LOWEST, STEPS, Case, QcritError, Strike, circuit, floating,
                       implants, least, ratio, replay, run_case, searches, sense, settled,
                       strikes, tran)

CASES = Path(__file__).resolve().parent / "cases"
CAPS = CASES / "strike_lone_cap.spice"
FLOAT = CASES / "strike_floating.spice"
ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3


def strike_cell(cell, case, tmp_path, netlist=CAPS, nodes=("n",)):
    corner = corners()["tt"]
    (tmp_path / "header.spice").write_text(header(corner) + "\n")
    found = run_case(cell, tmp_path / "header.spice", netlist, case, list(nodes),
                     circuit(Path(netlist).read_text(), cell), corner.vdd, tmp_path / cell)
    return found


def strike(cell, case, tmp_path):
    (item,) = strike_cell(cell, case, tmp_path)
    return item.level, item.strike.sign, item.charge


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


def test_node_with_no_drain_of_the_needed_implant_is_not_struck(tmp_path):
    level, sign, charge = strike("high_cap", Case(1, 1), tmp_path)
    assert level > 0.9 * VDD and sign == 0 and charge is None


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
    text = "\n".join(f"strike m1 {charge:.6g} {int(upset)} 1" for charge, upset in bisection(40))
    text += f"\nstrike s1 {HIGHEST:g} 0 1\n"
    found = searches(text, ["m1", "s1"])
    assert found["s1"] is None and 40 <= found["m1"] < 41
    for garbled in ("strike m1 x 1 1", "strike m1 31.6 0.5 1", "strike q9 31.6 1 1", "strike m1",
                    "strike m1 31.6 1", "strike m1 31.6 1 3", "strike m1 31.6 1 4"):
        with pytest.raises(QcritError):
            searches(text + garbled + "\n", ["m1", "s1"])


def test_node_missing_from_the_output_fails_and_never_reads_zero():
    with pytest.raises(QcritError, match="printed no run"):
        searches(f"strike m1 {HIGHEST:g} 0 1\n", ["m1", "s1"])


def test_run_again_only_after_a_run_that_stopped():
    aborted = "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"
    assert searches(aborted + f"strike m1 {HIGHEST:g} 0 2\n", ["m1"]) == {"m1": None}
    # a run that stopped on its last step has its measures and is not run again
    assert searches(aborted + f"strike m1 {HIGHEST:g} 0 1\n", ["m1"]) == {"m1": None}
    with pytest.raises(QcritError, match="1 runs were run again, but only 0 stopped"):
        searches(f"strike m1 {HIGHEST:g} 0 2\n", ["m1"])


def test_third_run_only_after_two_that_stopped():
    aborted = "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"
    assert searches(2 * aborted + f"strike m1 {HIGHEST:g} 0 3\n", ["m1"]) == {"m1": None}
    with pytest.raises(QcritError, match="2 runs were run again, but only 1 stopped"):
        searches(aborted + f"strike m1 {HIGHEST:g} 0 3\n", ["m1"])


def test_third_run_is_gear_and_goes_back_to_trap():
    lines = tran(Case(1, 0), False)
    gear = lines.index("option method=gear")
    assert lines[gear - 1] == "reset" and lines[gear + 2] == "option method=trap"
    assert lines[gear + 1].startswith("tran 0.1p")


# ---------------------------------------------------------------- settle run
def test_settled_state_levels_and_q_are_read():
    text = ("state cn 3.3\nstate m1 1e-6\nlevel cn 3.3\nlevel m1 2e-6\n"
            "settled_q 2e-9 3.29\n")
    state, levels, qnext = settled(text, ["cn", "m1"], Case(0, 0), VDD)
    assert state == {"cn": 3.3, "m1": 1e-6} and levels == {"cn": 3.3, "m1": 2e-6}
    assert qnext == 3.29
    with pytest.raises(QcritError, match="upset at 0 fC"):
        settled(text, ["cn", "m1"], Case(0, 1), VDD)


@pytest.mark.parametrize("text, message", [
    ("state cn 3.3\nlevel cn 3.3\nsettled_q 0 0\n", "no state printed for m1"),
    ("state cn 3.3\nstate m1 0\nlevel cn 3.3\nsettled_q 0 0\n", "no level printed for m1"),
    ("state cn high\nstate m1 0\nlevel cn 3.3\nlevel m1 0\nsettled_q 0 0\n", "cannot read state"),
    ("state cn 3.3\nstate m1 0\nlevel cn 3.3\nlevel m1 0\nsettled_q low 0\n", "ends of Q"),
    ("state cn 3.3\nstate m1 0\nlevel cn 3.3\nlevel m1 0\n", "ends of Q"),
])
def test_garbled_settle_output_fails(text, message):
    with pytest.raises(QcritError, match=message):
        settled(text, ["cn", "m1"], Case(0, 0), VDD)


# ---------------------------------------------------------------- least
@pytest.mark.parametrize("values", [[35.0, 77.0], [77.0, 35.0]])
def test_least_takes_the_smaller_in_either_order(values):
    assert least(values) == (35.0, 0)


def test_least_counts_held_searches_at_the_top_of_the_range():
    assert least([None, 80.0, None]) == (80.0, 2)
    assert least([None, None]) == (HIGHEST, 2)
    with pytest.raises(QcritError, match="no search"):
        least([])


@pytest.mark.parametrize("hardened, baseline, expected", [(70.0, 35.0, 2.0), (35.0, 70.0, 0.5)])
def test_ratio_is_the_hardened_cell_over_the_baseline_in_either_order(hardened, baseline,
                                                                       expected):
    assert ratio(hardened, baseline) == expected


def test_ratio_of_an_unsearched_cell_fails():
    with pytest.raises(QcritError, match="no ratio"):
        ratio(0.0, 35.0)


# ---------------------------------------------------------------- floating nodes
# a guard gate: p stack VDD-p1(a)-mb-p2(b)-out, n stack out-n2(b)-ma-n1(a)-VSS
GUARD = [("mb", "a", "VDD", "p"), ("out", "b", "mb", "p"), ("out", "b", "ma", "n"),
         ("ma", "a", "VSS", "n")]


def test_guard_gate_with_disagreeing_inputs_floats_its_output_and_inner_node():
    levels = {"a": VDD, "b": 0.0, "out": 0.4, "mb": 0.4, "ma": 0.0, "VDD": VDD, "VSS": 0.0}
    assert floating(GUARD, levels, VDD, {"VDD", "VSS", "a", "b"}) == {"out", "mb"}


def test_guard_gate_with_agreeing_inputs_drives_its_output():
    levels = {"a": 0.0, "b": 0.0, "out": VDD, "mb": VDD, "ma": VDD, "VDD": VDD, "VSS": 0.0}
    assert floating(GUARD, levels, VDD, {"VDD", "VSS", "a", "b"}) == {"ma"}


def test_floating_node_is_struck_in_every_sense_its_implants_allow():
    kinds = {"out": {"n", "p"}, "mb": {"p"}, "m1": {"n", "p"}}
    found = strikes(["out", "mb", "m1"], {"out": 0.4, "mb": 0.4, "m1": VDD}, {"out", "mb"},
                    VDD, kinds)
    assert found == [Strike("out", 1, True), Strike("out", -1, True), Strike("mb", -1, True),
                     Strike("m1", 1, False)]


def test_node_off_both_rails_that_is_not_floating_fails():
    with pytest.raises(QcritError, match="off both rails, and is not floating"):
        strikes(["m1"], {"m1": 1.6}, set(), VDD, {"m1": {"n", "p"}})


def test_floating_output_and_inner_node_are_found_and_struck(tmp_path):
    found = strike_cell("float_gate", Case(1, 0), tmp_path, FLOAT, ("out", "mb"))
    struck = {(item.strike.node, item.strike.sense, item.strike.floating) for item in found}
    assert struck == {("out", "discharge", True), ("out", "charge", True),
                      ("mb", "charge", True)}
    assert all(item.charge is None for item in found)


def test_missing_node_label_fails(tmp_path):
    with pytest.raises(QcritError, match="has no net m9"):
        strike_cell("float_gate", Case(1, 0), tmp_path, FLOAT, ("out", "m9"))


# ---------------------------------------------------------------- start from the history
def test_search_from_the_history_matches_one_from_power_up(tmp_path):
    cell = "slice_tgff_x1"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract first"
    corner = corners()["tt"]
    (tmp_path / "header.spice").write_text(header(corner) + "\n")
    charges = []
    for from_state in (True, False):
        (item,) = run_case(cell, tmp_path / "header.spice", netlist, Case(1, 0), ["m1"],
                           circuit(netlist.read_text(), cell), corner.vdd,
                           tmp_path / str(from_state), from_state)
        charges.append(item.charge)
    assert charges[0] == pytest.approx(charges[1], rel=0.05)
