# ============================================================================
# test_seu_sweep.py         sizing sweep: schematic, area, choice and failure
# ============================================================================

from pathlib import Path

import pytest

from seu import qcrit, sweep_sizes
from seu.sweep_sizes import MINIMUM, SweepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def point(**changes):
    return {**MINIMUM, **changes}


# ---------------------------------------------------------------- grid
def test_grid_holds_64_points_with_the_minimum_once():
    found = sweep_sizes.points()
    assert len(found) == 64
    assert found.count(MINIMUM) == 1


# ---------------------------------------------------------------- schematic
def test_sized_schematic_changes_only_the_named_devices():
    text = (ROOT / "cells/slice_dfrff_x1/slice_dfrff_x1.spice").read_text()
    lines = {line.split()[0]: line for line in
             sweep_sizes.sized(text, "slice_dfrff_x1", point(master_l=0.9, guard=2)).splitlines()
             if line.startswith("X")}
    assert len(lines) == 32
    assert "l=0.9u" in lines["XMN4"] and "m=1" in lines["XMN4"]
    assert "l=0.45u" in lines["XMN8"]
    for name in ("XMN5", "XMN12", "XMP5", "XMP12", "XMN9", "XMN13", "XMP9", "XMP13"):
        assert "m=2" in lines[name] and "l=0.45u" in lines[name]
    for name in ("XMN0", "XMN6", "XMN2", "XMN14"):
        assert "m=1" in lines[name] and "l=0.45u" in lines[name]


def test_sized_schematic_without_a_named_device_fails():
    text = (ROOT / "cells/slice_tgff_x1/slice_tgff_x1.spice").read_text()
    with pytest.raises(SweepError, match="MN10"):
        sweep_sizes.sized(text.replace("MN10", "MN99"), "slice_tgff_x1", MINIMUM)


# ---------------------------------------------------------------- area
@pytest.mark.parametrize("cell, sites", [("slice_tgff_x1", 24), ("slice_frff_x1", 26),
                                         ("slice_dfrff_x1", 31)])
def test_minimum_points_are_the_drawn_widths(cell, sites):
    assert sweep_sizes.area_sites(cell, MINIMUM) == sites


def test_area_of_one_point_against_a_count_by_hand():
    # DFRFF with the master forward inverter at 0.9 um and guard gates of two
    # fingers: strips of 1, 12 and 3 gates, and an added strip of 4 guard gates.
    #   1 gate:   0.68 + 0.45                         =  1.13
    #   12 gates: 0.68 + 11 x 0.45 + 0.90 + 11 x 0.38 = 10.71
    #   3 gates:  0.68 + 3 x 0.45 + 2 x 0.38          =  2.79
    #   4 gates:  0.68 + 4 x 0.45 + 3 x 0.38          =  3.62
    # 0.24 of margins and 3 x 0.21 between the strips give 19.12 um, 39.8 sites.
    assert sweep_sizes.area_sites("slice_dfrff_x1", point(master_l=0.9, guard=2)) == 40


def test_unknown_finger_count_fails():
    with pytest.raises(SweepError, match="clock"):
        sweep_sizes.area_sites("slice_tgff_x1", point(clock=3))


# ---------------------------------------------------------------- choice
def record(cell, sites, clk0, clk1, delay=0.5, status="ok"):
    return {"cell": cell, "sites": sites, "status": status, "least_clk0_fc": clk0, "least_clk1_fc": clk1,
            "clk_to_q_rise_ns": delay, "clk_to_q_fall_ns": delay, **MINIMUM}


BASE = record("slice_tgff_x1", 24, 30.0, 35.0)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_smaller_of_two_passing_points(order):
    small = record("slice_dfrff_x1", 31, 61.0, 71.0)
    large = record("slice_dfrff_x1", 34, 90.0, 95.0)
    chosen, meets = sweep_sizes.pick([small, large][::order], "slice_dfrff_x1", BASE)
    assert chosen is small and meets


@pytest.mark.parametrize("order", [1, -1])
def test_pick_needs_every_claimed_phase(order):
    one_phase = record("slice_dfrff_x1", 31, 59.0, 90.0)
    both = record("slice_dfrff_x1", 33, 60.0, 70.0)
    chosen, meets = sweep_sizes.pick([one_phase, both][::order], "slice_dfrff_x1", BASE)
    assert chosen is both and meets


