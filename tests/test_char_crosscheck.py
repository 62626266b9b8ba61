# ============================================================================
# test_char_crosscheck.py   Liberty figures against plain ngspice transients
# ============================================================================
"""One delay point and one pin capacitance of the typical Liberty, taken
again from a plain transient whose figures come from ngspice's own .meas
lines, not from the characteriser's waveform code."""

import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from char.spice import run

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "slice_inv_x1.spice"
LIBERTY = ROOT / "lib" / "hvslice_typ_3p30V_25C.lib"
VDD = 3.3


def deck(slew_ns, load_ff):
    """The inverter under one input rise and one fall, with both .meas forms."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    full = slew_ns / 0.6
    return f"""* slice_inv_x1 plain transient at tt
.lib {models}/cornerMOShv.lib mos_tt
.include {NETLIST}
.temp 25
vdd VDD 0 {VDD}
vss VSS 0 0
va A 0 pwl(0 0 1n 0 {1 + full:.6g}n {VDD} 6n {VDD} {6 + full:.6g}n 0)
xdut A Y VDD VSS slice_inv_x1
cl Y 0 {load_ff}f
.tran 1p 11n 0 2p
.meas tran tfall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1
.meas tran trise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1
.meas tran qrise integ i(va) from=0.5n to=6n
.meas tran qfall integ i(va) from=5.5n to=11n
.end
"""


def liberty_entry(table, slew, load=None):
    cell = parse_liberty(LIBERTY.read_text()).get_group("cell", "slice_inv_x1")
    pin = cell.get_group("pin", "Y")
    group = pin.get_group("timing").get_group(table)
    slews = list(group.get_array("index_1")[0])
    loads = list(group.get_array("index_2")[0])
    return float(group.get_array("values")[slews.index(slew), loads.index(load)])


def input_capacitance(key):
    cell = parse_liberty(LIBERTY.read_text()).get_group("cell", "slice_inv_x1")
    return float(cell.get_group("pin", "A")[key])


@pytest.fixture(scope="module")
def transients(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract first"
    folder = tmp_path_factory.mktemp("crosscheck")
    return {"delay": run(deck(0.463, 2.2), folder / "delay", "deck"),
            "charge": run(deck(0.1, 0.5), folder / "charge", "deck")}


# The inverter's rising output is 70 % slower than its falling one at this
# point, so a swapped edge falls far outside the 2 % allowed.
@pytest.mark.parametrize("table, name", [("cell_rise", "trise"), ("cell_fall", "tfall")])
def test_delay_point_matches_a_plain_transient(transients, measured, table, name):
    plain = measured(transients["delay"], name) * 1e9
    assert liberty_entry(table, 0.463, 0.0022) == pytest.approx(plain, rel=0.02)


@pytest.mark.parametrize("key, name, sign", [("rise_capacitance", "qrise", -1),
                                             ("fall_capacitance", "qfall", 1)])
def test_pin_capacitance_matches_charge_over_swing(transients, measured, key, name, sign):
    plain = sign * measured(transients["charge"], name) / VDD * 1e12
    assert input_capacitance(key) == pytest.approx(plain, rel=0.03)
