# ============================================================================
# test_report_block.py      routed block report and its figures
# ============================================================================

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from report_block import BlockError, read_clock, read_figures, report, summary

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BUILT = ROOT / "build" / "block" / "figures.txt"
CLOCK = CASES / "block_clock_tt.rpt"


def case_clocks():
    return {"tt": read_clock(CLOCK), "ss": read_clock(CLOCK)}


def test_utilisation_is_logic_area_over_core_by_hand():
    block = summary(read_figures(CASES / "block_figures.txt"))
    # 16 x 11.52 x 5.46 and 3 x 1.44 x 5.46 over 43.2 x 43.68 um
    assert block["logic_area"] == pytest.approx(16 * 62.8992 + 3 * 7.8624, rel=1e-6)
    assert block["utilisation"] == pytest.approx(1029.9744 / 1886.976, rel=1e-6)
    assert block["filled"] == pytest.approx(1.0, rel=1e-6)


def test_report_names_the_run_and_every_cell():
    text = report(read_figures(CASES / "block_figures.txt"), case_clocks(),
                  "make block at commit abc1234")
    assert "make block at commit abc1234" in text
    assert "3 buffers in all, the most that one drives being 8 pins" in text
    assert "| tt | rise | 0.481 | 0.515 | 0.033 |" in text
    assert "| ss | fall | 0.533 | 0.568 | 0.035 |" in text
    assert "| Utilisation | 54.6 % |" in text
    for cell in ("slice_fill", "slice_inv_x1", "slice_tgff_x1"):
        assert f"| {cell} |" in text
    assert "| ss | 14.700 | 0.600 |" in text


def test_endcaps_fill_the_core_but_are_no_logic():
    figures = read_figures(CASES / "block_figures.txt")
    plain = summary(figures)
    capped = summary({**figures, "cells_slice_tap": [24.0]})
    tap = 0.48 * 5.46
    assert capped["logic_area"] == pytest.approx(plain["logic_area"])
    assert capped["filled"] - plain["filled"] == pytest.approx(24 * tap / (43.2 * 43.68))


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


def test_clock_latency_brackets_a_path_read_by_hand():
    """The path report in the same file, read by hand: the clock rises at
    clk, clkbuf_0_clk/X at 0.257 ns, clkbuf_2_1__f_clk/X at 0.235 ns more,
    and 0.003 ns of wire to stage[23]'s CLK, 0.495 ns in all.  That sink's
    rising insertion delay lies between the least and the greatest, and
    outside the falling ones, so a swapped edge or a halved figure shows."""
    by_hand = 0.257 + 0.235 + 0.003
    clock = read_clock(CLOCK)
    least, greatest, skew = clock["rise"]
    assert least <= by_hand <= greatest
    assert not clock["fall"][0] <= by_hand <= clock["fall"][1]
    assert (least, greatest) == (0.481, 0.515)
    assert skew == pytest.approx(greatest - least, abs=0.0015)
    assert clock["fall"] == (0.533, 0.568, 0.035)


@pytest.mark.parametrize("case, message", [
    ("block_clock_garbled.rpt", "0.481ns .* is not a line of a clock latency report"),
    ("block_clock_no_fall.rpt", "no fall latency"),
    ("block_clock_bad_skew.rpt", "rise skew 0.032 is not 0.515 less 0.481"),
    ("block_clock_no_latency.rpt", "rise section has no latency line"),
    ("absent.rpt", "cannot be read"),
])
def test_garbled_or_missing_clock_report_fails(case, message):
    with pytest.raises(BlockError, match=message):
        read_clock(CASES / case)


def test_figures_without_the_clock_tree_fail(tmp_path):
    text = (CASES / "block_figures.txt").read_text()
    figures = tmp_path / "figures.txt"
    figures.write_text("".join(line + "\n" for line in text.splitlines()
                               if not line.startswith("clock_fanout")))
    with pytest.raises(BlockError, match="no clock_fanout"):
        read_figures(figures)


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
    clock's insertion delay to the register and its clock-to-Q with its Q
    load between the port's 2.2 fF and 20 fF, and on the sdo path one
    inverter more.  The insertion delay lies between the least and the
    greatest rising one of the built clock report, and clock-to-Q is at
    least its value at a clock slew of 0 and 2.2 fF and at most its value at
    0.463 ns, over twice the slew a leaf of the tree gives."""
    assert BUILT.is_file(), f"{BUILT} is missing: run make block first"
    slack = read_figures(BUILT)["setup_slack_tt"][0]
    least, greatest, _ = read_clock(BUILT.parent / "clock_tt.rpt")["rise"]
    budget = 20.0 - 0.25 - 4.0
    tables = ("cell_rise", "cell_fall")
    fastest_worst = max(at_no_slew(cell, table, 0.0022) for cell in REGISTERS for table in tables)
    slowest = max(entry(cell, "Q", table, 0.463, 0.02) for cell in REGISTERS for table in tables)
    inverter = max(entry("slice_inv_x1", "Y", table, 0.463, 0.005) for table in tables)
    assert budget - greatest - slowest - inverter <= slack <= budget - least - fastest_worst


def test_built_block_loads_no_output_past_its_max_capacitance():
    """By hand, the heaviest Q in the chain drives one D pin (at most 5.6 fF),
    one inverter (5.7 fF) and a 2.2 fF port, about 13 fF with its wire, so
    OpenSTA must count no violation at a cap that the library can use."""
    figures = read_figures(BUILT)
    assert figures["max_cap_violations"] == [0.0]
    assert figures["cells_slice_dfrff_x1"] == [8.0]