@pytest.mark.parametrize("order", [1, -1])
def test_pick_with_no_passing_point_takes_the_highest_charge(order):
    low = record("slice_frff_x1", 26, None, 40.0)
    high = record("slice_frff_x1", 27, None, 55.0)
    chosen, meets = sweep_sizes.pick([low, high][::order], "slice_frff_x1", BASE, 27)
    assert chosen is high and not meets


def test_pick_keeps_inside_the_area_limit():
    inside = record("slice_frff_x1", 27, None, 40.0)
    outside = record("slice_frff_x1", 28, None, 80.0)
    chosen, meets = sweep_sizes.pick([outside, inside], "slice_frff_x1", BASE, 27)
    assert chosen is inside and not meets


def test_frff_limit_is_27_sites_of_a_24_site_tgff():
    assert sweep_sizes.limit_sites("slice_frff_x1", 24) == 27
    assert sweep_sizes.limit_sites("slice_dfrff_x1", 24) is None


@pytest.mark.parametrize("order", [1, -1])
def test_front_drops_a_beaten_point(order):
    better = record("slice_tgff_x1", 26, 40.0, 45.0)
    beaten = record("slice_tgff_x1", 27, 39.0, 44.0)
    larger = record("slice_tgff_x1", 30, 50.0, 52.0)
    kept = sweep_sizes.front([better, beaten, larger][::order], (0, 1))
    assert kept == [better, larger]


@pytest.mark.parametrize("order", [1, -1])
def test_best_within_an_area(order):
    records = [record("slice_tgff_x1", 26, 40.0, 45.0), record("slice_tgff_x1", 30, 50.0, 52.0)]
    assert sweep_sizes.best_within(records[::order], (1,), 29) == 45.0
    assert sweep_sizes.best_within(records[::order], (1,), 30) == 52.0


def test_best_within_no_point_fails():
    with pytest.raises(SweepError):
        sweep_sizes.best_within([BASE], (1,), 23)


# ---------------------------------------------------------------- agreement
@pytest.mark.parametrize("swept, extracted", [(110.0, 100.0), (90.0, 100.0)])
def test_agreement_at_ten_percent_stands(swept, extracted):
    assert abs(sweep_sizes.agreement(swept, extracted)) == pytest.approx(0.10)


@pytest.mark.parametrize("swept, extracted", [(110.2, 100.0), (89.8, 100.0)])
def test_agreement_past_ten_percent_fails(swept, extracted):
    with pytest.raises(SweepError, match="past 10%"):
        sweep_sizes.agreement(swept, extracted)


# ---------------------------------------------------------------- points table
def test_points_table_reads():
    records = sweep_sizes.read_points(CASES / "sweep_points.csv")
    assert [record["cell"] for record in records] == ["slice_tgff_x1", "slice_frff_x1"]
    assert records[1]["least_clk0_fc"] is None and records[1]["least_clk1_fc"] == 35.5


@pytest.mark.parametrize("name", ["sweep_points_garbled.csv", "sweep_points_no_charge.csv",
                                  "absent.csv"])
def test_bad_points_table_fails(name):
    with pytest.raises(SweepError):
        sweep_sizes.read_points(CASES / name)


# ---------------------------------------------------------------- a failing point
def faked(monkeypatch, tmp_path, second, error):
    """Sweep of two points with the searches faked; the second fails with error."""
    monkeypatch.setattr(sweep_sizes, "points", lambda: [MINIMUM, second])
    monkeypatch.setattr(sweep_sizes, "ROOT", tmp_path)
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    failing = sweep_sizes.label(second)

    def fake_map(cells, netlists, header_path, vdd, folder, workers, phases, loads):
        assert loads
        if failing in str(folder):
            raise error
        return {cells[0]: []}

    monkeypatch.setattr(qcrit, "map_cells", fake_map)
    monkeypatch.setattr(sweep_sizes, "least_by_phase", lambda mapped, phases:
                        {phase: (40.0, "m1") for phase in phases})
    monkeypatch.setattr(sweep_sizes, "timing", lambda cell, corner, folder: {
        "clk_to_q_rise": 0.5, "clk_to_q_fall": 0.5, "setup_rise": 0.1, "setup_fall": 0.1,
        "clk_pf": 0.004})
    return tmp_path / "points.csv"


