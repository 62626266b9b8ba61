# ============================================================================
# test_seu_report.py        upset report tables from the strike benches
# ============================================================================

import pytest

from seu.qcrit import STORAGE_NODES
from seu.report_upset import (ReportError, bulk_report, cell_text, read_figures, read_nodes,
                              read_table, read_times, read_traces, report, stack_ratios, stack_rows,
                              weakest)
from seu.spacing import Pair

HEADER = "cell,corner,phase,stored,node,level,sense,floating,qcrit_fc\n"


def nodes_file(tmp_path, body, name="nodes.csv"):
    path = tmp_path / name
    path.write_text(HEADER + body)
    return path


def line(cell, phase, stored, node, charge, sense="discharge", floating=0, level=3.3):
    return f"{cell},tt,{phase},{stored},{node},{level},{sense},{floating},{charge}\n"


# ---------------------------------------------------------------- least per phase
@pytest.mark.parametrize("first, second", [(35.2, 36.9), (36.9, 35.2)])
def test_weakest_takes_the_least_in_either_order(tmp_path, first, second):
    body = line("c", 0, 0, "s1", first) + line("c", 0, 1, "m1", second)
    charge, node, stored = weakest(read_nodes(nodes_file(tmp_path, body)), 0)
    assert charge == 35.2 and (node, stored) == (("s1", 0) if first == 35.2 else ("m1", 1))


def test_held_counts_at_the_top_and_immune_not_at_all(tmp_path):
    body = (line("c", 1, 0, "m1", "held") + line("c", 1, 0, "mb", "immune", "none")
            + line("c", 1, 1, "m2", "held"))
    assert weakest(read_nodes(nodes_file(tmp_path, body)), 1)[0] == 1000.0
    with pytest.raises(ReportError, match="no search at CLK = 0"):
        weakest(read_nodes(nodes_file(tmp_path, body)), 0)


def test_map_entry_takes_the_least_sense_and_marks_floating():
    assert cell_text([(48.0, True), (31.0, True)]) == "31.0 (f)"
    assert cell_text([(None, False)]) == "held"
    assert cell_text([("immune", False)]) == "no strike"
    assert cell_text([]) == "-"


@pytest.mark.parametrize("body, message", [
    ("", "no searches"),
    (line("c", 0, 0, "cn", "lots"), "line 2: cannot be read"),
    (line("c", "zero", 0, "cn", 50), "line 2: cannot be read"),
    (line("c", 0, 0, "cn", 1500), "outside the search"),
    (line("c", 0, 0, "cn", 50, floating=2), "neither 0 nor 1"),
])
def test_garbled_or_empty_nodes_fail(tmp_path, body, message):
    with pytest.raises(ReportError, match=message):
        read_nodes(nodes_file(tmp_path, body))


def test_missing_nodes_file_fails(tmp_path):
    with pytest.raises(ReportError, match="absent.csv"):
        read_nodes(tmp_path / "absent.csv")


# ---------------------------------------------------------------- bench output
def test_figures_are_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("tgff_least_clk0_fc = 36.19\nnoise line\nmap_cpu_minutes = 2.9\n")
    assert read_figures(path) == {"tgff_least_clk0_fc": 36.19, "map_cpu_minutes": 2.9}
    path.write_text("tgff_least_clk0_fc = fast\n")
    with pytest.raises(ReportError, match="not a number"):
        read_figures(path)
    path.write_text("nothing\n")
    with pytest.raises(ReportError, match="no figures"):
        read_figures(path)


@pytest.mark.parametrize("text, message", [
    ("", "no timed search"),
    ("slice_tgff_x1 cn history 5.0\n", "is not cell, node, start, wall and CPU"),
    ("slice_tgff_x1 cn history 5.0 fast\n", "is not cell, node, start, wall and CPU"),
    ("slice_tgff_x1 cn history 5.0 0\n", "is not cell, node, start, wall and CPU"),
    ("slice_tgff_x1 cn history 5.0 4.0 extra\n", "is not cell, node, start, wall and CPU"),
])
def test_garbled_or_empty_times_fail(tmp_path, text, message):
    path = tmp_path / "times.txt"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        read_times(path)


def test_traces_without_runs_fail(tmp_path):
    path = tmp_path / "traces.csv"
    path.write_text("cell,stored\n")
    with pytest.raises(ReportError, match="no traced runs"):
        read_traces(path)


