# ============================================================================
# test_channel.py           channel floor plan checks
# ============================================================================

import klayout.db as db
import pytest

from hvslice.channel import SUPPLY, Channel, ChannelError, Strip, assign_rows, positions
from hvslice.layers import LAYERS
from hvslice.slice import Slice

WN, WP, L = 0.45, 1.05, 0.45
ROW_PITCH = 0.38
LEFT      = 0.12


def channel(rows, row_pitch=ROW_PITCH, pin_tracks=(), sites=8):
    return Channel(Slice("channel_test", sites=sites), WN, WP, L, rows, row_pitch, LEFT,
                   pin_tracks=pin_tracks)


def texts(gds, layer, datatype):
    """{label: (x, y)} in um of the texts on one layer of the top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    shapes = top.shapes(layout.find_layer(layer, datatype))
    unit = layout.dbu
    return {shape.text_string: (round(shape.text_pos.x * unit, 6), round(shape.text_pos.y * unit, 6))
            for shape in shapes.each() if shape.is_text()}


# ---------------------------------------------------------------- rows
def test_seven_rows_fit_between_the_bands():
    assert channel({"a": [1, 7]}).row_y(7) == pytest.approx(3.55)


def test_eighth_row_is_refused():
    with pytest.raises(ChannelError, match="8 rows"):
        channel({"a": [1, 8]})


@pytest.mark.parametrize("row_pitch", [0.365, 0.38])
def test_row_pitch_clears_a_via_pad(row_pitch):
    assert channel({"a": [1], "b": [2]}, row_pitch).row_y(2) == pytest.approx(1.27 + row_pitch)


def test_narrow_row_pitch_is_refused():
    with pytest.raises(ChannelError, match="M1.b"):
        channel({"a": [1], "b": [2]}, 0.36)


# ---------------------------------------------------------------- strips and gates
@pytest.mark.parametrize("rows, row_pitch", [
    ({"a": [1], "b": [3]}, 0.38),
    ({"a": [1], "b": [2]}, 0.48),
])
def test_split_gate_rows_clear_gat_b(rows, row_pitch):
    plan = channel(rows, row_pitch)
    plan.place([Strip([SUPPLY, "x"], [("a", "b")])])
    assert plan.points == {("a", 1): [0.685], ("b", max(rows["b"])): [0.685]}


@pytest.mark.parametrize("rows, row_pitch", [
    ({"a": [1], "b": [2]}, 0.38),
    ({"a": [1], "b": [2]}, 0.475),
    ({"a": [2], "b": [1]}, 0.48),
])
def test_split_gate_rows_too_close_are_refused(rows, row_pitch):
    plan = channel(rows, row_pitch)
    with pytest.raises(ChannelError, match="Gat.b"):
        plan.place([Strip([SUPPLY, "x"], [("a", "b")])])


def test_strip_with_a_column_per_gate_is_refused():
    plan = channel({"a": [1]})
    with pytest.raises(ChannelError, match="one more column"):
        plan.place([Strip([SUPPLY, "a"], [("a", "a"), ("a", "a")])])


# ---------------------------------------------------------------- rows shared by nets
# each piece spans two points, so it is long enough for M1.d as drawn
def test_nets_on_one_row_at_m1_b_are_routed():
    plan = channel({"a": [1], "b": [1]})
    plan.connect("a", 1, 0.5)
    plan.connect("a", 1, 1.0)
    plan.connect("b", 1, 1.47)
    plan.connect("b", 1, 2.0)
    plan.route()


def test_nets_on_one_row_closer_than_m1_b_are_refused():
    plan = channel({"a": [1], "b": [1]})
    plan.connect("a", 1, 0.5)
    plan.connect("a", 1, 1.0)
    plan.connect("b", 1, 1.465)
    plan.connect("b", 1, 2.0)
    with pytest.raises(ChannelError, match="row 1: a and b"):
        plan.route()


def test_connection_to_a_foreign_row_is_refused():
    plan = channel({"a": [1], "b": [2]})
    with pytest.raises(ChannelError, match="net a has no row 2"):
        plan.connect("a", 2, 1.0)


# ---------------------------------------------------------------- straps and pins
def test_strap_moves_off_a_pin_track():
    plan = channel({"a": [1]}, pin_tracks=[0])
    plan.column(0.565, "a")
    assert plan.straps == [pytest.approx(0.65)]


def test_strap_that_cannot_clear_a_pin_track_is_refused():
    plan = channel({"a": [1]}, pin_tracks=[0])
    with pytest.raises(ChannelError, match="cannot clear the pin at 0.24"):
        plan.column(0.56, "a")


def test_pin_beside_a_strap_at_m2_b():
    plan = channel({"a": [1]})
    plan.column(0.65, "a")
    plan.pin("D", 0, "a")
    assert plan.points[("a", 1)] == pytest.approx([0.65, 0.24])


def test_pin_within_m2_b_of_a_strap_is_refused():
    plan = channel({"a": [1]})
    plan.column(0.645, "a")
    with pytest.raises(ChannelError, match="pin D"):
        plan.pin("D", 0, "a")


# ---------------------------------------------------------------- labels
def test_label_of_an_unknown_net_is_refused():
    plan = channel({"a": [1]})
    plan.connect("a", 1, 1.0)
    with pytest.raises(ChannelError, match="net ghost"):
        plan.label("ghost")


# ---------------------------------------------------------------- flip-flop layout
def test_flip_flop_labels(build_gds):
    gds = build_gds("slice_tgff_x1")

    nodes = texts(gds, 8, 25)
    assert set(nodes) == {"m1", "m2", "mf", "s1", "s2", "sf", "cn", "cp", "VDD", "VSS"}

    pins = {name: x for name, (x, _) in texts(gds, 10, 25).items()}
    assert pins == {"D": 0.24, "CLK": 0.72, "Q": 11.28}


# ---------------------------------------------------------------- row area and straps
def row_boxes(plan, net, row):
    """Metal1 boxes of the cell drawn at a row's y."""
    layout, cell = plan.cell.layout, plan.cell.cell
    y = round(plan.row_y(row) / layout.dbu)
    shapes = cell.shapes(layout.find_layer(8, 0))
    return [shape.box for shape in shapes.each()
            if shape.is_box() and shape.box.bottom < y < shape.box.top
            and shape.box.height() == round(0.16 / layout.dbu)]