def test_point_whose_search_fails_fails_the_sweep(tmp_path, monkeypatch):
    out = faked(monkeypatch, tmp_path, point(clock=2),
                qcrit.QcritError("the search printed 3 steps, not 10"))
    with pytest.raises(SweepError, match="m0.45_s0.45_f1_g1_b1_c2"):
        sweep_sizes.sweep(["slice_tgff_x1"], out, 2)
    assert not out.exists()


def test_unsettled_point_is_kept_and_never_chosen(tmp_path, monkeypatch):
    out = faked(monkeypatch, tmp_path, point(guard=2),
                qcrit.Unsettled("clk0_q1: Q is 3.300 V after the following phase"))
    sweep_sizes.sweep(["slice_dfrff_x1"], out, 2)
    records = sweep_sizes.read_points(out)
    assert [record["status"][:10] for record in records] == ["ok", "unsettled:"]
    chosen, meets = sweep_sizes.pick(records, "slice_dfrff_x1", BASE)
    assert chosen["guard"] == 1 and meets is False


# ---------------------------------------------------------------- timing against Liberty
# The sweep's timing runs on the extracted TGFF must give the committed
# Liberty's figures, which the characteriser took from other runs of the
# same netlist: clock-to-Q of each edge, setup of each data edge and the CLK
# pin capacitance.
def liberty_value(cell, pin, timing_type, table, first, second):
    from liberty.parser import parse_liberty
    library = parse_liberty((ROOT / "lib" / "hvslice_typ_3p30V_25C.lib").read_text())
    group = library.get_group("cell", cell).get_group("pin", pin)
    for timing in group.get_groups("timing"):
        if str(timing["timing_type"]).strip('"') == timing_type:
            values = timing.get_group(table)
            rows = list(values.get_array("index_1")[0])
            columns = list(values.get_array("index_2")[0])
            return float(values.get_array("values")[rows.index(first), columns.index(second)])
    raise AssertionError(f"no {timing_type or 'delay'} timing on {cell} {pin}")


def test_sweep_timing_matches_the_liberty(tmp_path):
    from char.cells import load
    from char.spice import corners
    from liberty.parser import parse_liberty

    cell = load("slice_tgff_x1")
    figures = sweep_sizes.timing(cell, corners()["tt"], tmp_path)
    for edge in ("rise", "fall"):
        stated = liberty_value("slice_tgff_x1", "Q", "rising_edge", f"cell_{edge}", 0.463, 0.0022)
        assert figures[f"clk_to_q_{edge}"] == pytest.approx(stated, abs=0.002), edge
        stated = liberty_value("slice_tgff_x1", "D", "setup_rising", f"{edge}_constraint",
                               0.463, 0.463)
        assert figures[f"setup_{edge}"] == pytest.approx(stated, abs=0.002), edge
    library = parse_liberty((ROOT / "lib" / "hvslice_typ_3p30V_25C.lib").read_text())
    stated = float(library.get_group("cell", "slice_tgff_x1").get_group("pin", "CLK")["capacitance"])
    assert figures["clk_pf"] == pytest.approx(stated, rel=0.01)


# ---------------------------------------------------------------- report
def report_records():
    tgff = [record("slice_tgff_x1", 24, 33.0, 37.0), record("slice_tgff_x1", 29, 45.0, 50.0)]
    tgff[1]["guard"] = 2
    frff = [record("slice_frff_x1", 26, None, 34.0), record("slice_frff_x1", 27, None, 45.0)]
    frff[1]["master_l"] = 0.9
    dfrff = [record("slice_dfrff_x1", 30, 33.0, 34.0), record("slice_dfrff_x1", 43, 67.0, 76.0)]
    dfrff[1]["guard"] = 2
    for each in tgff + frff + dfrff:
        each.update({"setup_rise_ns": 0.1, "setup_fall_ns": 0.1, "clk_pf": 0.004,
                     "node_clk0": "s1", "node_clk1": "m1"})
    return tgff + frff + dfrff


