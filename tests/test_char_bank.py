# ============================================================================
# test_char_bank.py         characterisation of a register bank
# ============================================================================

import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from char import benches, grid
from char.cells import Cell, load, port_names
from char.liberty import bus_type, cell_group, when
from char.run import (REGISTER_TABLES, bank_centres, bank_tables, leakage_figures, pulse_leads,
                      slowest_bit)
from char.run import bank_figures as starting_figures
from char.spice import CharError, corners, results, run

ROOT = Path(__file__).resolve().parents[1]
TT = corners()["tt"]
DESCRIPTION = tomllib.loads((ROOT / "bank" / "regbank8_dfrff.toml").read_text())


def bank(description=DESCRIPTION):
    return Cell("regbank8_dfrff", description, Path("none.spice"), port_names(description))


# ---------------------------------------------------------------- pins and nodes
def test_bus_ports_and_deck_nodes():
    cell = bank()
    assert cell.ports[:9] == [f"D[{bit}]" for bit in range(8)] + ["CLK"]
    assert cell.bits == {"D": 8, "Q": 8}
    assert cell.output_nodes == [f"q_{bit}" for bit in range(8)]
    # every D bit on one node, every Q bit on its own
    assert benches.instance(cell).split()[1:18] == ["d"] * 8 + ["CLK"] + cell.output_nodes


def test_bus_of_one_bit_is_refused():
    description = {**DESCRIPTION, "pin": [dict(pin) for pin in DESCRIPTION["pin"]]}
    description["pin"][0]["bus"] = 1
    with pytest.raises(CharError, match="not a width"):
        bank(description).bits


def test_every_output_bit_gets_its_own_load():
    lines = benches.load_lines(bank(), "0.004p")
    assert lines[0] == "cl_0 q_0 0 0.004p" and lines[-1] == "cl_7 q_7 0 0.004p"
    assert len(benches.alter_lines(bank(), "1p")) == 8


