# ============================================================================
# test_char_libdiff.py      Liberty comparison of the characteriser
# ============================================================================

import re
from pathlib import Path

import pytest

from char.libdiff import BOUNDS, Change, LibdiffError, compare, main, read, summary

SMALL = Path(__file__).resolve().parent / "cases" / "liberty_small.lib"


def variant(tmp_path, name, *swaps):
    """A copy of the small library with each (old, new) text swapped once."""
    text = SMALL.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return path


def run(capsys, old, new):
    code = main(["libdiff", str(old), str(new)])
    return code, capsys.readouterr()


def both_orders(capsys, first, second):
    return [run(capsys, first, second)[0], run(capsys, second, first)[0]]


# ---------------------------------------------------------------- bounds
def test_identical_files_pass(capsys):
    code, out = run(capsys, SMALL, SMALL)
    assert code == 0
    # two cells, each with a cell_rise and a cell_fall table of 7 x 7
    assert "| delay | 196 | 1% or 2 ps | 0.00 ps (0.00%) |" in out.out


def test_bound_is_the_wider_of_share_and_time():
    # 0.1 ns: 2 ps is wider than 1 %; 1 ns: 1 % (10 ps) is wider than 2 ps
    assert Change("delay", "", 0.1, 0.1019).share < 1 < Change("delay", "", 0.1, 0.1021).share
    assert Change("delay", "", 1.0, 1.009).share < 1 < Change("delay", "", 1.0, 1.011).share
    assert Change("energy", "", 0.01, 0.010099).share < 1 < Change("energy", "", 0.01, 0.010101).share
    assert BOUNDS["capacitance"] == BOUNDS["leakage"] == BOUNDS["energy"] == (0.01, None)


# a short delay (2 ps is wider than 1 %), a long one (1 % is wider) and an energy
@pytest.mark.parametrize("old, over, under", [
    ("0.0443, 0.0538", "0.0464, 0.0538", "0.0462, 0.0538"),
    ("0.6450, 0.8690", "0.6450, 0.8780", "0.6450, 0.8770"),
    ("0.0111, 0.0119", "0.0111, 0.01203", "0.0111, 0.01201"),
])
def test_value_just_past_its_bound_fails_both_orders(tmp_path, capsys, old, over, under):
    base = variant(tmp_path, "base")
    above = variant(tmp_path, "over", (old, over))
    below = variant(tmp_path, "under", (old, under))
    assert both_orders(capsys, base, above) == [1, 1]
    assert both_orders(capsys, base, below) == [0, 0]


def test_out_of_bound_value_is_named(tmp_path, capsys):
    over = variant(tmp_path, "over", ("0.0443, 0.0538", "0.0464, 0.0538"))
    _, out = run(capsys, variant(tmp_path, "base"), over)
    assert "OUT OF BOUND delay at" in out.out
    assert "slice_inv_x1/Y/timing[related_pin=A,timing_type=combinational]/cell_rise[0, 0]" \
        in out.out


def test_leakage_and_pin_capacitance_are_compared(tmp_path, capsys):
    base = variant(tmp_path, "base")
    leak = variant(tmp_path, "leak", ("value : 88.2;", "value : 89.2;"))
    cap = variant(tmp_path, "cap", ("capacitance : 0.00352;", "capacitance : 0.00356;"))
    assert run(capsys, base, leak)[0] == 1
    assert run(capsys, base, cap)[0] == 1


# ---------------------------------------------------------------- largest
@pytest.mark.parametrize("rise, fall, largest", [("0.0453", "0.0384", "cell_rise"),
                                                 ("0.0448", "0.0389", "cell_fall")])
def test_largest_change_is_picked_in_both_orders(tmp_path, rise, fall, largest):
    # one change of 1.0 ps and one of 0.5 ps, then the other way round
    base = read(variant(tmp_path, "base"))
    moved = read(variant(tmp_path, "moved", ("0.0443, 0.0538", f"{rise}, 0.0538"),
                         ("0.0379, 0.0461", f"{fall}, 0.0461")))
    for changes in (compare(base, moved), compare(moved, base)):
        _, biggest, relative, worst, out = summary(changes)["delay"]
        assert largest in biggest.where and largest in worst.where
        assert biggest.difference == pytest.approx(0.001)
        assert not out


# ---------------------------------------------------------------- broken input
def test_table_missing_from_one_file_fails_both_orders(tmp_path, capsys):
    base = variant(tmp_path, "base")
    text = base.read_text()
    cut = re.sub(r"\n        fall_transition \(delay_7x7\) \{.*?\n        \}", "", text, count=1,
                 flags=re.S)
    assert cut != text
    short = tmp_path / "short.lib"
    short.write_text(cut)
    assert both_orders(capsys, base, short) == [2, 2]
    _, out = run(capsys, base, short)
    assert "fall_transition is missing from the new file" in out.err


def test_garbled_file_fails(tmp_path, capsys):
    text = SMALL.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    assert run(capsys, SMALL, garbled)[0] == 2
    assert run(capsys, garbled, SMALL)[0] == 2


def test_value_that_is_no_number_fails(tmp_path, capsys):
    bad = variant(tmp_path, "bad", ("0.0443, 0.0538", "0.0443, fast"))
    assert run(capsys, SMALL, bad)[0] == 2


def test_missing_file_fails(tmp_path, capsys):
    assert run(capsys, SMALL, tmp_path / "none.lib")[0] == 2


def test_moved_area_fails(tmp_path):
    moved = variant(tmp_path, "area", ("area : 62.8992;", "area : 68.1408;"))
    with pytest.raises(LibdiffError, match="area"):
        compare(read(SMALL), read(moved))


def test_other_time_unit_fails(tmp_path):
    with pytest.raises(LibdiffError, match="time_unit"):
        read(variant(tmp_path, "ps", ('time_unit : "1ns";', 'time_unit : "1ps";')))


# ---------------------------------------------------------------- buses
BANK = Path(__file__).resolve().parent / "cases" / "lib_bank.lib"


def test_bank_bus_tables_are_compared(tmp_path, capsys):
    text = BANK.read_text()
    first = re.search(r'bus \(Q\) \{.*?cell_rise \(delay_7x7\) \{.*?values \( \\\n\s*"([0-9.]+)', text,
                      re.S)
    assert first, "the case has no cell_rise of bus Q"
    old = first.group(1)
    moved = text[:first.start(1)] + f"{float(old) * 1.05:.6g}" + text[first.end(1):]
    path = tmp_path / "moved.lib"
    path.write_text(moved)
    assert both_orders(capsys, BANK, path) == [1, 1]
    code, out = run(capsys, BANK, path)
    assert "OUT OF BOUND delay at regbank8_dfrff/Q/timing[related_pin=CLK,timing_type=rising_edge]" \
        "/cell_rise[0, 0]" in out.out
