# ============================================================================
# filter.py                 guard-gate filter width and two-inverter delay
# ============================================================================
"""python3 -m seu.filter CELL [CELL ...]

Runs under signoff as a [[bench]] command, like seu.qcrit map: the first cell
takes $SIGNOFF_NETLIST, the others and slice_inv_x1 come from build/extracted.
For each guard gate it forces the gate's direct input to the other rail for a
width found by bisection, and prints the longest width that leaves Q intact,
the two-inverter delay of slice_inv_x1 driving copies of itself, and their
ratio.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char.benches import shifted
from char.spice import ROOT, CharError, results, run

from .qcrit import (ABORTED, FULL, MAX_STEP, Case, QcritError, circuit, environment,
                    node_name, points, prepare, short, times)

# guard gates: (cell, the gate's direct input, the phase in which it closes the loop)
GATES = {
    "slice_frff_x1": (("m2", 1),),
    "slice_dfrff_x1": (("m2", 1), ("s2", 0)),
    "slice_ggff_x1": (("m2", 1), ("s2", 0)),
}
INVERTER = "slice_inv_x1"
NARROW, WIDE, STEPS = 0.005, 4.0, 12     # ns
EDGE = 0.005                            # ns, rise and fall of the disturbance
FORCE = 1.0                             # S, of the disturbance to the rail


def force_deck(cell, header_path, netlist_path, prepared, node, vdd, control):
    """The cell from the prepared state, with node forced to the rail other than its
    level for gap ns from the strike time."""
    case = prepared.case
    at = times(case)
    origin = at["split"]
    start = at["strike"] - origin
    level = prepared.levels[node]
    other = 0.0 if level > vdd / 2 else vdd
    lines = [f"* {cell} {node} forced at {case.label}", f".include {header_path}",
             f".include {netlist_path}", ".param gap=1e-12",
             "vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vclk CLK 0 {shifted(points(at['clock'], 0), origin, vdd)}",
             f"vd D 0 {shifted(points(at['data'], case.stored), origin, vdd)}",
             f"xdut D CLK Q VDD VSS {cell}", "cq Q 0 2.2f",
             # a conductance of 1 S to the other rail, switched on with 5 ps ramps
             f"bforce {node_name(node)} 0 I = {FORCE} * "
             f"max(0, min(1, min((time - {start * 1e-9:.9g}) / {EDGE * 1e-9:g}, "
             f"({start * 1e-9:.9g} + gap + {EDGE * 1e-9:g} - time) / {EDGE * 1e-9:g}))) * "
             f"(v({node_name(node)}) - {other:g})",
             ".ic " + " ".join(f"v({node_name(net)})={volts:.9g}"
                               for net, volts in sorted(prepared.state.items()))]
    return "\n".join(lines + [".control", *control, "op", ".endc", ".end", ""])


def force_control(case, vdd):
    """Bisection on the width; each run prints 'search width pass'."""
    at = times(case)
    origin = at["split"]
    expected = case.stored * vdd
    trial = ["alterparam gap = $gap", "reset",
             f"tran 1p {at['stop'] - origin:.6g}n 0 {MAX_STEP:g}n",
             f"meas tran qend find v(q) at={at['judge'] - origin:.6g}n",
             f"let pass = abs(qend - {expected:g}) lt {vdd / 2:g}",
             'set pass = "$&pass"', 'echo "search $gap $pass"']
    return [f"set low = {NARROW}e-9", f"set high = {WIDE}e-9", "set gap = $high", *trial,
            "if $pass = 0", "set gap = $low", *trial,
            "set count = 0", f"while $count < {STEPS}",
            "let middle = ($low + $high) / 2", 'set gap = "$&middle"', *trial,
            "if $pass = 1", "set low = $gap", "else", "set high = $gap", "end",
            "let next = $count + 1", 'set count = "$&next"', "end", "end"]


def width(text):
    """Longest width (ns) that left Q intact, from a forcing search's output, or
    None where even the widest disturbance left it intact."""
    rows = []
    for words in results(text, "search"):
        try:
            value, held = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise QcritError(f"cannot read search row {words}") from None
        if held not in (0.0, 1.0):
            raise QcritError(f"search row {words} is neither held nor upset")
        rows.append((value / 1e-9, held == 1.0))
    if not rows:
        raise QcritError("the width search printed no run")
    (high, high_held), rest = rows[0], rows[1:]
    if abs(high - WIDE) > 1e-6 * WIDE:
        raise QcritError(f"the width search began at {high:g} ns, not {WIDE:g}")
    if high_held:
        if rest:
            raise QcritError("a gate that held the widest disturbance printed more runs")
        return None
    if len(rest) != STEPS + 1:
        raise QcritError(f"the width search printed {len(rest) - 1} steps, not {STEPS}")
    (low, low_held), steps = rest[0], rest[1:]
    if not low_held:
        raise QcritError(f"a disturbance of {low:g} ns already upsets the cell")
    for value, held in steps:
        middle = (low + high) / 2
        if abs(value - middle) > 1e-5 * middle:
            raise QcritError(f"step at {value:.6g} ns is not the middle of {low:.6g} to {high:.6g}")
        if held:
            low = value
        else:
            high = value
    return low


def gate_width(cell, header_path, netlist, node, phase, vdd, folder):
    """Least of the filter widths (ns) of both stored values, None where both held."""
    circuit_of = circuit(Path(netlist).read_text(), cell)
    found = []
    for stored in (0, 1):
        case = Case(phase, stored)
        prepared = prepare(cell, header_path, netlist, case, [node], circuit_of, vdd,
                           folder / case.label)
        try:
            text = run(force_deck(cell, header_path, netlist, prepared, node, vdd,
                                  force_control(case, vdd)), folder / case.label / "force", "deck",
                       recovered=ABORTED)
        except CharError as error:
            raise QcritError(str(error)) from None
        found.append(width(text))
    widths = [value for value in found if value is not None]
    return min(widths) if widths else None


def inverter_pair(header_path, netlist, vdd, folder):
    """Delay (ns) through two slice_inv_x1, each driving a copy of itself, as the
    mean of the rising and falling input edges."""
    lines = ["* two-inverter delay of slice_inv_x1", f".include {header_path}",
             f".include {netlist}", "vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vin in 0 pwl(0 0 1n 0 {1 + FULL:.6g}n {vdd} 5n {vdd} {5 + FULL:.6g}n 0)",
             f"x0 in a VDD VSS {INVERTER}", f"x1 a b VDD VSS {INVERTER}",
             f"x2 b c VDD VSS {INVERTER}", f"x3 c d VDD VSS {INVERTER}",
             ".control", f"tran 1p 9n 0 {MAX_STEP:g}n",
             f"meas tran rising trig v(a) val={vdd / 2:g} rise=1 targ v(c) val={vdd / 2:g} rise=1",
             f"meas tran falling trig v(a) val={vdd / 2:g} fall=1 targ v(c) val={vdd / 2:g} fall=1",
             'echo "pair $&rising $&falling"', ".endc", ".end", ""]
    try:
        text = run("\n".join(lines), folder, "deck")
    except CharError as error:
        raise QcritError(str(error)) from None
    rows = results(text, "pair")
    try:
        (rising, falling), = rows
        rising, falling = float(rising), float(falling)
    except ValueError:
        raise QcritError(f"cannot read the two-inverter delay from {rows}") from None
    if not (rising > 0 and falling > 0):
        raise QcritError(f"two-inverter delays of {rising} and {falling} s")
    return (rising + falling) / 2 / 1e-9


def bench(cells, netlists, header_path, vdd, folder):
    jobs = [(cell, node, phase) for cell in cells for node, phase in GATES[cell]]
    with ThreadPoolExecutor(max_workers=len(jobs) + 1) as pool:
        pair = pool.submit(inverter_pair, header_path, netlists[INVERTER], vdd, folder / "pair")
        widths = list(pool.map(lambda job: gate_width(
            job[0], header_path, netlists[job[0]], job[1], job[2], vdd,
            folder / f"{job[0]}_{job[1]}"), jobs))
        delay = pair.result()
    figures = {"inverter_pair_ns": delay}
    for (cell, node, phase), value in zip(jobs, widths):
        name = f"{short(cell)}_{node}_clk{phase}"
        figures[f"{name}_filter_ns"] = WIDE if value is None else value
        figures[f"{name}_held"] = int(value is None)
        figures[f"{name}_over_inverters"] = (WIDE if value is None else value) / delay
    return figures


def main(argv):
    if len(argv) < 2 or any(cell not in GATES for cell in argv[1:]):
        raise SystemExit(__doc__)
    cells = argv[1:]
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise QcritError("$SIGNOFF_VDD is not a number") from None
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice"
                for cell in cells + [INVERTER]}
    netlists[cells[0]] = Path(environment("SIGNOFF_NETLIST")).resolve()
    for path in netlists.values():
        if not Path(path).is_file():
            raise QcritError(f"{path} is missing: run make extract first")
    figures = bench(cells, netlists, Path(environment("SIGNOFF_HEADER")).resolve(), vdd, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except QcritError as error:
        sys.exit(f"seu.filter: {error}")
    except KeyError as error:
        sys.exit(f"seu.filter: {error}")
