# ============================================================================
# test_compare_crosscheck.py  D-Q and power against plain transients
# ============================================================================
"""One D-Q point of each edge and the power of the TGFF, taken again from
plain transients with their own stimulus and ngspice's own .meas lines."""

import os
import re
from pathlib import Path

import pytest

from char.cells import load
from char.compare import CYCLES, MOVES, PERIOD, cell_figures, dq_deck, power_deck, sweep_rows
from char.spice import corners, run

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "slice_tgff_x1.spice"
VDD = 3.3
FULL = 0.463 / 0.6
GAP = 0.3


def plain(body):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    return f"""* slice_tgff_x1 plain transient at tt
.lib {models}/cornerMOShv.lib mos_tt
.include {NETLIST}
.temp 25
vdd VDD 0 {VDD}
vss VSS 0 0
xdut D CLK Q VDD VSS slice_tgff_x1
cq Q 0 2.2f
{body}
.end
"""


def dq_body(new):
    """CLK pulses at 1 ns and 11 ns; D moves to new with its middle GAP ns before
    the second clock edge's middle."""
    edge = 11 + FULL / 2
    start = edge - GAP - FULL / 2
    sense = "rise" if new else "fall"
    return f"""vclk CLK 0 pwl(0 0 1n 0 {1 + FULL:.6g}n {VDD} 6n {VDD} {6 + FULL:.6g}n 0 11n 0 {11 + FULL:.6g}n {VDD})
vd D 0 pwl(0 {(1 - new) * VDD} {start:.6g}n {(1 - new) * VDD} {start + FULL:.6g}n {new * VDD})
.tran 1p 20n 0 5p
.meas tran dq trig v(d) val={VDD / 2} {sense}=1 targ v(q) val={VDD / 2} {sense}=1
"""


def power_body():
    """CYCLES + 2 clock pulses of PERIOD ns; D moves 7.5 ns after the rise of each
    cycle in MOVES, counted from the third pulse; the mean supply current is taken
    over CYCLES whole periods from the third."""
    clock, data = ["0 0"], ["0 0"]
    for cycle in range(CYCLES + 2):
        rise = cycle * PERIOD + 1
        clock += [f"{rise:.6g}n 0", f"{rise + FULL:.6g}n {VDD}", f"{rise + PERIOD / 2:.6g}n {VDD}",
                  f"{rise + PERIOD / 2 + FULL:.6g}n 0"]
    level = 0
    for cycle in MOVES:
        move = (cycle + 2) * PERIOD + 1 + 0.75 * PERIOD
        data += [f"{move:.6g}n {level * VDD}", f"{move + FULL:.6g}n {(1 - level) * VDD}"]
        level = 1 - level
    start, stop = 2 * PERIOD, (CYCLES + 2) * PERIOD
    return f"""vclk CLK 0 pwl({' '.join(clock)})
vd D 0 pwl({' '.join(data)})
.tran 1p {stop:g}n 0 5p
.meas tran supply avg i(vdd) from={start:g}n to={stop:g}n
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract first"
    folder = tmp_path_factory.mktemp("compare")
    cell, corner = load("slice_tgff_x1"), corners()["tt"]
    return {
        "rise": run(plain(dq_body(1)), folder / "plain_rise", "deck"),
        "fall": run(plain(dq_body(0)), folder / "plain_fall", "deck"),
        "power": run(plain(power_body()), folder / "plain_power", "deck"),
        "sweep_rise": run(dq_deck(cell, corner, "rise", [GAP]), folder / "sweep_rise", "deck",
                          ("crossed", "qback")),
        "sweep_fall": run(dq_deck(cell, corner, "fall", [GAP]), folder / "sweep_fall", "deck",
                          ("crossed", "qback")),
        "product_power": run(power_deck(cell, corner), folder / "power", "deck"),
    }


# The TGFF's D-Q for a rising D is 4 % shorter than for a falling one at this
# gap, so 1 % catches a swapped edge as well as a factor of 2.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_dq_point_matches_a_plain_transient(runs, measured, edge):
    (gap, passed, delay), = sweep_rows(runs[f"sweep_{edge}"])
    assert gap == pytest.approx(GAP) and passed
    assert delay == pytest.approx(measured(runs[edge], "dq") * 1e9, rel=0.01)


def test_rise_and_fall_differ_by_more_than_the_tolerance(runs, measured):
    rise, fall = (measured(runs[edge], "dq") for edge in ("rise", "fall"))
    assert abs(rise - fall) > 0.02 * min(rise, fall)


def test_power_matches_supply_current_times_vdd(runs, measured):
    # P = VDD x mean current drawn from the supply, which ngspice gives as negative
    by_hand = -VDD * measured(runs["power"], "supply") * 1e6
    product = float(re.search(r"^power (\S+)", runs["product_power"], re.M)[1]) * 1e6
    assert product == pytest.approx(by_hand, rel=0.01)
    # a hand bound: the CLK pin alone (4 fF at 3.3 V, 100 MHz) draws C V^2 f = 4.4 uW
    assert 4.4 < by_hand < 200
