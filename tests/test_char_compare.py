# ============================================================================
# test_char_compare.py      D-Q delay and power picks of the comparison
# ============================================================================

import pytest

from char.compare import GAPS, against, cell_figures, least_dq, misses, power_value, sweep_rows
from char.liberty import area_of
from char.spice import CharError


def sweep_text(delays):
    """ngspice output of a sweep over GAPS; None marks a gap that fails."""
    lines = []
    for gap, delay in zip(GAPS, delays):
        if delay is None:
            lines.append(f"dq {gap}e-9 0 -1")
        else:
            lines.append(f"dq {gap}e-9 1 {delay}e-9")
    return "\n".join(lines) + "\n"


def bowl(bottom, at, fails_from=None):
    """D-Q over GAPS falling to bottom at index at, then rising, failing from an index."""
    delays = [bottom + 0.01 * abs(index - at) for index in range(len(GAPS))]
    if fails_from is not None:
        delays[fails_from:] = [None] * (len(GAPS) - fails_from)
    return delays


# ---------------------------------------------------------------- D-Q sweep
def test_least_dq_is_the_bottom_of_the_passing_rows():
    assert least_dq(sweep_rows(sweep_text(bowl(0.7, 30, fails_from=35)))) == pytest.approx(0.7)


@pytest.mark.parametrize("first, second, expected", [(0.71, 0.70, 0.70), (0.70, 0.71, 0.70)])
def test_least_dq_takes_the_smaller_in_either_order(first, second, expected):
    delays = bowl(0.8, 20, fails_from=32)
    delays[20], delays[21] = first, second
    assert least_dq(sweep_rows(sweep_text(delays))) == pytest.approx(expected)


def test_rise_and_fall_give_the_greater_in_either_order():
    power = "power 3.6e-05\n"
    slow, fast = sweep_text(bowl(0.74, 30, 35)), sweep_text(bowl(0.71, 30, 35))
    for rise, fall in ((slow, fast), (fast, slow)):
        figures = cell_figures(rise, fall, power)
        assert figures["dq"] == pytest.approx(0.74)
        assert figures["power"] == pytest.approx(36.0)
    assert cell_figures(slow, fast, power)["rise"] == pytest.approx(0.74)


def test_sweep_failing_at_its_widest_gap_is_refused():
    delays = bowl(0.7, 30, fails_from=35)
    delays[0] = None
    with pytest.raises(CharError, match="not captured at the widest gap"):
        least_dq(sweep_rows(sweep_text(delays)))


def test_least_at_the_widest_gap_is_refused():
    with pytest.raises(CharError, match="widest gap: widen"):
        least_dq(sweep_rows(sweep_text(bowl(0.7, 0, fails_from=35))))


def test_least_at_the_narrowest_gap_is_refused():
    with pytest.raises(CharError, match="narrowest gap: extend"):
        least_dq(sweep_rows(sweep_text(bowl(0.7, len(GAPS) - 1))))


def test_least_one_row_before_the_narrowest_gap_is_taken():
    delays = bowl(0.7, len(GAPS) - 2)
    assert least_dq(sweep_rows(sweep_text(delays))) == pytest.approx(0.7)


@pytest.mark.parametrize("text, message", [
    (sweep_text(bowl(0.7, 30, 35)).replace(f"dq {GAPS[3]}e-9", "dq x"), "cannot read sweep row"),
    ("\n".join(sweep_text(bowl(0.7, 30, 35)).splitlines()[:-1]), "printed 90 rows, not 91"),
    ("", "printed 0 rows"),
    (sweep_text(bowl(0.7, 30, 35)).replace(f"dq {GAPS[4]}e-9", f"dq {GAPS[2]}e-9"),
     "do not narrow"),
])
def test_garbled_or_short_sweeps_are_refused(text, message):
    with pytest.raises(CharError, match=message):
        least_dq(sweep_rows(text))


def test_every_gap_failing_is_refused():
    with pytest.raises(CharError):
        least_dq(sweep_rows(sweep_text([None] * len(GAPS))))


# ---------------------------------------------------------------- power
def test_power_is_read_in_watts():
    assert power_value("x\npower 3.607e-05\n") == pytest.approx(3.607e-05)