# ---------------------------------------------------------------- report
def fake_maps(tmp_path):
    """Each cell's m1 at 30 fC times its index at CLK = 1, s1 at 40 fC at CLK = 0."""
    maps = {}
    for corner in ("tt", "ss"):
        for index, cell in enumerate(STORAGE_NODES, 1):
            body = (line(cell, 0, 0, "s1", 40.0 * index) + line(cell, 1, 1, "m1", 30.0 * index)
                    + line(cell, 0, 1, "mf", "held", "charge", 1, 0.36))
            maps[(corner, cell)] = read_nodes(nodes_file(tmp_path, body, f"{corner}_{cell}.csv"))
    names = [f"{cell.removeprefix('slice_').removesuffix('_x1')}_tf{tau}_clk{phase}_fc"
             for cell in STORAGE_NODES for tau in (20, 150) for phase in (0, 1)]
    maps["figures"] = {corner: {**{name: 25.0 for name in names}, "map_cpu_minutes": 2.5}
                       for corner in ("tt", "ss")}
    return maps


def test_report_sets_each_claim_over_the_tgff_in_its_corner(tmp_path):
    filters = {corner: {"inverter_pair_ns": 0.128, **{
        f"{name}_{kind}": value for name in ("frff_m2_clk1", "dfrff_m2_clk1", "dfrff_s2_clk0",
                                             "ggff_m2_clk1", "ggff_s2_clk0")
        for kind, value in (("filter_ns", 0.25), ("held", 0), ("over_inverters", 1.95))}}
        for corner in ("tt", "ss")}
    traces = [{"cell": "slice_dfrff_x1", "stored": "1", "qcrit_fc": "34.75", "struck_fc": "38.23",
               "m1_ps": "24.1", "m2_ps": "134.5", "mf_ps": "83.9", "sf_ps": "563.9",
               "q_ps": "405.3", "neither_from_ps": "134.5", "neither_to_ps": "563.9"}]
    text = report(fake_maps(tmp_path), filters, traces,
                  [("slice_tgff_x1", "cn", "history", 4.3, 4.2)], "make upset")
    lines = text.splitlines()
    assert lines[0] == "<!-- Generated by seu/report_upset.py from the runs of make upset. -->"
    # the FRFF is the second cell listed (60 fC at CLK = 1) over the TGFF's 30 fC
    assert "| slice_frff_x1 at CLK = 1 over slice_tgff_x1 | 2.00 | 2.00 |" in lines
    assert "| slice_dfrff_x1 at CLK = 0 over slice_tgff_x1 | 3.00 | 3.00 |" in lines
    # the GGFF, fourth, is compared in both phases and claims nothing
    assert "| slice_ggff_x1 at CLK = 0 over slice_tgff_x1 | 4.00 | 4.00 |" in lines
    assert "| slice_ggff_x1 at CLK = 1 over slice_tgff_x1 | 4.00 | 4.00 |" in lines
    assert "| GGFF slave, s2 at CLK = 0 | 0.250 | 1.95 | 0.250 | 1.95 |" in lines
    assert "| slice_tgff_x1 | tt | 40.0 | s1, 0 | 30.0 | m1, 1 |" in lines
    assert "| slice_tgff_x1 | tt | 0 | 1 | mf | 0.36 | charge | held |" in lines
    assert "| 134.5 to 563.9 |" in text
    assert "| FRFF master, m2 at CLK = 1 | 0.250 | 1.95 | 0.250 | 1.95 |" in lines


def test_report_without_a_filter_figure_fails(tmp_path):
    with pytest.raises(ReportError, match="no figure frff_m2_clk1_filter_ns"):
        report(fake_maps(tmp_path), {"tt": {"x": 1.0}, "ss": {"x": 1.0}}, [],
               [("c", "cn", "history", 1.0, 1.0)], "run")


# ---------------------------------------------------------------- bulk strikes
STACK_HEADER = "cell,stack,phase,stored,strike,nodes,level,floating,qcrit_fc,drains_um\n"


def stacks_file(tmp_path, body):
    path = tmp_path / "stacks.csv"
    path.write_text(STACK_HEADER + body)
    return read_table(path, ("cell", "stack", "phase", "stored", "strike", "qcrit_fc",
                             "drains_um"))


def stack_body(both="220.5"):
    return ("slice_dfrff_x1,master_n,1,0,output,mf,3.3,0,133.1,0.450\n"
            "slice_dfrff_x1,master_n,1,0,inner,ma,0.4,1,held,0.450\n"
            f"slice_dfrff_x1,master_n,1,0,both,mf+ma,3.3,0,{both},0.450\n")


def test_stack_rows_give_the_three_strikes_beside_the_spacing(tmp_path):
    rows = stack_rows(stacks_file(tmp_path, stack_body()))
    assert rows == ["| slice_dfrff_x1 | master n | CLK = 1, Q = 0 | 133.1 | held | 220.5 | 0.450 |"]


