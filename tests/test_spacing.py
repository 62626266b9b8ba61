# ============================================================================
# test_spacing.py           drain spacing of labelled nodes
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from seu.spacing import Pair, SpacingError, cell_nodes, main, nearest, node_drains, pair_table

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from spacing_cases import COLUMN, HEIGHT, UNIT, Drawing  # noqa: E402

FLIP_FLOPS = ["slice_tgff_x1", "slice_frff_x1", "slice_dfrff_x1"]


def distances(pairs, implant="n+"):
    return {(pair.first, pair.second): pair.distance for pair in pairs if pair.implant == implant}


def pair(first, second, distance, implant="n+"):
    return Pair(implant, first, second, distance)


# ---------------------------------------------------------------- known gaps
def test_gaps_between_strips_are_exact(tmp_path):
    drawing = Drawing()
    drawing.strip(0.0, 0.0, ["a"])
    drawing.strip(0.75, 0.0, ["b"])
    # c sits 0.3 um right of b and 0.4 um above it, corner to corner
    drawing.strip(1.43, 0.85, ["c"])
    found = distances(pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b", "c"]))
    assert found[("a", "b")] == pytest.approx(0.37, abs=UNIT)
    assert found[("b", "c")] == pytest.approx(0.5, abs=UNIT)
    assert found[("a", "c")] == pytest.approx((1.05 ** 2 + 0.4 ** 2) ** 0.5, abs=UNIT)


def test_drains_of_one_strip_are_a_gate_length_apart(tmp_path):
    drawing = Drawing()
    drawing.strip(0.0, 0.0, ["a", "b", "c"], [0.45, 0.9])
    found = distances(pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b", "c"]))
    assert found == {("a", "b"): pytest.approx(0.45, abs=UNIT),
                     ("b", "c"): pytest.approx(0.9, abs=UNIT),
                     ("a", "c"): pytest.approx(0.45 + COLUMN + 0.9, abs=UNIT)}


def test_a_node_joined_through_metal2_takes_its_far_drain(tmp_path):
    drawing = Drawing()
    near = drawing.strip(0.0, 0.0, ["p", "q"], [0.45])
    far = drawing.strip(1.51, 0.0, [None, "r"], [0.45])
    middle = HEIGHT / 2
    for x in (near[0], far[0]):
        drawing.via(x, middle)
    drawing.box("Metal2", near[0] - 0.1, middle - 0.1, far[0] + 0.1, middle + 0.1)
    found = distances(pair_table(drawing.write(tmp_path / "case.gds"), ["p", "q", "r"]))
    assert found[("p", "r")] == pytest.approx(0.45, abs=UNIT)
    assert found[("q", "r")] == pytest.approx(0.3 + COLUMN + 0.45, abs=UNIT)


def test_each_implant_is_measured_on_its_own(tmp_path):
    drawing = Drawing()
    n_columns = drawing.strip(0.0, 0.0, ["a", "b", "c", "d"], [0.45, 0.9, 0.45])
    p_columns = drawing.strip(0.0, 2.0, ["a", "b", "c"], [0.6, 0.3])
    drawing.box("pSD", -0.3, 1.7, 2.34, 2.75)
    # n column up to a jog, across to the p column and up to it
    for n_x, p_x, jog in zip(n_columns, p_columns, (1.05, 1.05, 1.55)):
        drawing.box("Metal1", n_x - 0.15, 0.2, n_x + 0.15, jog + 0.3)
        drawing.box("Metal1", min(n_x, p_x) - 0.15, jog, max(n_x, p_x) + 0.15, jog + 0.3)
        drawing.box("Metal1", p_x - 0.15, jog, p_x + 0.15, 2.25)
    pairs = pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b", "c", "d"])
    n_plus, p_plus = distances(pairs, "n+"), distances(pairs, "p+")
    assert n_plus[("a", "b")] == pytest.approx(0.45, abs=UNIT)
    assert n_plus[("b", "c")] == pytest.approx(0.9, abs=UNIT)
    assert n_plus[("c", "d")] == pytest.approx(0.45, abs=UNIT)
    assert p_plus[("a", "b")] == pytest.approx(0.6, abs=UNIT)
    assert p_plus[("b", "c")] == pytest.approx(0.3, abs=UNIT)
    assert len(n_plus) == 6 and len(p_plus) == 3


# ---------------------------------------------------------------- nearest pairs
@pytest.mark.parametrize("order", [1, -1])
def test_nearest_takes_the_three_least_in_either_order(order):
    pairs = [pair("a", "b", 0.9), pair("c", "d", 0.3), pair("e", "f", 0.5), pair("g", "h", 0.4),
             pair("a", "b", 0.2, "p+"), pair("c", "d", 0.7, "p+")]
    picked = nearest(pairs[::order])
    assert [(one.implant, one.first, one.distance) for one in picked] == [
        ("n+", "c", 0.3), ("n+", "g", 0.4), ("n+", "e", 0.5), ("p+", "a", 0.2),
        ("p+", "c", 0.7)]


def test_nearest_takes_every_tie_of_the_third():
    pairs = [pair("qd", "s2", 0.21)] + [pair(f"x{index}", "y", 0.45) for index in range(6)] + \
        [pair("far", "y", 0.9)]
    picked = nearest(pairs)
    assert len(picked) == 7
    assert pair("far", "y", 0.9) not in picked


def test_three_equal_gaps_are_all_picked(tmp_path):
    drawing = Drawing()
    drawing.strip(0.0, 0.0, ["a", "b", "c", "d"], [0.45, 0.45, 0.45])
    pairs = pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b", "c", "d"])
    assert len(pairs) == 6
    picked = nearest(pairs)
    assert {(one.first, one.second) for one in picked} == {("a", "b"), ("b", "c"), ("c", "d")}
    assert all(one.distance == picked[0].distance for one in picked)


# ---------------------------------------------------------------- failures
def test_a_missing_label_fails(tmp_path):
    drawing = Drawing()
    drawing.strip(0.0, 0.0, ["a", None], [0.45])
    with pytest.raises(SpacingError, match="no Metal1 label for b"):
        pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b"])


def test_a_layout_without_activ_fails(tmp_path):
    drawing = Drawing()
    drawing.box("Metal1", 0.0, 0.0, 1.0, 0.3)
    drawing.label("a", 0.1, 0.15)
    drawing.label("b", 0.9, 0.15)
    with pytest.raises(SpacingError, match="has no Activ"):
        pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b"])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SpacingError, match="no such file"):
        pair_table(tmp_path / "nokit.gds", ["a", "b"])


def test_a_label_off_metal_fails(tmp_path):
    drawing = Drawing()
    drawing.strip(0.0, 0.0, ["a", "b"], [0.45])
    drawing.label("c", 5.0, 5.0)
    with pytest.raises(SpacingError, match="label c .* lies on no Metal1"):
        pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b", "c"])


def test_two_nodes_on_one_net_fail(tmp_path):
    drawing = Drawing()
    centres = drawing.strip(0.0, 0.0, ["a", "b"], [0.45])
    drawing.box("Metal1", centres[0], 0.1, centres[1], 0.35)
    with pytest.raises(SpacingError, match="a and b are one net"):
        pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b"])


def test_a_node_without_diffusion_fails(tmp_path):
    drawing = Drawing()
    drawing.strip(0.0, 0.0, ["a", "b"], [0.45])
    drawing.box("Metal1", 0.0, 2.0, 1.0, 2.3)
    drawing.label("c", 0.5, 2.15)
    with pytest.raises(SpacingError, match="c reaches no drain diffusion"):
        pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b", "c"])


def test_an_unmapped_layer_fails(tmp_path):
    drawing = Drawing()
    drawing.strip(0.0, 0.0, ["a", "b"], [0.45])
    drawing.cell.shapes(drawing.layout.layer(49, 0)).insert(db.DBox(0, 0, 0.2, 0.2))
    with pytest.raises(SpacingError, match="layer 49/0"):
        pair_table(drawing.write(tmp_path / "case.gds"), ["a", "b"])


def test_a_cell_without_a_node_list_fails():
    with pytest.raises(SpacingError, match="no storage-node list"):
        cell_nodes("slice_inv_x1")


# ---------------------------------------------------------------- flip-flops
@pytest.mark.parametrize("cell", FLIP_FLOPS)
def test_every_storage_and_clock_node_is_measured(build_gds, cell):
    pairs = pair_table(build_gds(cell), cell_nodes(cell), cell)
    assert {name for one in pairs for name in (one.first, one.second)} == set(cell_nodes(cell))
    assert {"cn", "cp"} <= set(cell_nodes(cell))
    assert all(one.distance > 0 for one in pairs)


def test_dfrff_guard_gate_fingers_join_through_metal2(build_gds):
    cell = "slice_dfrff_x1"
    drains, _ = node_drains(build_gds(cell), cell_nodes(cell), cell)
    for node, implant in (("ma", "n+"), ("mb", "p+"), ("sa", "n+"), ("sb", "p+")):
        assert drains[node][implant].count() == 2


# ---------------------------------------------------------------- command line
def test_command_line_prints_the_pairs_and_the_struck_ones(tmp_path, capsys):
    drawing = Drawing("case")
    drawing.strip(0.0, 0.0, ["a", "b", "c", "d"], [0.45, 0.45, 0.6])
    drawing.write(tmp_path / "case.gds")
    main(["spacing", "case", "--gds-dir", str(tmp_path), "--nodes", "a,b,c,d"])
    printed = capsys.readouterr().out
    assert "3 n+ pairs at or below 0.600 um" in printed
    assert "p+: no pair has drains of this implant" in printed


def test_command_line_fails_on_a_missing_gds(tmp_path):
    result = subprocess.run([sys.executable, "-m", "seu.spacing", "slice_tgff_x1",
                             "--gds-dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "seu.spacing:" in result.stderr and "no such file" in result.stderr