# ---------------------------------------------------------------- trial
def two_bit_deck(late):
    """q_0 rises through half the supply at 2 ns and q_1 at late ns, or never."""
    rise = f"pwl(0 0 {late - 1}n 0 {late + 1}n 3.3)" if late else "0"
    lines = ["* two-bit trial", "vq0 q_0 0 pwl(0 0 1n 0 3n 3.3)", f"vq1 q_1 0 {rise}",
             ".param gap=0", ".control", "set reference_0 = 2e-9", "set reference_1 = 2e-9",
             "set gap = 0"]
    lines += benches.trial(TT, ["q_0", "q_1"], "rise", "0", "8e-9", 0.01)
    lines += ['echo "search $gap $pass $delay $delay_0 $delay_1"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("late, passed", [(2.0, True), (2.15, True), (2.3, False), (0, False)])
def test_every_bit_must_pass_within_its_reference(tmp_path, late, passed):
    text = run(two_bit_deck(late), tmp_path, "deck", ("crossed", "qback"))
    rows = results(text, "search")
    assert len(rows) == 1 and (float(rows[0][1]) == 1) is passed
    if late:
        # the printed delay is the slower bit's
        assert float(rows[0][2]) == pytest.approx(late * 1e-9, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_slowest_bit_is_taken_in_either_order(first, second):
    figures = [{"delay": first, "slew": second}, {"delay": second, "slew": first}]
    assert slowest_bit(figures) == {"delay": 0.5, "slew": 0.5}


def test_no_bit_fails():
    with pytest.raises(CharError, match="no output bit"):
        slowest_bit([])


# ---------------------------------------------------------------- leakage
STATES = [{"CLK": 0, "D": 0, "Q": 1}]


def test_leakage_needs_every_bit_to_keep_q():
    kept = "leak 0 -1e-11 " + " ".join(["3.3"] * 8)
    assert leakage_figures(kept, STATES, 3.3)[0][1] == pytest.approx(33.0)
    lost = "leak 0 -1e-11 " + " ".join(["3.3"] * 7 + ["0.2"])
    with pytest.raises(CharError, match="lost its stored Q"):
        leakage_figures(lost, STATES, 3.3)


def test_bank_decks_alone_use_klu():
    assert ".option method=gear klu" in benches.preamble(bank(), TT, "probe").splitlines()
    slice_deck = benches.preamble(load("slice_dfrff_x1"), TT, "probe").splitlines()
    assert ".option method=gear" in slice_deck and not any("klu" in line for line in slice_deck)


def test_leakage_deck_prints_every_bit():
    deck = benches.leakage(bank(), TT, STATES)
    assert 'echo "leak 0 $&current ' + " ".join(f"$&qlevel_{bit}" for bit in range(8)) in deck


# ---------------------------------------------------------------- brackets
SHAPE = (len(grid.SLEWS), len(grid.LOADS))


def figures(tmp_path, setup=0.5, hold=0.2, high=0.6, low=0.7):
    """Slice, buffer and model figures of a hand-made bank: the buffer's delay is
    0.3 ns rising and 0.4 ns falling, its slew 0.463 ns at every point, and its
    energy 0.1 pJ a ns of input slew; the model's setup is 0.25 ns and its hold
    0.45 ns with D rising, 0.05 ns more with D falling; the slice's high pulse
    for Q falling is 0.05 ns under that for Q rising, and its low pulse 0.02 ns
    over; the slice's Q energy grows by 0.01 pJ a load step and its D pin
    energy by 0.02 pJ a slew step."""
    folder = tmp_path / "build" / "char"
    folder.mkdir(parents=True)
    size = len(grid.CONSTRAINT_SLEWS)
    flop = {"constraints": {kind: {edge: [[value] * size for _ in range(size)]
                                   for edge in ("rise", "fall")}
                            for kind, value in (("setup", setup), ("hold", hold))},
            "pulse": {"high": [high] * size, "low": [low + 0.02] * size},
            "pulse_edges": {"high": {"rise": [high] * size, "fall": [high - 0.05] * size},
                            "low": {"rise": [low] * size, "fall": [low + 0.02] * size}},
            "arcs": {"CLK": {name: [[1.0 + 0.01 * k for k in range(SHAPE[1])]] * SHAPE[0]
                             for name in ("rise_power", "fall_power")}},
            "pins": {"CLK": {}, "D": {name: [0.1 + 0.02 * i for i in range(SHAPE[0])]
                                      for name in ("rise_power", "fall_power")}}}
    flop["pins"]["D"]["clock_high"] = {name: [0.01 + 0.001 * i for i in range(SHAPE[0])]
                                       for name in ("rise_power", "fall_power")}
    arc = {name: np.full(SHAPE, value).tolist() for name, value in
           (("cell_rise", 0.3), ("cell_fall", 0.4), ("rise_transition", 0.463),
            ("fall_transition", 0.463))}
    for name in ("rise_power", "fall_power"):
        arc[name] = [[0.1 * slew] * SHAPE[1] for slew in grid.SLEWS]
    model = {"constraints": {kind: {edge: [[value + 0.05 * (edge == "fall")] * size
                                           for _ in range(size)] for edge in ("rise", "fall")}
                             for kind, value in (("setup", 0.25), ("hold", 0.45))},
             "arcs": {name: np.full(SHAPE, 1.5).tolist() for name in
                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
    (folder / "slice_dfrff_x1.tt.json").write_text(json.dumps(flop))
    (folder / "slice_buf_x2.tt.json").write_text(json.dumps({"arcs": {"A": arc}}))
    (folder / "regbank8_dfrff.model.tt.json").write_text(json.dumps(model))
    buffer = tmp_path / "cells" / "slice_buf_x2"
    buffer.mkdir(parents=True)
    (buffer / "slice_buf_x2.toml").write_text(
        (ROOT / "cells" / "slice_buf_x2" / "slice_buf_x2.toml").read_text())
    return tmp_path


def test_bank_brackets_sit_on_the_model_and_the_buffer_delay(tmp_path):
    centres = bank_centres(bank(), TT, figures(tmp_path))
    # setup and hold at OpenSTA's values, each edge its own
    assert centres[("setup", "rise", 0, 2, 0)] == pytest.approx(0.25)
    assert centres[("hold", "fall", 2, 0, 0)] == pytest.approx(0.50)
    # the buffer stretches a high pulse and shrinks a low one by fall less rise,
    # each Q edge from the slice's own answer for it
    assert centres[("pulse", 1, "rise", 1, 0)] == pytest.approx(0.6 - 0.1)
    assert centres[("pulse", 1, "fall", 1, 0)] == pytest.approx(0.55 - 0.1)
    assert centres[("pulse", 0, "rise", 1, 0)] == pytest.approx(0.7 + 0.1)
    assert centres[("pulse", 0, "fall", 1, 0)] == pytest.approx(0.72 + 0.1)
    assert len(centres) == 4 * 9 + 4 * 3


def test_pulse_lead_is_the_greater_edge_in_either_order(tmp_path):
    leads = pulse_leads(bank_centres(bank(), TT, figures(tmp_path)))
    assert leads == {(1, i): "rise" for i in range(3)} | {(0, i): "fall" for i in range(3)}


def test_pulse_lead_of_equal_edges_is_rise():
    centres = {("pulse", level, edge, i, 0): 0.5 for level in (0, 1) for edge in ("rise", "fall")
               for i in range(3)}
    assert set(pulse_leads(centres).values()) == {"rise"}


def test_bank_without_slice_figures_fails(tmp_path):
    root = figures(tmp_path)
    (root / "build" / "char" / "slice_dfrff_x1.tt.json").unlink()
    with pytest.raises(CharError, match="no slice, buffer or model figures"):
        bank_centres(bank(), TT, root)
    (root / "build" / "char" / "slice_dfrff_x1.tt.json").write_text("{ garbled")
    with pytest.raises(CharError, match="no slice, buffer or model figures"):
        bank_centres(bank(), TT, root)


def test_bank_without_its_model_fails(tmp_path):
    root = figures(tmp_path)
    (root / "build" / "char" / "regbank8_dfrff.model.tt.json").write_text('{"arcs": {}}')
    with pytest.raises(CharError, match="no slice, buffer or model figures"):
        bank_centres(bank(), TT, root)


def full_run_table(clock=2.0, data=0.2, q_rise=2.5, q_fall=2.4):
    """A table as one full run at the capacitance point leaves it, NaN elsewhere."""
    first = grid.SLEWS.index(grid.CAPACITANCE_POINT[0])
    table = {name: np.full(SHAPE, np.nan) for name in REGISTER_TABLES}
    for name, value in (("clock_rise_power", clock), ("clock_fall_power", clock),
                        ("data_rise_power", data), ("data_fall_power", data),
                        ("high_rise_power", data / 10), ("high_fall_power", data / 10),
                        ("rise_power", q_rise), ("fall_power", q_fall)):
        table[name][first, 0] = value
    return table


def test_bank_tables_carry_the_full_run_by_hand(tmp_path):
    """At 2 ns (index 5) against the full run's 0.1 ns (index 1): the clock pin
    gains the buffer's 0.1 x (2 - 0.1) = 0.19 pJ, the D pin the slice's
    0.02 x (5 - 1) = 0.08 pJ with CLK low and 0.001 x 4 = 0.004 pJ with CLK
    high, and Q at 0.08 pF (index 6) the clock's 0.19 pJ and
    the slice's 0.01 x 6 = 0.06 pJ; delays are the model's."""
    root = figures(tmp_path)
    table = bank_tables(full_run_table(), starting_figures(bank(), TT, root))
    assert table["clock_rise_power"][5, 0] == pytest.approx(2.0 + 0.19)
    assert table["data_fall_power"][5, 0] == pytest.approx(0.2 + 0.08)
    assert table["high_rise_power"][5, 0] == pytest.approx(0.02 + 0.004)
    assert table["rise_power"][5, 6] == pytest.approx(2.5 + 0.19 + 0.06)
    assert table["fall_power"][1, 0] == pytest.approx(2.4)
    assert table["fall_power"][0, 3] == pytest.approx(2.4 + 0.1 * (0.05 - 0.1) + 0.03)
    assert np.all(table["cell_fall"] == 1.5)


def test_bank_tables_need_the_full_run(tmp_path):
    root = figures(tmp_path)
    table = full_run_table()
    table["clock_fall_power"][:, 0] = np.nan
    with pytest.raises(CharError, match="incomplete"):
        bank_tables(table, starting_figures(bank(), TT, root))


# ---------------------------------------------------------------- Liberty
def test_leakage_condition_names_every_bit():
    text = when({"CLK": 1, "D": 0, "Q": 1}, {"D": 8, "Q": 8})
    assert text.startswith('"CLK&!D[0]&!D[1]') and text.endswith('Q[6]&Q[7]"')
    assert text.count("&") == 16


def test_bus_type_runs_downward():
    text = str(bus_type(8))
    assert "bit_from : 7" in text and "bit_to : 0" in text and "downto : true" in text


def bank_figures():
    """Figures of the shape that char.run writes, every value made up."""
    size, shape = len(grid.CONSTRAINT_SLEWS), (len(grid.SLEWS), len(grid.LOADS))
    passive = {"rise_power": [0.1] * len(grid.SLEWS), "fall_power": [0.1] * len(grid.SLEWS)}
    pin = {"capacitance": 0.005, "rise_capacitance": 0.005, "fall_capacitance": 0.005, **passive}
    tables = {name: np.full(shape, 1.0).tolist() for name in (
        "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    return {"cell": "regbank8_dfrff", "corner": "tt", "kind": "flipflop",
            "leakage": [{"when": {"CLK": 0, "D": 0, "Q": 0}, "pw": 10.0}],
            "pins": {"CLK": pin, "D": {**pin, "clock_high": {"rise_power": [0.01] * len(grid.SLEWS),
                                                             "fall_power": [0.02] * len(grid.SLEWS)}}},
            "arcs": {"CLK": tables},
            "constraint_loads": [grid.CONSTRAINT_LOAD],
            "constraints": {kind: {edge: [[0.2] * size] * size for edge in ("rise", "fall")}
                            for kind in ("setup", "hold")},
            "pulse": {"high": [0.6] * size, "low": [0.6] * size}}


def test_d_energy_is_given_at_each_clock_level():
    group = cell_group(DESCRIPTION, bank_figures(), 1014.25)
    data = next(bus for bus in group.groups if bus.group_name == "bus" and bus.args == ["D"])
    powers = [power for power in data.groups if power.group_name == "internal_power"]
    assert [str(power["when"]) for power in powers] == ['"!CLK"', '"CLK"']
    assert "0.02" in str(powers[1]) and "0.02" not in str(powers[0])


def test_figures_without_d_energy_at_clock_high_are_refused():
    figures = bank_figures()
    del figures["pins"]["D"]["clock_high"]
    with pytest.raises(CharError, match="no D energy at CLK = 1"):
        cell_group(DESCRIPTION, figures, 1014.25)


def test_bank_cell_has_an_ff_bank_and_buses():
    text = str(cell_group(DESCRIPTION, bank_figures(), 1014.25))
    assert "ff_bank (IQ, IQN, 8)" in text
    assert "bus (D)" in text and "bus (Q)" in text and text.count("bus_type : bus8") == 2
    assert f"max_capacitance : {grid.LOADS[-1]}" in text


def test_bank_figures_searched_at_a_cap_the_description_lacks_are_refused():
    figures = bank_figures()
    figures["constraint_loads"] = [grid.CONSTRAINT_LOAD, 0.005]
    with pytest.raises(CharError, match="states no max_capacitance"):
        cell_group(DESCRIPTION, figures, 1014.25)


def test_bank_figures_at_another_cap_than_described_are_refused():
    description = {**DESCRIPTION, "pin": [dict(pin) for pin in DESCRIPTION["pin"]]}
    output, = [pin for pin in description["pin"] if pin["name"] == "Q"]
    output["max_capacitance"] = 0.004
    figures = bank_figures()
    figures["constraint_loads"] = [grid.CONSTRAINT_LOAD, 0.005]
    with pytest.raises(CharError, match="characterise again"):
        cell_group(description, figures, 1014.25)