@pytest.mark.parametrize("body, message", [
    (stack_body().splitlines(keepends=True)[0], "lacks a strike"),
    (stack_body("1500"), "outside the search"),
    (stack_body("lots"), "no charge"),
    (stack_body().replace("both,", "twice,"), "none of"),
])
def test_incomplete_or_garbled_stack_tables_fail(tmp_path, body, message):
    with pytest.raises(ReportError, match=message):
        stack_rows(stacks_file(tmp_path, body))


def test_empty_or_short_tables_fail(tmp_path):
    with pytest.raises(ReportError, match="no rows"):
        stacks_file(tmp_path, "")
    with pytest.raises(ReportError, match="line 2: cannot be read"):
        stacks_file(tmp_path, "slice_dfrff_x1,master_n,1,0,output\n")


def test_bulk_report_sets_pairs_beside_their_nodes_and_the_window_beside_the_map(tmp_path):
    pair, other = Pair("n+", "m1", "mf", 0.45), Pair("n+", "mf", "ma", 0.45)
    figures = {"dfrff_pair_m1_mf_n_least_fc": 99.55, "dfrff_pair_m1_mf_n_first_fc": 88.17,
               "dfrff_pair_m1_mf_n_second_fc": 133.05, "dfrff_pair_mf_ma_n_struck": 0}
    windows = {corner: {"window_strike_ns": 0.9, "dfrff_m1_write1_fc": 10.32,
                        "dfrff_m1_write0_fc": 25.66, "dfrff_m1_map_clk1_fc": 88.17,
                        "dfrff_m1_window_over_map": 0.117} for corner in ("tt", "ss")}
    for corner in ("tt", "ss"):
        windows[corner].update({"tgff_m1_write1_fc": 37.94, "tgff_m1_write0_fc": 37.94,
                                "tgff_m1_map_clk1_fc": 37.94, "frff_m1_write1_fc": 51.40,
                                "frff_m1_write0_fc": 50.37, "frff_m1_map_clk1_fc": 52.80,
                                "frff_m1_window_over_tgff": 1.328,
                                "dfrff_m1_window_over_tgff": 0.272})
    text = bulk_report(stacks_file(tmp_path, stack_body()),
                       {"slice_dfrff_x1": ([pair, other], [pair, other])}, figures, windows,
                       {"pairs at tt": 7.08}, "run")
    lines = text.splitlines()
    assert "| slice_dfrff_x1 | n+ | m1, mf | 0.450 | 99.5 | 88.2 | 133.1 |" in lines
    assert "| slice_dfrff_x1 | n+ | mf, ma | 0.450 | no strike | - | - |" in lines
    assert "| m1, mf | 0.450 | - | n+ |" in lines
    assert "| tt | 0.90 | 10.3 | 25.7 | 88.2 | 0.117 |" in lines
    assert "| tt | slice_tgff_x1 | 37.9 | 37.9 | 37.9 | 1.000 |" in lines
    assert "| ss | slice_frff_x1 | 51.4 | 50.4 | 52.8 | 1.328 |" in lines
    assert "| tt | slice_dfrff_x1 | 10.3 | 25.7 | 88.2 | 0.272 |" in lines
    assert "7.08 CPU-minutes (pairs at tt)" in text


def test_bulk_report_without_the_tgff_window_fails(tmp_path):
    windows = {corner: {"window_strike_ns": 0.9, "dfrff_m1_write1_fc": 10.32,
                        "dfrff_m1_write0_fc": 25.66, "dfrff_m1_map_clk1_fc": 88.17,
                        "dfrff_m1_window_over_map": 0.117} for corner in ("tt", "ss")}
    with pytest.raises(ReportError, match="no figure tgff_m1_write1_fc"):
        bulk_report(stacks_file(tmp_path, stack_body()), {}, {}, windows, {}, "run")


def test_bulk_report_without_a_window_figure_fails(tmp_path):
    with pytest.raises(ReportError, match="no figure dfrff_m1_write1_fc"):
        bulk_report(stacks_file(tmp_path, stack_body()), {}, {},
                    {corner: {"window_strike_ns": 0.9} for corner in ("tt", "ss")}, {}, "run")


@pytest.mark.parametrize("first, second", [("220.5", "held"), ("held", "220.5")])
def test_stack_ratios_take_the_least_and_greatest_in_either_order(tmp_path, first, second):
    body = (stack_body(first) + stack_body(second).replace("master_n,1,0", "slave_p,0,0"))
    shared, inner = stack_ratios(stacks_file(tmp_path, body))
    assert shared == (pytest.approx(220.5 / 133.1), pytest.approx(1000 / 133.1))
    assert inner == pytest.approx(1000 / 133.1)


def test_stack_ratios_without_a_shared_strike_fail(tmp_path):
    with pytest.raises(ReportError, match="no stack was struck"):
        stack_ratios(stacks_file(tmp_path, stack_body().splitlines(keepends=True)[0]))