FIGURES = {"tgff_least_clk0_fc": 34.0, "tgff_least_clk1_fc": 38.0, "frff_least_clk1_fc": 47.0,
           "dfrff_least_clk0_fc": 70.0, "dfrff_least_clk1_fc": 80.0, "ggff_least_clk0_fc": 40.0,
           "ggff_least_clk1_fc": 55.0}


def test_report_picks_splits_and_checks(monkeypatch):
    monkeypatch.setattr(sweep_sizes, "points", lambda: [MINIMUM, point(guard=2)])
    text, misses = sweep_sizes.report(report_records(), FIGURES, "a test")
    assert misses == []
    # the DFRFF's 67 fC over the minimum TGFF's 33 fC, and over 45 fC at 29 sites
    assert "| slice_dfrff_x1 at CLK = 0 | 33.0 | 45.0 | 67.0 | 1.36 | 1.49 |" in text
    assert "slice_frff_x1 | L 0.9/0.45" in text and "| 27 | 1.125 |" in text


def test_report_lists_a_point_past_ten_percent_of_the_extracted_cell(monkeypatch):
    monkeypatch.setattr(sweep_sizes, "points", lambda: [MINIMUM, point(guard=2)])
    text, misses = sweep_sizes.report(report_records(), {**FIGURES, "dfrff_least_clk0_fc": 88.0},
                                      "a test")
    assert len(misses) == 1 and misses[0].startswith("slice_dfrff_x1")
    assert "| slice_dfrff_x1 | CLK = 0 and CLK = 1 | 67.0 | 80.0 | -16.2% | no |" in text


def test_report_without_an_extracted_figure_fails(monkeypatch):
    monkeypatch.setattr(sweep_sizes, "points", lambda: [MINIMUM, point(guard=2)])
    figures = dict(FIGURES)
    del figures["frff_least_clk1_fc"]
    with pytest.raises(SweepError, match="frff_least_clk1_fc"):
        sweep_sizes.report(report_records(), figures, "a test")


# 37 sites take the 29-site TGFF (45 and 50 fC), 28 sites only the 24-site one
# (33 and 37 fC); the GGFF's 40 and 55 fC against the minimum's 34 and 38 fC
@pytest.mark.parametrize("sites, rows", [
    (37, ["| slice_ggff_x1 | 37 | CLK = 0 | 40.0 | 34.0 | 45.0 | 1.18 | 0.89 |",
          "| slice_ggff_x1 | 37 | CLK = 1 | 55.0 | 38.0 | 50.0 | 1.45 | 1.10 |"]),
    (28, ["| slice_ggff_x1 | 28 | CLK = 0 | 40.0 | 34.0 | 33.0 | 1.18 | 1.21 |",
          "| slice_ggff_x1 | 28 | CLK = 1 | 55.0 | 38.0 | 37.0 | 1.45 | 1.49 |"]),
])
def test_report_sets_the_comparison_cell_beside_the_tgff_of_its_width(monkeypatch, sites, rows):
    monkeypatch.setattr(sweep_sizes, "points", lambda: [MINIMUM, point(guard=2)])
    monkeypatch.setattr(sweep_sizes, "comparison_sites", lambda cell: sites)
    text, _ = sweep_sizes.report(report_records(), FIGURES, "a test")
    for row in rows:
        assert row in text.splitlines()


def test_report_without_the_comparison_figure_fails(monkeypatch):
    monkeypatch.setattr(sweep_sizes, "points", lambda: [MINIMUM, point(guard=2)])
    figures = dict(FIGURES)
    del figures["ggff_least_clk1_fc"]
    with pytest.raises(SweepError, match="ggff_least_clk1_fc"):
        sweep_sizes.report(report_records(), figures, "a test")


def test_comparison_sites_missing_or_garbled_fail(tmp_path):
    with pytest.raises(SweepError):
        sweep_sizes.comparison_sites("slice_x", tmp_path)
    folder = tmp_path / "cells" / "slice_x"
    folder.mkdir(parents=True)
    (folder / "slice_x.toml").write_text('sites = "many"\n')
    with pytest.raises(SweepError, match="not a whole number"):
        sweep_sizes.comparison_sites("slice_x", tmp_path)
    (folder / "slice_x.toml").write_text("sites = 37\n")
    assert sweep_sizes.comparison_sites("slice_x", tmp_path) == 37
