# ============================================================================
# test_report_block.py      routed block report and its figures
# ============================================================================

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from report_block import BlockError, read_figures, report, summary

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BUILT = ROOT / "build" / "block" / "figures.txt"


def test_utilisation_is_logic_area_over_core_by_hand():
    block = summary(read_figures(CASES / "block_figures.txt"))
    # 16 x 11.52 x 5.46 and 3 x 1.44 x 5.46 over 43.2 x 43.68 um
    assert block["logic_area"] == pytest.approx(16 * 62.8992 + 3 * 7.8624, rel=1e-6)
    assert block["utilisation"] == pytest.approx(1029.9744 / 1886.976, rel=1e-6)
    assert block["filled"] == pytest.approx(1.0, rel=1e-6)


def test_report_names_the_run_and_every_cell():
    text = report(read_figures(CASES / "block_figures.txt"), "make block at commit abc1234")
    assert "make block at commit abc1234" in text
    assert "| Utilisation | 54.6 % |" in text
    for cell in ("slice_fill", "slice_inv_x1", "slice_tgff_x1"):
        assert f"| {cell} |" in text
    assert "| ss | 14.700 | 0.600 |" in text


@pytest.mark.parametrize("case, message", [
    ("block_figures_garbled.txt", "is not a name and numbers"),
    ("block_figures_no_slack.txt", "no setup_slack_ss, hold_slack_ss"),
    ("absent.txt", "cannot be read"),
])
def test_garbled_or_missing_figures_fail(case, message):
    with pytest.raises(BlockError, match=message):
        read_figures(CASES / case)


def test_count_of_a_cell_with_no_lef_fails(tmp_path):
    figures = read_figures(CASES / "block_figures.txt")
    figures["cells_slice_none_x1"] = [1.0]
    with pytest.raises(BlockError, match="slice_none_x1"):
        summary(figures)


REGISTERS = ("slice_tgff_x1", "slice_frff_x1", "slice_dfrff_x1")


def entry(cell, pin, table, slew, load):
    library = parse_liberty((ROOT / "lib" / "hvslice_typ_3p30V_25C.lib").read_text())
    group = library.get_group("cell", cell).get_group("pin", pin) \
        .get_group("timing").get_group(table)
    slews = list(group.get_array("index_1")[0])
    loads = list(group.get_array("index_2")[0])
    return float(group.get_array("values")[slews.index(slew), loads.index(load)])


def at_no_slew(cell, table, load):
    """Clock-to-Q at a clock slew of 0, extrapolated from the table's first two slews
    as OpenSTA does."""
    first, second = (entry(cell, "Q", table, slew, load) for slew in (0.05, 0.1))
    return first - (second - first)


def test_built_setup_slack_matches_a_hand_calculation():
    """The worst setup path at tt is a register to an output port: the period
    less the uncertainty and the output delay of block/hk_regs.sdc, less the
    clock-to-Q of a register with its Q load between the port's 2.2 fF and
    20 fF, and on the sdo path one inverter more.  The clock is ideal, as no
    tree is built, so its slew at the registers is 0.  Every register drives a
    cfg port directly, so the worst slack is at most the period's budget less
    the slowest clock-to-Q at 2.2 fF."""
    assert BUILT.is_file(), f"{BUILT} is missing: run make block first"
    slack = read_figures(BUILT)["setup_slack_tt"][0]
    budget = 20.0 - 0.25 - 4.0
    tables = ("cell_rise", "cell_fall")
    fastest_worst = max(at_no_slew(cell, table, 0.0022) for cell in REGISTERS for table in tables)
    slowest = max(entry(cell, "Q", table, 0.05, 0.02) for cell in REGISTERS for table in tables)
    inverter = max(entry("slice_inv_x1", "Y", table, 0.463, 0.005) for table in tables)
    assert budget - slowest - inverter <= slack <= budget - fastest_worst


# Listed miss (signoff/pending zeroflip:block:dfrff_q_load): the re-sized
# DFRFF's Q is capped at 5 fF by its write window at ss, and each of the
# eight in the chain drives a D pin of 5.6 fF and a 2.2 fF port.
@pytest.mark.xfail(strict=True, reason="the re-sized DFRFF's 5 fF Q cap is under one D pin "
                                       "and a port (signoff/pending)")
def test_built_block_loads_no_output_past_its_max_capacitance():
    """By hand, the heaviest Q in the chain drives one D pin (at most 5.6 fF),
    one inverter (5.7 fF) and a 2.2 fF port, about 13 fF with its wire, so
    OpenSTA must count no violation at a cap that the library can use."""
    figures = read_figures(BUILT)
    assert figures["max_cap_violations"] == [0.0]
    assert figures["cells_slice_dfrff_x1"] == [8.0]
