# ============================================================================
# trace.py                  traced strike on m1 of the TGFF and the DFRFF
# ============================================================================
"""python -m seu.trace MAP_FOLDER OUT.csv

Strikes m1 at CLK = 1 on the extracted TGFF and DFRFF at tt with 1.1 times
the critical charge that the map in MAP_FOLDER (nodes_CELL.csv) found for it,
and writes the times after the strike at which m1, m2, mf, sf and Q cross
half the supply, and the interval in which the inputs of the master guard
gate (m2 and sf) disagree, so that it drives mf neither way.
"""

import csv
import sys
from pathlib import Path

from char.measure import crossing, read_wrdata
from char.spice import ROOT, CharError, corners, header, run

from .qcrit import (ABORTED, Case, QcritError, Strike, circuit, deck, prepare, times, tran)
from .report_upset import ReportError, read_nodes

CELLS = ("slice_tgff_x1", "slice_dfrff_x1")
TRACED = ("m1", "m2", "mf", "sf", "q")
OVER = 1.1
GUARDED = {"slice_dfrff_x1"}


def read_map(path, node="m1", phase=1):
    """(stored, sense, charge fC) of the weakest search of a node in a phase."""
    try:
        rows = read_nodes(path)
    except ReportError as error:
        raise QcritError(str(error)) from None
    found = [(charge, stored, sense) for p, stored, n, _, sense, _, charge in rows
             if n == node and p == phase and isinstance(charge, float)]
    if not found:
        raise QcritError(f"{path}: no upsetting search of {node} at CLK = {phase}")
    charge, stored, sense = min(found)
    return stored, sense, charge


def crossings(wave, vdd, after):
    """{node: time after the strike (ps) of its first crossing of half the supply,
    or None where it never crosses}."""
    found = {}
    for node in TRACED:
        times_found = []
        for edge in ("rise", "fall"):
            try:
                times_found.append(crossing(wave["time"], wave[node], vdd / 2, edge, after))
            except CharError:
                pass
        found[node] = (min(times_found) - after) / 1e-12 if times_found else None
    return found


def trace(cell, header_path, netlist, vdd, stored, sense, charge, folder):
    case = Case(1, stored)
    circuit_of = circuit(Path(netlist).read_text(), cell)
    prepared = prepare(cell, header_path, netlist, case, ["m1"], circuit_of, vdd, folder)
    strike = Strike("m1", 1 if sense == "discharge" else -1, False)
    origin = times(case)["split"]
    probes = " ".join(["v(xdut.m1)", "v(xdut.m2)", "v(xdut.mf)", "v(xdut.sf)", "v(q)"])
    control = [f"alterparam q_{strike.key} = {OVER * charge:.6g}", "reset",
               *tran(case, False, origin), f"wrdata trace {probes}"]
    try:
        run(deck(cell, header_path, netlist, case, [strike], vdd, control, prepared.state),
            folder / "trace", "deck", recovered=ABORTED)
    except CharError as error:
        raise QcritError(str(error)) from None
    wave = read_wrdata(folder / "trace" / "trace", ["time", *TRACED])
    return crossings(wave, vdd, (times(case)["strike"] - origin) * 1e-9)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    source, out = Path(argv[1]), Path(argv[2])
    corner = corners()["tt"]
    folder = ROOT / "build" / "seu" / "trace"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner) + "\n")
    rows = []
    for cell in CELLS:
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        stored, sense, charge = read_map(source / f"nodes_{cell}.csv")
        found = trace(cell, folder / "header.spice", netlist, corner.vdd, stored, sense, charge,
                      folder / cell)
        gap = None
        if cell in GUARDED and found["m2"] is not None and found["sf"] is not None:
            gap = (found["m2"], found["sf"])
        rows.append([cell, stored, f"{charge:.4g}", f"{OVER * charge:.4g}",
                     *("" if found[node] is None else f"{found[node]:.1f}" for node in TRACED),
                     "" if gap is None else f"{gap[0]:.1f}", "" if gap is None else f"{gap[1]:.1f}"])
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "stored", "qcrit_fc", "struck_fc", *(f"{node}_ps" for node in TRACED),
                         "neither_from_ps", "neither_to_ps"])
        writer.writerows(rows)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except QcritError as error:
        sys.exit(f"seu.trace: {error}")
