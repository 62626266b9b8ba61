# ============================================================================
# test_count_devices.py     transistor counts of the schematics
# ============================================================================

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from count_devices import KIT_CDL, KIT_CELL, NetlistError, cell_counts, count, kit_count, report

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PAPER = Path(__file__).resolve().parent / "fixtures" / "paper_table1.toml"
CELLS = ["slice_inv_x1", "slice_buf_x2", "slice_nand2", "slice_tgff_x1", "slice_frff_x1",
         "slice_dfrff_x1", "slice_ggff_x1", "slice_tie", "slice_fill", "slice_tap"]
TGFF = "slice_tgff_x1"


def schematic(cell):
    return ROOT / "cells" / cell / f"{cell}.spice"


def description(cell):
    return tomllib.loads((ROOT / "cells" / cell / f"{cell}.toml").read_text())


def paper():
    return tomllib.loads(PAPER.read_text())


# ---------------------------------------------------------------- library schematics
@pytest.mark.parametrize("cell, nmos, pmos", [
    ("slice_tgff_x1", 12, 12),
    ("slice_frff_x1", 13, 13),
    ("slice_dfrff_x1", 16, 16),
    ("slice_ggff_x1", 18, 18),
    ("slice_nand2",   2,  2),
    ("slice_inv_x1",  1,  1),
    ("slice_buf_x2",  2,  2),
    ("slice_tie",     2,  2),
    ("slice_fill",    0,  0),
    ("slice_tap",     0,  0),
])
def test_schematic_count(cell, nmos, pmos):
    assert count(schematic(cell)) == {cell: {"sg13_hv_nmos": nmos, "sg13_hv_pmos": pmos}}


@pytest.mark.parametrize("cell, total", [
    ("slice_tgff_x1", 24),
    ("slice_frff_x1", 26),
    ("slice_dfrff_x1", 32),
    ("slice_ggff_x1", 36),
    ("slice_nand2",   4),
    ("slice_inv_x1",  2),
    ("slice_buf_x2",  4),
    ("slice_tie",     4),
    ("slice_fill",    0),
    ("slice_tap",     0),
])
def test_schematic_agrees_with_description(cell, total):
    drawn, described, _ = cell_counts(cell)
    assert drawn == described == total