@pytest.mark.parametrize("span", [0.10, 0.50])
def test_short_row_piece_grows_to_the_least_metal1_area(span):
    plan = channel({"a": [1]})
    plan.connect("a", 1, 2.0)
    plan.connect("a", 1, 2.0 + span)
    plan.route()
    (box,), unit = row_boxes(plan, "a", 1), plan.cell.layout.dbu
    length = box.width() * unit
    # a via pad's reach of 0.145 um on each end, at least 0.09 um2 in all,
    # grown in steps of 5 nm at each end
    assert max(span + 0.29, 0.5625) - 1e-9 <= length <= max(span + 0.29, 0.5625) + 0.01
    assert length * 0.16 >= 0.09 - 1e-9
    assert box.center().x * unit == pytest.approx(2.0 + span / 2, abs=0.003)


def test_strap_moves_by_its_shift_within_the_pad():
    plan = Channel(Slice("channel_test", sites=8), WN, WP, L, {"x": [1]}, ROW_PITCH, LEFT,
                   shifts={"x": -0.05})
    plan.place([Strip([SUPPLY, "x"], [("x", "x")])])
    column = plan.columns[-1][0]
    assert plan.straps == [pytest.approx(column - 0.05)]


def test_strap_shift_past_the_pad_is_refused():
    plan = Channel(Slice("channel_test", sites=8), WN, WP, L, {"x": [1]}, ROW_PITCH, LEFT,
                   shifts={"x": -0.09})
    with pytest.raises(ChannelError, match="cannot move"):
        plan.place([Strip([SUPPLY, "x"], [("x", "x")])])


# ---------------------------------------------------------------- gates of two lengths
def test_strip_of_two_lengths_shares_its_middle_column():
    # 0.34 + 0.45 + 0.38 + 0.90 + 0.34 = 2.41 um from the strip's left edge
    plan = channel({"a": [1], "b": [3]})
    right = plan.place([Strip([SUPPLY, "x", SUPPLY], [("a", "a"), ("b", "b")], {1: 0.9})])
    assert right == pytest.approx(LEFT + 2.41)
    assert [x for x, _ in plan.columns] == pytest.approx([0.27, 1.10, 2.38])
    assert [x for x, _, _ in plan.gates] == pytest.approx([0.685, 1.74])


