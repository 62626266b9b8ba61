# ============================================================================
# test_seu_filter.py        guard-gate filter width and traced strikes
# ============================================================================

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from char.spice import corners, header, results, run
from seu.filter import NARROW, STEPS, WIDE, gate_width, inverter_pair, width
from seu.qcrit import QcritError
from seu.trace import crossings, read_map

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
VDD = 3.3


def rows_text(threshold):
    """The rows a width search prints for a gate that upsets at threshold ns."""
    rows = [(WIDE, WIDE < threshold)]
    if WIDE < threshold:
        return "".join(f"search {value * 1e-9:.6g} {int(held)}\n" for value, held in rows)
    low, high = NARROW, WIDE
    rows.append((low, low < threshold))
    for _ in range(STEPS):
        middle = (low + high) / 2
        rows.append((middle, middle < threshold))
        low, high = (middle, high) if middle < threshold else (low, middle)
    return "".join(f"search {value * 1e-9:.6g} {int(held)}\n" for value, held in rows)


# ---------------------------------------------------------------- width replay
@pytest.mark.parametrize("threshold", [0.05, 0.445, 3.9])
def test_width_is_the_longest_held_disturbance(threshold):
    found = width(rows_text(threshold))
    assert threshold - (WIDE - NARROW) / 2 ** STEPS <= found < threshold


def test_gate_that_holds_the_widest_disturbance_is_held():
    assert width(rows_text(5.0)) is None


@pytest.mark.parametrize("text, message", [
    ("", "printed no run"),
    ("search 2e-09 0\n", "began at 2 ns"),
    ("search 4e-09 1\nsearch 1e-09 1\n", "printed more runs"),
    ("search 4e-09 0\nsearch 5e-12 0\n", "printed 0 steps"),
    ("search 4e-09 0.5\n", "neither held nor upset"),
    ("search 4e-09 x\n", "cannot read"),
])
def test_garbled_width_search_fails(text, message):
    with pytest.raises(QcritError, match=message):
        width(text)


def test_narrowest_disturbance_that_upsets_fails():
    text = rows_text(0.001)
    with pytest.raises(QcritError, match="already upsets"):
        width(text)


# ---------------------------------------------------------------- second simulation
def plain_force(stored, force_ns):
    """The DFRFF from power-up at tt, loaded with Q = stored on the first rising
    edge, with m2 pulled to the other rail through 1 S for force_ns from 3.39 ns."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    other = 0.0 if stored else VDD
    start, edge = 3.3858, 0.005
    end = start + force_ns
    return f"""* slice_dfrff_x1 m2 forced from power-up
.lib {models}/cornerMOShv.lib mos_tt
.include {EXTRACTED / 'slice_dfrff_x1.spice'}
.temp 25
vdd VDD 0 {VDD}
vss VSS 0 0
vclk CLK 0 pwl(0 0 1n 0 1.772n {VDD} 7n {VDD} 7.772n 0)
vd D 0 pwl(0 {stored * VDD} 1.886n {stored * VDD} 2.658n {(1 - stored) * VDD})
xdut D CLK Q VDD VSS slice_dfrff_x1
cq Q 0 2.2f
bpull xdut.m2 0 I = max(0, min(1, min((time - {start}n) / {edge}n, ({end}n + {edge}n - time) / {edge}n))) * (v(xdut.m2) - {other})
.control
tran 1p 6.95n 0 0.005n
meas tran qend find v(q) at=6.93n
echo "forced_q $&qend"
op
.endc
.end
"""


def q_after(tmp_path, stored, force_ns):
    text = run(plain_force(stored, force_ns), tmp_path / f"q{stored}_{force_ns:.4f}", "deck")
    (value,), = results(text, "forced_q")
    return float(value)


def test_filter_width_against_a_plain_simulation(tmp_path):
    netlist = EXTRACTED / "slice_dfrff_x1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract first"
    corner = corners()["tt"]
    (tmp_path / "header.spice").write_text(header(corner) + "\n")
    found = gate_width("slice_dfrff_x1", tmp_path / "header.spice", netlist, "m2", 1, VDD,
                       tmp_path / "search")
    assert found is not None
    # 0.7 times the width leaves Q in both states, 1.4 times upsets at least one
    for stored in (0, 1):
        assert abs(q_after(tmp_path, stored, 0.7 * found) - stored * VDD) < VDD / 2
    assert any(abs(q_after(tmp_path, stored, 1.4 * found) - stored * VDD) > VDD / 2
               for stored in (0, 1))


def test_two_inverter_delay_against_the_liberty(tmp_path):
    """The pair's delay is one falling and one rising inverter edge; the typical
    Liberty at the fastest slew, interpolated at the inverter's own input
    capacitance, gives their sum to within the slew the table does not follow."""
    corner = corners()["tt"]
    (tmp_path / "header.spice").write_text(header(corner) + "\n")
    delay = inverter_pair(tmp_path / "header.spice", EXTRACTED / "slice_inv_x1.spice", VDD,
                          tmp_path)
    cell = parse_liberty((ROOT / "lib" / "hvslice_typ_3p30V_25C.lib").read_text()).get_group(
        "cell", "slice_inv_x1")
    load = float(cell.get_group("pin", "A")["capacitance"])
    timing = cell.get_group("pin", "Y").get_group("timing")
    edges = []
    for name in ("cell_rise", "cell_fall"):
        table = timing.get_group(name)
        loads = np.array(table.get_array("index_2")[0], dtype=float)
        values = np.array(table.get_array("values"), dtype=float)
        edges.append(float(np.interp(load, loads, values[0])))
    assert delay == pytest.approx(sum(edges), rel=0.25)


# ---------------------------------------------------------------- traced runs
def test_crossings_are_timed_after_the_strike():
    time = np.linspace(0, 1e-9, 1001)
    wave = {"time": time, "m1": np.where(time > 0.2e-9, 0.0, VDD), "m2": np.full_like(time, 0.0),
            "mf": np.interp(time, [0, 0.3e-9, 0.4e-9, 1e-9], [0, 0, VDD, VDD]),
            "sf": np.full_like(time, VDD), "q": np.full_like(time, 0.0)}
    found = crossings(wave, VDD, 0.1e-9)
    assert found["m1"] == pytest.approx(100.0, abs=1.5)
    assert found["mf"] == pytest.approx(250.0, abs=1.5)
    assert found["m2"] is None and found["sf"] is None


def test_map_without_an_upsetting_m1_search_fails(tmp_path):
    path = tmp_path / "nodes.csv"
    path.write_text("cell,corner,phase,stored,node,level,sense,floating,qcrit_fc\n"
                    "c,tt,1,0,m1,3.3,discharge,0,held\nc,tt,0,0,m1,0,charge,0,35.2\n")
    with pytest.raises(QcritError, match="no upsetting search of m1 at CLK = 1"):
        read_map(path)
    path.write_text("cell,phase\nc,x\n")
    with pytest.raises(QcritError, match="cannot be read"):
        read_map(path)


@pytest.mark.parametrize("first, second", [("34.75", "36.0"), ("36.0", "34.75")])
def test_traced_state_is_the_weakest_in_either_order(tmp_path, first, second):
    path = tmp_path / "nodes.csv"
    path.write_text("cell,corner,phase,stored,node,level,sense,floating,qcrit_fc\n"
                    f"c,tt,1,0,m1,3.3,discharge,0,{first}\nc,tt,1,1,m1,0,charge,0,{second}\n")
    stored, sense, charge = read_map(path)
    assert charge == 34.75 and stored == (0 if first == "34.75" else 1)