def test_transistor_report_matches_committed(tmp_path):
    out = tmp_path / "transistors.md"
    result = subprocess.run([sys.executable, "scripts/count_devices.py", str(out), *CELLS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "reports" / "transistors.md").read_text()


# ---------------------------------------------------------------- paper table
def test_paper_table_rows():
    table = paper()
    assert {name: (row["transistors"], row["area"]) for name, row in table.items()} == {
        "TGFF":  (24, 1.00),
        "FRFF":  (26, 1.06),
        "DFRFF": (30, 1.18),
        "GGFF":  (36, 1.47),
    }


@pytest.mark.parametrize("cell, row", [("slice_tgff_x1", "TGFF"), ("slice_frff_x1", "FRFF"),
                                       ("slice_dfrff_x1", "DFRFF")])
def test_descriptions_quote_the_paper(cell, row):
    quoted, table = description(cell), paper()[row]
    assert (quoted["paper_count"], quoted["paper_area"], quoted["paper_dq"],
            quoted["paper_power"]) == (table["transistors"], table["area"], table["dq"],
                                       table["power"])


def test_tgff_schematic_matches_the_paper():
    drawn, _, quoted = cell_counts(TGFF)
    assert drawn == quoted == paper()["TGFF"]["transistors"]


# ---------------------------------------------------------------- mismatches
@pytest.mark.parametrize("key, flagged", [
    ("transistors", "schematic 24, description 25, paper 24"),
    ("paper_count", "schematic 24, description 24, paper 25"),
])
def test_report_flags_a_wrong_count(tmp_path, key, flagged):
    folder = tmp_path / "cells" / TGFF
    folder.mkdir(parents=True)
    shutil.copy(schematic(TGFF), folder)
    text = (ROOT / "cells" / TGFF / f"{TGFF}.toml").read_text()
    old = f"{key:<11} = 24"
    assert old in text
    (folder / f"{TGFF}.toml").write_text(text.replace(old, f"{key:<11} = 25"))

    _, wrong, _ = report([TGFF], tmp_path)
    assert wrong == [f"{TGFF}: {flagged}"]


def tgff_copy(tmp_path, extra):
    """A copy of the TGFF whose description adds the lines extra."""
    folder = tmp_path / "cells" / TGFF
    folder.mkdir(parents=True)
    shutil.copy(schematic(TGFF), folder)
    text = (ROOT / "cells" / TGFF / f"{TGFF}.toml").read_text()
    (folder / f"{TGFF}.toml").write_text(text.replace("paper_count = 24", "paper_count = 24\n" +
                                                      extra, 1))
    return tmp_path


def test_count_off_the_paper_with_a_reason_is_listed_not_flagged():
    rows, wrong, reasons = report(["slice_dfrff_x1"])
    assert wrong == []
    assert rows[2] == "| slice_dfrff_x1 | 32 | 32 | 30 |  |"
    assert reasons == ["slice_dfrff_x1 holds 32 against the paper's 30. "
                       + description("slice_dfrff_x1")["paper_count_reason"]]


def test_reason_for_a_count_that_matches_the_paper_is_flagged(tmp_path):
    root = tgff_copy(tmp_path, 'paper_count_reason = "a stale reason."')
    _, wrong, reasons = report([TGFF], root)
    assert wrong == [f"{TGFF}: a reason is given, but the schematic holds the paper's 24"]
    assert reasons == []


@pytest.mark.parametrize("extra", ['paper_count_reason = ""', "paper_count_reason = 3"])
def test_garbled_reason_is_refused(tmp_path, extra):
    with pytest.raises(NetlistError, match="paper_count_reason must be a sentence"):
        report([TGFF], tgff_copy(tmp_path, extra))


def test_report_of_the_library_flags_nothing():
    rows, wrong, _ = report(CELLS)
    assert wrong == []
    assert rows[3] == "| slice_buf_x2 | 4 | 4 |  |  |"
    assert rows[4] == "| slice_nand2 | 4 | 4 |  |  |"
    assert rows[5] == "| slice_tgff_x1 | 24 | 24 | 24 |  |"
    assert rows[8] == "| slice_ggff_x1 | 36 | 36 | 36 |  |"


def test_report_sets_flip_flops_beside_the_kit_cell():
    rows, _, _ = report(["slice_inv_x1", "slice_dfrff_x1"], kit=32)
    assert rows[0].endswith(f"| To {KIT_CELL} |")
    assert rows[2:] == ["| slice_inv_x1 | 2 | 2 |  |  |", "| slice_dfrff_x1 | 32 | 32 | 30 | 1.00 |"]


# ---------------------------------------------------------------- kit cell
def test_kit_flip_flop_count_is_its_listing():
    """The kit's CDL lists MN0 to MN15 and MP0 to MP15 in sg13g2_dfrbpq_1."""
    assert kit_count(Path(os.environ["PDK_ROOT"]) / KIT_CDL, KIT_CELL) == 32


def test_kit_count_reads_only_its_subcircuit():
    assert kit_count(CASES / "netlist_kit_cells.cdl", "kit_dff") == 3


@pytest.mark.parametrize("cell, message", [
    ("kit_none", "no subcircuit kit_none"),
    ("kit_resistor", "cannot read"),
    ("kit_thick", "not one of sg13_lv_nmos, sg13_lv_pmos"),
])
def test_kit_count_refuses_a_missing_or_foreign_subcircuit(cell, message):
    with pytest.raises(NetlistError, match=message):
        kit_count(CASES / "netlist_kit_cells.cdl", cell)


def test_kit_count_of_a_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot be read"):
        kit_count(tmp_path / "absent.cdl", KIT_CELL)


# ---------------------------------------------------------------- netlist reading
def test_continuation_lines_are_joined():
    assert count(CASES / "netlist_continued.spice") == {
        "slice_inv_x1": {"sg13_hv_nmos": 1, "sg13_hv_pmos": 1}}


# ---------------------------------------------------------------- refused netlists
@pytest.mark.parametrize("case, message", [
    ("netlist_no_ends.spice",      "has no .ENDS"),
    ("netlist_short_device.spice", "too few fields"),
    ("netlist_thin_oxide.spice",   "sg13_lv_nmos"),
    ("netlist_nested.spice",       "inside nokit_buf_x1"),
    ("netlist_stray_device.spice", "outside a subcircuit"),
    ("netlist_empty.spice",        "no .SUBCKT"),
])
def test_garbled_netlist_is_refused(case, message):
    with pytest.raises(NetlistError, match=message):
        count(CASES / case)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice"):
        count(tmp_path / "absent.spice")