def test_lengthened_gate_outside_the_strip_is_refused():
    plan = channel({"a": [1]})
    with pytest.raises(ChannelError, match="no gate 2"):
        plan.place([Strip([SUPPLY, "x"], [("a", "a")], {2: 0.9})])


def test_positions_match_the_placed_strips():
    strips = [Strip([SUPPLY, "x", SUPPLY], [("a", "a"), ("b", "b")], {1: 0.9}),
              Strip(["x", SUPPLY], [("a", "b")])]
    plan = channel({"a": [1], "b": [3]})
    plan.place(strips)
    columns, gates = positions(strips, LEFT, WN, L)
    assert columns == [(pytest.approx(x), net) for x, net in plan.columns]
    assert gates == [(pytest.approx(x), n, p) for x, n, p in plan.gates]


# ---------------------------------------------------------------- row search
def test_row_search_keeps_split_gates_two_rows_apart():
    strips = [Strip([SUPPLY, "x", "y", SUPPLY], [("a", "a"), ("a", "b"), ("b", "b")])]
    rows = assign_rows(strips, LEFT, WN, L, 3, ROW_PITCH)
    assert rows["b"][0] - rows["a"][0] >= 2


@pytest.mark.parametrize("row_pitch, count, found", [(0.38, 2, False), (0.6, 2, True)])
def test_row_search_spaces_split_gates_by_the_row_pitch(row_pitch, count, found):
    strips = [Strip([SUPPLY, "x", "y", SUPPLY], [("a", "a"), ("a", "b"), ("b", "b")])]
    if found:
        assert assign_rows(strips, LEFT, WN, L, count, row_pitch) == {"a": [1], "b": [2]}
    else:
        with pytest.raises(ChannelError, match="no assignment"):
            assign_rows(strips, LEFT, WN, L, count, row_pitch)


def test_row_search_gives_a_doubled_net_two_rows():
    strips = [Strip([SUPPLY, "x", "y", "z"], [("a", "a"), ("a", "b"), ("b", "a")])]
    rows = assign_rows(strips, LEFT, WN, L, 5, ROW_PITCH, doubled=("a",))
    assert len(rows["a"]) == 2 and min(rows["a"]) + 2 <= rows["b"][0] <= max(rows["a"]) - 2


def test_row_search_with_too_few_rows_fails():
    strips = [Strip([SUPPLY, "x", "y", "z", "w"], [("a", "a"), ("b", "b"), ("a", "a"),
                                                    ("b", "b")])]
    assert len(set(map(tuple, assign_rows(strips, LEFT, WN, L, 2, ROW_PITCH).values()))) == 2
    with pytest.raises(ChannelError, match="no assignment of 2 nets to 1 rows"):
        assign_rows(strips, LEFT, WN, L, 1, ROW_PITCH)


# ---------------------------------------------------------------- inner nets of two fingers
def test_inner_columns_across_a_supply_are_joined_in_metal2():
    plan = channel({"a": [1], "b": [3]}, sites=12)
    plan.place([Strip(["x", ("i", "j"), SUPPLY, ("i", "j"), "x"],
                      [("a", "a"), ("b", "b"), ("b", "b"), ("a", "a")])])
    plan.join_inner()
    metal2 = plan.cell.layout.layer(*LAYERS["Metal2"])
    wide = [box for box in plan.cell.cell.shapes(metal2).each() if box.bbox().width() > 1000]
    assert len(wide) == 2


def test_inner_columns_across_a_signal_column_are_refused():
    plan = channel({"a": [1], "b": [3], "x": [5]}, sites=12)
    plan.place([Strip([SUPPLY, ("i", "j"), "x", ("i", "j"), SUPPLY],
                      [("a", "a"), ("b", "b"), ("b", "b"), ("a", "a")])])
    with pytest.raises(ChannelError, match="inner net i"):
        plan.join_inner()