@pytest.mark.parametrize("text, message", [
    ("", "printed 0 values"),
    ("power 1e-5\npower 2e-5\n", "printed 2 values"),
    ("power watts\n", "cannot read power row"),
    ("power -1e-6\n", "which no working cell draws"),
    ("power 0\n", "which no working cell draws"),
])
def test_missing_garbled_or_negative_power_is_refused(text, message):
    with pytest.raises(CharError, match=message):
        power_value(text)


# ---------------------------------------------------------------- goals
def figures(dq, power):
    return {"base": {"dq": 1.0, "power": 10.0}, "cell": {"dq": dq, "power": power}}


def test_ratio_at_its_goal_is_met_and_just_past_it_missed():
    papers = {"base": (1.0, 1.0), "cell": (1.06, 1.03)}
    assert misses(figures(1.06, 10.3), papers) == []
    assert misses(figures(1.0611, 10.3), papers) == ["cell D-Q delay (1.061 against 1.06)"]
    # judged at the three decimals printed
    assert misses(figures(1.06, 10.3049), papers) == []
    assert misses(figures(1.06, 10.306), papers) == ["cell power (1.031 against 1.03)"]
    assert misses(figures(1.07, 10.4), papers) == ["cell D-Q delay (1.070 against 1.06)",
                                                   "cell power (1.040 against 1.03)"]


def test_cell_without_a_paper_ratio_fails():
    with pytest.raises(CharError, match="no paper ratio"):
        misses(figures(1.0, 10.0), {"base": (1.0, 1.0), "cell": (None, 1.03)})


# ---------------------------------------------------------------- against a comparison cell
def test_cells_over_the_comparison_cell_by_hand():
    figures = {"slice_tgff_x1": {"dq": 0.70, "power": 35.0},
               "slice_ggff_x1": {"dq": 1.40, "power": 40.0},
               "slice_frff_x1": {"dq": 0.98, "power": 36.0}}
    papers = {"slice_tgff_x1": (1.0, 1.0, 1.0), "slice_ggff_x1": (2.20, 1.06, 1.47),
              "slice_frff_x1": (1.06, 1.03, None)}
    areas = {"slice_tgff_x1": 60.0, "slice_ggff_x1": 90.0, "slice_frff_x1": 66.0}
    rows = dict(against(figures, papers, areas, "slice_ggff_x1"))
    # FRFF: area 66/90, D-Q 0.98/1.40 against the paper's 1.06/2.20, power 36/40
    # against 1.03/1.06; the paper gives no FRFF area here
    (area_ratio, area_paper), (dq, dq_paper), (power, power_paper) = rows["slice_frff_x1"]
    assert area_ratio == pytest.approx(0.7333, abs=1e-4) and area_paper is None
    assert dq == pytest.approx(0.70) and dq_paper == pytest.approx(0.4818, abs=1e-4)
    assert power == pytest.approx(0.90) and power_paper == pytest.approx(0.9717, abs=1e-4)
    # the TGFF against the GGFF is the inverse of the GGFF's own ratios
    (area_ratio, area_paper), (dq, dq_paper), _ = rows["slice_tgff_x1"]
    assert area_ratio == pytest.approx(60 / 90) and area_paper == pytest.approx(1 / 1.47)
    assert dq == pytest.approx(0.5) and dq_paper == pytest.approx(1 / 2.20)
    assert "slice_ggff_x1" not in rows


def test_comparison_cell_has_no_goal():
    figures = {"base": {"dq": 1.0, "power": 10.0}, "slice_ggff_x1": {"dq": 3.0, "power": 20.0}}
    assert misses(figures, {"base": (1.0, 1.0), "slice_ggff_x1": (2.20, 1.06)}) == []


def test_area_from_a_missing_or_garbled_lef_fails(tmp_path):
    folder = tmp_path / "cells" / "slice_x"
    folder.mkdir(parents=True)
    with pytest.raises(CharError):
        area_of({"name": "slice_x"}, tmp_path)
    (folder / "slice_x.lef").write_text("MACRO slice_x\n  SIZE 1.0 5.46 ;\nEND slice_x\n")
    with pytest.raises(CharError, match="no SIZE"):
        area_of({"name": "slice_x"}, tmp_path)
    (folder / "slice_x.lef").write_text("MACRO slice_x\n  SIZE 1.44 BY 5.46 ;\nEND slice_x\n")
    assert area_of({"name": "slice_x"}, tmp_path) == pytest.approx(7.8624)
