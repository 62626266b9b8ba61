# ============================================================================
# test_seu_bank.py          strikes on the bank's clock buffer
# ============================================================================

import re
from pathlib import Path

import pytest

from char.spice import corners, header
from seu import qcrit
from seu.qcrit import (BUFFER_NODES, FORWARD_NODES, HIGHEST, Case, Outcome, Prepared, QcritError,
                       Strike, bank_figures, bank_harness, bank_jobs, bank_study, circuit, deck,
                       run_case, search_control)

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "bank" / "regbank8_dfrff.spice"
TINY = Path(__file__).resolve().parent / "cases" / "strike_tiny_bank.spice"
VDD = 3.3


def found(phase_charges):
    """Map-like results: {phase: {node: charge}}, one case a phase."""
    rows = []
    for phase, charges in phase_charges.items():
        prepared = Prepared("cell", Path("cell.spice"), Case(phase, phase), {}, {}, [])
        rows.append((prepared, [Outcome(Strike(node, 1, False), VDD, charge)
                                for node, charge in charges.items()]))
    return rows


# ---------------------------------------------------------------- cases
def test_one_stored_value_in_each_phase_on_the_buffer_nodes():
    jobs = bank_jobs("tiny_bank", TINY)
    assert sorted(job.case.phase for job in jobs) == [0, 1]
    assert all(job.nodes == list(BUFFER_NODES) and job.loads for job in jobs)


def test_every_bit_of_the_bank_takes_the_one_data_source():
    harness = bank_harness(SCHEMATIC.read_text(), "regbank8_dfrff")
    assert harness.tied("D") == [f"D[{bit}]" for bit in range(8)]
    assert harness.tied("CLK") == ["CLK"]
    assert harness.outputs == tuple(f"Q{bit}" for bit in range(8))
    assert [harness.node(f"Q[{bit}]") for bit in range(8)] == [f"q{bit}" for bit in range(8)]


@pytest.mark.parametrize("job", bank_jobs("tiny_bank", TINY), ids=lambda job: job.case.label)
def test_deck_moves_d_opposite_to_q_and_judges_every_bit(job):
    case = job.case
    chosen = [Strike("clkb", 1, False)]
    text = deck(job.cell, "header.spice", job.netlist, case, chosen, VDD,
                search_control(case, chosen, VDD, harness=job.harness), harness=job.harness)
    assert "xdut D D CLK Q0 Q1 VDD VSS tiny_bank" in text
    assert "cq0 Q0 0" in text and "cq1 Q1 0" in text

    # D starts at the stored Q and moves once, to its opposite
    levels = [float(value) for value in
              re.search(r"^vd D 0 pwl\((.*)\)$", text, re.M)[1].split()[1::2]]
    assert levels[0] == case.stored * VDD and levels[-1] == (1 - case.stored) * VDD
    assert len(set(levels)) == 2

    # any bit away from the stored Q is an upset
    (judge,) = {line for line in text.splitlines() if line.startswith("let upset")}
    for bit in (0, 1):
        assert f"abs(qend{bit} - {case.stored * VDD:g}) gt {VDD / 2:g}" in judge
    assert judge.count(" or ") == 1


def test_upset_on_one_bit_of_several_is_found(tmp_path):
    """Only Q[1] follows clkb, so the lone 100 fF needs C (VDD / 2 - its level)."""
    corner = corners()["tt"]
    (tmp_path / "header.spice").write_text(header(corner) + "\n")
    text = TINY.read_text()
    found = run_case("tiny_bank", tmp_path / "header.spice", TINY, Case(0, 0),
                     list(BUFFER_NODES), circuit(text, "tiny_bank"), corner.vdd,
                     tmp_path / "tiny", harness=bank_harness(text, "tiny_bank"))
    charges = {item.strike.node: (item.strike.sense, item.level, item.charge) for item in found}
    sense, level, charge = charges["clkb"]
    assert sense == "charge"
    assert charge == pytest.approx(100e-15 * (VDD / 2 - level) / 1e-15, rel=0.10)
    assert charges["xbuf_xn"][2] is None


# ---------------------------------------------------------------- least and ratio
@pytest.mark.parametrize("buffer", [{"xbuf_xn": 400.0, "clkb": 700.0},
                                    {"xbuf_xn": 700.0, "clkb": 400.0}])
@pytest.mark.parametrize("storage", [{"m1": 80.0, "s1": 120.0, "mf": 10.0},
                                     {"m1": 120.0, "s1": 80.0, "mf": 10.0}])
def test_least_and_ratio_take_the_lesser_value_in_either_order(buffer, storage):
    figures = bank_figures(found({0: buffer, 1: buffer}), found({0: storage, 1: storage}))
    for phase in (0, 1):
        assert figures[f"buffer_least_clk{phase}_fc"] == 400.0
        assert figures[f"storage_least_clk{phase}_fc"] == 80.0
        assert figures[f"buffer_over_storage_clk{phase}"] == 5.0
        assert figures[f"buffer_held_clk{phase}"] == 0
    assert "mf" not in FORWARD_NODES


def test_held_buffer_node_counts_at_the_top_of_the_range():
    figures = bank_figures(found({0: {"xbuf_xn": None, "clkb": None}, 1: {"xbuf_xn": 500.0}}),
                           found({0: {"m1": 50.0}, 1: {"s2": 100.0}}))
    assert figures["buffer_least_clk0_fc"] == HIGHEST and figures["buffer_held_clk0"] == 2
    assert figures["buffer_over_storage_clk0"] == HIGHEST / 50.0
    assert figures["buffer_over_storage_clk1"] == 5.0


def test_phase_with_no_buffer_search_fails():
    with pytest.raises(QcritError, match="no search"):
        bank_figures(found({0: {"xbuf_xn": 500.0}}), found({0: {"m1": 50.0}, 1: {"m1": 50.0}}))


# ---------------------------------------------------------------- netlists
def test_missing_bank_netlist_fails(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "regbank8_dfrff.spice")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(QcritError, match="regbank8_dfrff.spice is missing"):
        qcrit.main(["qcrit", "bank", "regbank8_dfrff", "slice_dfrff_x1"])
    with pytest.raises(QcritError, match="is missing"):
        bank_jobs("regbank8_dfrff", tmp_path / "regbank8_dfrff.spice")


def test_netlist_without_the_buffer_nodes_fails():
    with pytest.raises(QcritError, match="no drain on xbuf_xn, clkb"):
        bank_jobs("no_buffer", TINY)


def test_hierarchical_schematic_is_refused():
    """The bank's own schematic holds only instances, so there is no node to strike."""
    with pytest.raises(QcritError, match="no devices of regbank8_dfrff"):
        bank_jobs("regbank8_dfrff", SCHEMATIC)


def test_bank_is_struck_at_tt_only(tmp_path):
    with pytest.raises(QcritError, match="at tt only, not at ss"):
        bank_study("tiny_bank", "slice_dfrff_x1", {"tiny_bank": TINY}, tmp_path / "header.spice",
                   3.0, "ss", tmp_path, 1)
