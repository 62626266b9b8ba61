# ============================================================================
# test_bit_energy.py        one bank bit's data energy against the Liberty
# ============================================================================

import shutil
from pathlib import Path

import pytest

from char.bit_energy import BOUND, deck, energies, main, stated, within
from char.spice import CharError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
PORTS = ["D[0]", "D[1]", "CLK", "Q[0]", "Q[1]", "VDD", "VSS"]


# ---------------------------------------------------------------- bound
@pytest.mark.parametrize("measured, value, good", [
    (100.0, 134.9, True), (100.0, 135.1, False),
    (134.9, 100.0, True), (135.1, 100.0, False),
])
def test_bound_holds_in_either_direction_just_inside_and_past(measured, value, good):
    assert within(measured, value) is good
    assert BOUND == 1.35


def test_no_energy_is_no_pass():
    with pytest.raises(CharError, match="no ratio"):
        within(0.0, 242.8)


# ---------------------------------------------------------------- deck and output
def test_deck_moves_one_bit_with_the_clock_low():
    text = deck("bank", PORTS, 1, 3.3, "header.spice", "bank.spice")
    assert "vd0 d0 0 0" in text
    assert "vd1 d1 0 pwl(0 0 5n 0" in text
    assert "vclk CLK 0 0" in text
    assert "xdut d0 d1 CLK q0 q1 VDD VSS bank" in text
    assert "cq1 q1 0 0.0005p" in text


def test_deck_of_a_missing_bit_fails():
    with pytest.raises(CharError, match="no pin D\\[7\\]"):
        deck("bank", PORTS, 7, 3.3, "header.spice", "bank.spice")


def test_energies_take_charge_from_vdd_less_leakage():
    # 3 fC leaks in the 3 ns quiet window, so 10 fC in each 10 ns window
    rise, fall = energies("charge -3e-15 -40e-15 -60e-15\n", 3.3)
    assert rise == pytest.approx(30 * 3.3)
    assert fall == pytest.approx(50 * 3.3)


@pytest.mark.parametrize("text", ["", "charge -1e-15 -2e-15\n", "charge a b c\n",
                                  "charge 1 2 3\ncharge 1 2 3\n"])
def test_garbled_charges_fail(text):
    with pytest.raises(CharError, match="cannot read the charges"):
        energies(text, 3.3)


# ---------------------------------------------------------------- Liberty
def test_stated_energy_is_rise_plus_fall_at_the_first_point():
    assert stated(CASES / "lib_bank.lib", "regbank8_dfrff", "D") == \
        pytest.approx((0.090907 + 0.153128) * 1e3)


def test_entry_without_a_clock_low_condition_fails(tmp_path):
    unsplit = tmp_path / "unsplit.lib"
    unsplit.write_text((CASES / "lib_bank.lib").read_text().replace('when : "!CLK";', ""))
    with pytest.raises(CharError, match="0 internal_power groups when !CLK"):
        stated(unsplit, "regbank8_dfrff", "D")


def test_missing_pin_or_file_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(CharError, match="no pin E"):
        stated(CASES / "lib_bank.lib", "regbank8_dfrff", "E")
    with pytest.raises(CharError, match="cannot be read"):
        stated(tmp_path / "none.lib", "regbank8_dfrff", "D")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (")
    with pytest.raises(CharError, match="not Liberty"):
        stated(garbled, "regbank8_dfrff", "D")


def test_missing_netlist_fails(monkeypatch, tmp_path):
    (tmp_path / "bank").mkdir()
    shutil.copy(ROOT / "bank" / "regbank8_dfrff.toml", tmp_path / "bank")
    monkeypatch.setattr("char.bit_energy.ROOT", tmp_path)
    with pytest.raises(CharError, match="is missing"):
        main(["bit_energy", "regbank8_dfrff", "1", "tt"])
