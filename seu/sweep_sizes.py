# ============================================================================
# sweep_sizes.py            sizing sweep of the flip-flops on their schematics
# ============================================================================
"""python3 -m seu.sweep_sizes run OUT.csv [CELL ...]
python3 -m seu.sweep_sizes report SPEC_FOLDER REPORT.md RUN

run scores every point of the grid of each cell on its sized schematic at tt
and writes one row a point; report reads reports/sweep_points.csv and the
upset map of a signoff run's spec folder and writes the choices, the Pareto
fronts and the check against the extracted cells.
"""

import csv
import itertools
import json
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char import benches, grid
from char.cells import Cell
from char.measure import read_wrdata
from char.run import Job, edge_figures, input_charge, names_for, search_result
from char.spice import ROOT, CharError, corners, header

from . import qcrit

SITE = 0.48
AREA_LIMIT = {"slice_frff_x1": 1.15}
HARDNESS = 2.0
SLEW = 0.463
CELLS = ("slice_tgff_x1", "slice_frff_x1", "slice_dfrff_x1")
PHASES = {"slice_tgff_x1": (0, 1), "slice_frff_x1": (1,), "slice_dfrff_x1": (0, 1)}

# ---------------------------------------------------------------- grid
# Lengths (um) of the master and slave forward inverters, with the master
# alone at 0.9 um because the FRFF has one site left under its area limit,
# times the finger counts (of the drawn 0.45/1.05 um devices) of four groups.
LENGTHS = ((0.45, 0.45), (0.9, 0.45), (0.9, 0.9), (1.8, 0.9))
FINGERS = {"forward": (1, 2), "guard": (1, 2), "feedback": (1, 2), "clock": (1, 2)}
AXES = ("master_l", "slave_l", *FINGERS)
MINIMUM = {"master_l": 0.45, "slave_l": 0.45, "forward": 1, "guard": 1, "feedback": 1,
           "clock": 1}

# devices of each axis; the guard axis is the stage that drives mf and sf,
# a guard gate where the cell has one and the TGFF's feedback inverter
MASTER_FORWARD = ("MN4", "MP4")
SLAVE_FORWARD = ("MN8", "MP8")
FEEDBACK = ("MN6", "MP6", "MN10", "MP10")
CLOCK = ("MN0", "MP0", "MN1", "MP1")
GUARD = {
    "slice_tgff_x1": ("MN5", "MP5", "MN9", "MP9"),
    "slice_frff_x1": ("MN5", "MN12", "MP5", "MP12", "MN9", "MP9"),
    "slice_dfrff_x1": ("MN5", "MN12", "MP5", "MP12", "MN9", "MN13", "MP9", "MP13"),
}


class SweepError(RuntimeError):
    """A point that cannot be sized, scored or picked."""


def points():
    """Every point of the grid, in a fixed order: 64 of them."""
    found = []
    for (master, slave), fingers in itertools.product(LENGTHS, itertools.product(*FINGERS.values())):
        found.append({"master_l": master, "slave_l": slave, **dict(zip(FINGERS, fingers))})
    return found


def label(point):
    return (f"m{point['master_l']:g}_s{point['slave_l']:g}_f{point['forward']}"
            f"_g{point['guard']}_b{point['feedback']}_c{point['clock']}")


# ---------------------------------------------------------------- schematic
def device_sizes(cell, point):
    """{device: (l, m)} of the devices a point changes."""
    sizes = {}
    for name in MASTER_FORWARD:
        sizes[name] = (point["master_l"], point["forward"])
    for name in SLAVE_FORWARD:
        sizes[name] = (point["slave_l"], point["forward"])
    for group, fingers in ((GUARD[cell], point["guard"]), (FEEDBACK, point["feedback"]),
                           (CLOCK, point["clock"])):
        for name in group:
            sizes[name] = (None, fingers)
    return sizes


def sized(text, cell, point):
    """The schematic of a cell with the point's lengths and finger counts, as a
    netlist that ngspice can run: the kit's devices are subcircuits, so each M
    line becomes an X line, and the kit's model works out the diffusion
    geometry that a schematic leaves at zero.  Every device that the point
    names must be found."""
    sizes = device_sizes(cell, point)
    found, lines = set(), []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in sizes:
            length, fingers = sizes[words[0]]
            if not re.search(r"\bm=\d+", line) or not re.search(r"\bl=[\d.]+u", line):
                raise SweepError(f"{cell}: {words[0]} has no m= or l= to size")
            line = re.sub(r"\bm=\d+", f"m={fingers}", line)
            if length is not None:
                line = re.sub(r"\bl=[\d.]+u", f"l={length:g}u", line)
            found.add(words[0])
        if words and words[0][0] in "Mm":
            line = "X" + line
        lines.append(line)
    missing = sorted(set(sizes) - found)
    if missing:
        raise SweepError(f"{cell}: no device {', '.join(missing)} in the schematic")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- area
# Strips of each cell as drawn at minimum size, as the axis of each gate.  The
# DFRFF's last strip holds the slave forward inverter and the qx and qd
# inverters of its qd pair.
# Each strip holds one more contacted column than gates, and strips stand
# Act.b apart between margins of LEFT at both cell edges.
LEFT = 0.12
END = 0.34          # Activ from the outer column's far edge past the gate: Cnt.c + Cnt.a + Cnt.f
BETWEEN = 0.38      # from gate to gate across a shared column: Cnt.a + 2 Cnt.f
GAP = 0.21          # Act.b
BASE_L = 0.45
STRIPS = {
    "slice_tgff_x1": [
        ["", "", "feedback", "guard", "master", "", "feedback", "guard", ""],
        ["slave", "clock"],
        ["clock"],
    ],
    "slice_frff_x1": [
        ["", "", "feedback", "guard", "guard", "master", "", "feedback", "guard", ""],
        ["slave", "clock"],
        ["clock"],
    ],
    "slice_dfrff_x1": [
        ["clock"],
        ["clock", "", "", "feedback", "guard", "guard", "master", "", "feedback", "guard",
         "guard", ""],
        ["slave", "", ""],
    ],
}

# The added finger of each device goes into an added strip of its axis, in
# which devices that share a supply column are chained (two inverters about
# one supply, two guard gates about one supply); a transmission gate shares
# nothing and takes a strip of its own.  Each entry is (gates, strips).
ADDED = {
    "slice_tgff_x1":  {"forward": [["master", "slave"]],
                       "guard": [["guard", "guard"]],
                       "feedback": [["feedback"], ["feedback"]],
                       "clock": [["clock", "clock"]]},
    "slice_frff_x1":  {"forward": [["master", "slave"]],
                       "guard": [["guard", "guard", "guard"]],
                       "feedback": [["feedback"], ["feedback"]],
                       "clock": [["clock", "clock"]]},
    "slice_dfrff_x1": {"forward": [["master", "slave"]],
                       "guard": [["guard", "guard", "guard", "guard"]],
                       "feedback": [["feedback"], ["feedback"]],
                       "clock": [["clock", "clock"]]},
}


def gate_length(kind, point):
    return {"master": point["master_l"], "slave": point["slave_l"]}.get(kind, BASE_L)


def strip_width(gates, point):
    if not gates:
        raise SweepError("a strip has no gate")
    return 2 * END + sum(gate_length(kind, point) for kind in gates) + \
        (len(gates) - 1) * BETWEEN


def plan(cell, point):
    """The strips (lists of gate axes) that a point needs."""
    if cell not in STRIPS:
        raise SweepError(f"{cell} has no strip plan")
    strips = [list(strip) for strip in STRIPS[cell]]
    for axis, added in ADDED[cell].items():
        if point[axis] not in (1, 2):
            raise SweepError(f"{axis} = {point[axis]} fingers is not 1 or 2")
        if point[axis] == 2:
            strips += [list(strip) for strip in added]
    return strips


def area_sites(cell, point):
    """Sites of the cell at a point, estimated from the strips it needs."""
    strips = plan(cell, point)
    width = 2 * LEFT + sum(strip_width(strip, point) for strip in strips) + \
        (len(strips) - 1) * GAP
    return math.ceil(width / SITE - 1e-9)


# ---------------------------------------------------------------- timing
def timing(cell, corner, folder):
    """Clock-to-Q of both edges and setup of both data edges at 0.463 ns and 2.2 fF,
    and the CLK pin capacitance at the Liberty's capacitance point (ns, pF)."""
    settle = grid.SETTLE[corner.name]
    vdd = corner.vdd
    load_index = grid.LOADS.index(grid.CONSTRAINT_LOAD)
    figures = {}

    deck, times = benches.register_table(cell, corner, SLEW, settle, [load_index], True)
    job = Job(("table",), folder / "delay", deck)
    job()
    wave = read_wrdata(folder / "delay" / f"point{load_index}",
                       names_for(cell, [cell.data, cell.clock]))
    # the characteriser's own reading of a table run's edges of Q
    for event, edge in ((3, "rise"), (6, "fall")):
        start = times["start"][event]
        figures[f"clk_to_q_{edge}"] = edge_figures(
            wave, vdd, cell.clock, cell.outputs[0], "rise", edge, start, start + times["half"],
            grid.CONSTRAINT_LOAD)["delay"]

    cap_slew, cap_load = grid.CAPACITANCE_POINT
    deck, times = benches.register_table(cell, corner, cap_slew, settle,
                                         [grid.LOADS.index(cap_load)], True)
    job = Job(("table",), folder / "pin", deck)
    job()
    wave = read_wrdata(folder / "pin" / f"point{grid.LOADS.index(cap_load)}",
                       names_for(cell, [cell.data, cell.clock]))
    half = times["half"]
    charges = [input_charge(wave, cell.clock, times["start"][event] * 1e-9,
                            (times["start"][event] + half) * 1e-9) for event in (8, 9)]
    figures["clk_pf"] = max(charges) / vdd / 1e-12

    for edge in ("rise", "fall"):
        search = benches.constraint(cell, corner, "setup", edge, SLEW, SLEW, settle,
                                    grid.CONSTRAINT_LOAD)
        job = Job(("setup",), folder / f"setup_{edge}", search, ("crossed", "qback"))
        figures[f"setup_{edge}"] = search_result(job(), "setup")
    return figures


# ---------------------------------------------------------------- score
@dataclass
class Score:
    cell: str
    point: dict
    sites: int
    least: dict       # phase: (fC, node) over every node struck in that phase
    figures: dict     # clock-to-Q, setup (ns) and CLK pin capacitance (pF)
    status: str = "ok"


def least_by_phase(mapped, phases):
    found = {}
    for phase in phases:
        charge, _, _, item = qcrit.weakest(mapped, phase)
        found[phase] = (charge, item.strike.node)
    return found


def score(cell, point, corner, header_path, folder):
    """Least critical charge of every claimed phase, timing and area of one point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(sized((ROOT / "cells" / cell / f"{cell}.spice").read_text(), cell, point))
    description = tomllib.loads((ROOT / "cells" / cell / f"{cell}.toml").read_text())
    ports = ["D", "CLK", "Q", "VDD", "VSS"]
    sites = area_sites(cell, point)
    stored = folder / "score.json"
    if stored.is_file():
        kept = json.loads(stored.read_text())
        if kept.get("netlist") == netlist.read_text():
            least = {int(phase): tuple(value) for phase, value in kept["least"].items()}
            return Score(cell, point, sites, least, kept["figures"], kept["status"])
    try:
        mapped = qcrit.map_cells([cell], {cell: netlist}, header_path, corner.vdd, folder / "map",
                                 1, PHASES[cell], loads=True)[cell]
        # a phase the cell does not claim is only settled, so that a point that
        # does not load D at either edge is known for that
        circuit_of = qcrit.circuit(netlist.read_text(), cell)
        for phase in {0, 1} - set(PHASES[cell]):
            for level in (0, 1):
                qcrit.prepare(cell, header_path, netlist, qcrit.Case(phase, level), [],
                              circuit_of, corner.vdd, folder / "loads" / f"clk{phase}_q{level}",
                              loads=True)
    except qcrit.Unsettled as error:
        # a point whose cell does not hold or load its state with no strike is
        # kept with the reason, and can never be chosen
        print(f"{cell} {label(point)}: {sites} sites, unsettled: {error}", flush=True)
        return keep(stored, netlist, Score(cell, point, sites, {}, {}, f"unsettled: {error}"))
    except (qcrit.QcritError, CharError) as error:
        raise SweepError(f"{cell} at {label(point)}: {error}") from None
    try:
        least = least_by_phase(mapped, PHASES[cell])
        figures = timing(Cell(cell, description, netlist, ports), corner, folder / "timing")
    except (qcrit.QcritError, CharError) as error:
        raise SweepError(f"{cell} at {label(point)}: {error}") from None
    result = keep(stored, netlist, Score(cell, point, sites, least, figures))
    lows = ", ".join(f"CLK = {phase} {charge:.1f} fC ({node})"
                     for phase, (charge, node) in least.items())
    print(f"{cell} {label(point)}: {result.sites} sites, {lows}", flush=True)
    return result


def keep(path, netlist, result):
    """Store a point's score beside its netlist, so that a sweep run again after a
    failure scores only the points whose netlist is new."""
    path.write_text(json.dumps({"netlist": netlist.read_text(), "status": result.status,
                                "least": result.least,
                                "figures": {name: float(value)
                                            for name, value in result.figures.items()}}))
    return result


FIELDS = ["cell", *AXES, "sites", "status", "least_clk0_fc", "node_clk0", "least_clk1_fc",
          "node_clk1", "clk_to_q_rise_ns", "clk_to_q_fall_ns", "setup_rise_ns", "setup_fall_ns",
          "clk_pf"]
TIMES = ("clk_to_q_rise", "clk_to_q_fall", "setup_rise", "setup_fall")


def row(result):
    values = {"cell": result.cell, **result.point, "sites": result.sites,
              "status": result.status}
    for phase in (0, 1):
        charge, node = result.least.get(phase, (None, ""))
        values[f"least_clk{phase}_fc"] = "" if charge is None else f"{charge:.4g}"
        values[f"node_clk{phase}"] = node
    for name in TIMES:
        values[f"{name}_ns"] = f"{result.figures[name]:.4f}" if result.figures else ""
    values["clk_pf"] = f"{result.figures['clk_pf']:.5f}" if result.figures else ""
    return values


def sweep(cells, out, workers):
    """Score every point of every cell, workers at a time, into out.  A point that
    fails stops the sweep, so no point drops out of it."""
    corner = corners()["tt"]
    folder = ROOT / "build" / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner) + "\n")
    jobs = [(cell, point) for cell in cells for point in points()]
    # the slowest cell first, so that the workers end together
    jobs.sort(key=lambda job: -len(GUARD[job[0]]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: score(job[0], job[1], corner, header_path,
                                                  folder / job[0] / label(job[1])), jobs))
    order = {cell: index for index, cell in enumerate(CELLS)}
    results.sort(key=lambda result: (order[result.cell], points().index(result.point)))
    write_points(out, results)
    return results


def write_points(path, results):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by seu/sweep_sizes.py run (make sweep); one row a point.\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for result in results:
            writer.writerow(row(result))


# ---------------------------------------------------------------- reading
def read_points(path):
    """[{field: value}] of a points table, numbers converted; a missing, garbled or
    short table is an error."""
    try:
        lines = [line for line in Path(path).read_text().splitlines()
                 if line and not line.startswith("#")]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    records = list(csv.DictReader(lines))
    if not records or list(records[0]) != FIELDS:
        raise SweepError(f"{path}: no table with the columns {', '.join(FIELDS)}")
    found = []
    for number, record in enumerate(records, 2):
        try:
            values = {"cell": record["cell"], "sites": int(record["sites"]),
                      "status": record["status"]}
            settled = values["status"] == "ok"
            if not settled and not values["status"].startswith("unsettled: "):
                raise ValueError(values["status"])
            for name in ("master_l", "slave_l"):
                values[name] = float(record[name])
            for name in FINGERS:
                values[name] = int(record[name])
            for name in (*(f"{name}_ns" for name in TIMES), "clk_pf"):
                values[name] = float(record[name]) if settled else None
            for phase in (0, 1):
                text = record[f"least_clk{phase}_fc"]
                values[f"least_clk{phase}_fc"] = float(text) if text else None
                values[f"node_clk{phase}"] = record[f"node_clk{phase}"]
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"{path} line {number}: cannot be read") from None
        if values["cell"] not in PHASES:
            raise SweepError(f"{path} line {number}: unknown cell {values['cell']}")
        for phase in PHASES[values["cell"]] if settled else ():
            charge = values[f"least_clk{phase}_fc"]
            if charge is None or not qcrit.LOWEST <= charge <= qcrit.HIGHEST:
                raise SweepError(f"{path} line {number}: no charge at CLK = {phase}")
        found.append(values)
    return found


# ---------------------------------------------------------------- choice
def least_of(record, phases):
    """Least charge of a point over the given phases."""
    charges = [record[f"least_clk{phase}_fc"] for phase in phases]
    if any(charge is None for charge in charges):
        raise SweepError(f"{record['cell']} has no charge in every phase of {phases}")
    return min(charges)


def front(records, phases):
    """Points that no other point beats in area without losing charge, or in charge
    without growing, by area then charge."""
    records = [record for record in records if record["status"] == "ok"]
    kept = []
    for record in records:
        area, charge = record["sites"], least_of(record, phases)
        beaten = any(other["sites"] <= area and least_of(other, phases) >= charge
                     and (other["sites"] < area or least_of(other, phases) > charge)
                     for other in records)
        if not beaten:
            kept.append(record)
    return sorted(kept, key=lambda record: (record["sites"], least_of(record, phases)))


def best_within(records, phases, sites):
    """The highest least charge of any point of at most the given area."""
    inside = [least_of(record, phases) for record in records
              if record["sites"] <= sites and record["status"] == "ok"]
    if not inside:
        raise SweepError(f"no settled point of {sites} sites or fewer")
    return max(inside)


def minimum(records, cell):
    found = [record for record in records if record["cell"] == cell and record["status"] == "ok"
             and all(record[name] == value for name, value in MINIMUM.items())]
    if len(found) != 1:
        raise SweepError(f"{len(found)} minimum-size points of {cell}, not one")
    return found[0]


def pick(records, cell, baseline, limit_sites=None):
    """(point, meets) of a hardened cell: the smallest point whose least charge is at
    least HARDNESS times the baseline's in every claimed phase, else the point with
    the highest least charge; both inside the area limit.  Ties in area go to the
    higher charge, then to the shorter clock-to-Q."""
    phases = PHASES[cell]
    inside = [record for record in records if record["cell"] == cell
              and record["status"] == "ok"
              and (limit_sites is None or record["sites"] <= limit_sites)]
    if not inside:
        raise SweepError(f"no point of {cell} inside {limit_sites} sites")

    def meets(record):
        return all(record[f"least_clk{phase}_fc"] >= HARDNESS * baseline[f"least_clk{phase}_fc"]
                   for phase in phases)

    def slower(record):
        return max(record["clk_to_q_rise_ns"], record["clk_to_q_fall_ns"])

    passing = [record for record in inside if meets(record)]
    if passing:
        chosen = min(passing, key=lambda record: (record["sites"], -least_of(record, phases),
                                                  slower(record)))
        return chosen, True
    chosen = min(inside, key=lambda record: (-least_of(record, phases), record["sites"],
                                             slower(record)))
    return chosen, False


def limit_sites(cell, baseline_sites):
    limit = AREA_LIMIT.get(cell)
    return None if limit is None else math.floor(limit * baseline_sites + 1e-9)


def agreement(swept, extracted, bound=0.10):
    """Share by which the sweep's least charge differs from the study's bench on the
    extracted netlist; past the bound is an error."""
    if not (swept > 0 and extracted > 0):
        raise SweepError(f"no agreement of {swept} and {extracted} fC")
    share = swept / extracted - 1
    if abs(share) > bound + 1e-12:
        raise SweepError(f"the sweep's {swept:.1f} fC is {share:+.1%} from the extracted "
                         f"{extracted:.1f} fC, past {bound:.0%}")
    return share


# ---------------------------------------------------------------- report
CLAIM_NAMES = {"slice_frff_x1": "frff", "slice_dfrff_x1": "dfrff"}
# drawn but not swept, set beside the TGFF's front
COMPARISON = {"slice_ggff_x1": "ggff"}


def phase_text(phases):
    return " and ".join(f"CLK = {phase}" for phase in phases)


def charge_text(value):
    return "" if value is None else f"{value:.1f}"


def point_text(record):
    return (f"L {record['master_l']:g}/{record['slave_l']:g}, forward {record['forward']}, "
            f"guard {record['guard']}, feedback {record['feedback']}, clock {record['clock']}")


def comparison_sites(cell, root=ROOT):
    path = root / "cells" / cell / f"{cell}.toml"
    try:
        sites = tomllib.loads(path.read_text()).get("sites")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise SweepError(f"{path}: sites = {sites!r} is not a whole number of sites")
    return sites


def extracted_least(figures, cell, phases):
    names = [f"{CLAIM_NAMES[cell]}_least_clk{phase}_fc" for phase in phases]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SweepError(f"the upset map printed no {', '.join(missing)}")
    return min(figures[name] for name in names)


def report(records, figures, run):
    """Markdown of the sweep: choices, gain split, fronts, check and every point.
    figures are the upset map's printed figures at tt on the extracted cells."""
    cells = {cell: [record for record in records if record["cell"] == cell] for cell in CELLS}
    for cell, found in cells.items():
        if len(found) != len(points()):
            raise SweepError(f"{len(found)} points of {cell}, not {len(points())}")
    tgff = cells["slice_tgff_x1"]
    baseline = minimum(records, "slice_tgff_x1")
    base_sites = baseline["sites"]
    chosen = {}
    for cell in CLAIM_NAMES:
        chosen[cell] = pick(records, cell, baseline, limit_sites(cell, base_sites))

    lines = [f"<!-- Generated by seu/sweep_sizes.py report from reports/sweep_points.csv and "
             f"the runs of {run}. -->", "", "# Hardening sweep", ""]
    lines += [
        "The FRFF and the DFRFF were re-sized by a sweep of their schematics at tt, and the "
        "TGFF was swept on the same grid. The grid holds the lengths of the master and slave "
        "forward inverters (m1 to m2, s1 to s2) in "
        f"{len(LENGTHS)} pairs, {', '.join(f'{m:g}/{s:g}' for m, s in LENGTHS)} um, times one or "
        "two fingers of the drawn 0.45/1.05 um devices for the forward inverters, the guard-gate "
        "stacks (in the TGFF its feedback inverters, in the FRFF also its slave feedback "
        "inverter), the feedback transmission gates and the clock inverters, so "
        f"{len(points())} points a cell. Each point is scored by its least critical charge over "
        "every node in the phases the cell claims (the TGFF in both), clock and floating nodes "
        "included, with the searches of the upset study, and by its clock-to-Q and setup at "
        "0.463 ns and 2.2 fF, its CLK pin capacitance at the Liberty's capacitance point and "
        "its width in sites, estimated from the diffusion strips it needs. The schematic gives "
        "no wiring capacitance, so its charges, delays and pin capacitance read lower than the "
        f"drawn cell's. The points are those of `make sweep`, and this report is from `{run}`.",
        ""]

    # choices
    lines += ["## 1 Chosen points", "",
              "The drawn point of each hardened cell is the smallest whose least charge is at "
              f"least {HARDNESS:g} times the minimum-size TGFF's in every phase it claims, "
              "inside the specification's FRFF area of 1.15 times the TGFF's "
              f"({limit_sites('slice_frff_x1', base_sites)} sites). Where no point meets that, "
              "it is the point with the highest least charge inside the limit. The TGFF of equal "
              "area is the best TGFF point of at most the same width.", "",
              "| Cell | Point | Sites | To TGFF area | CLK = 0 (fC) | CLK = 1 (fC) | Over "
              "minimum TGFF | Over TGFF of equal area | Clock-to-Q rise, fall (ns) | Setup rise, "
              "fall (ns) | CLK pin (fF) | Meets 2 |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = [("slice_tgff_x1", baseline, None)] + [(cell, record, meets)
                                                  for cell, (record, meets) in chosen.items()]
    for cell, record, meets in rows:
        phases = PHASES[cell]
        least = least_of(record, phases)
        over_min = least / least_of(baseline, phases)
        equal = best_within(tgff, phases, record["sites"])
        lines.append(
            f"| {cell} | {point_text(record)} | {record['sites']} | "
            f"{record['sites'] / base_sites:.3f} | {charge_text(record['least_clk0_fc'])} | "
            f"{charge_text(record['least_clk1_fc'])} | {over_min:.2f} | {least / equal:.2f} | "
            f"{record['clk_to_q_rise_ns']:.3f}, {record['clk_to_q_fall_ns']:.3f} | "
            f"{record['setup_rise_ns']:.3f}, {record['setup_fall_ns']:.3f} | "
            f"{record['clk_pf'] * 1000:.2f} | {'' if meets is None else 'yes' if meets else 'no'} |")
    lines.append("")

    # gain split
    lines += ["## 2 Sizing and guard gates", "",
              "Each claim is split below into what the sizing alone gives, the best TGFF of the "
              "drawn point's width over the minimum-size TGFF, and what the guard gates give at "
              "equal area, the drawn point over that TGFF.", "",
              "| Claim | Minimum TGFF (fC) | TGFF of equal area (fC) | Drawn point (fC) | "
              "Sizing alone | Guard gates at equal area |", "|---|---|---|---|---|---|"]
    for cell, (record, _) in chosen.items():
        for phase in PHASES[cell]:
            low = baseline[f"least_clk{phase}_fc"]
            equal = best_within(tgff, (phase,), record["sites"])
            mine = record[f"least_clk{phase}_fc"]
            lines.append(f"| {cell} at CLK = {phase} | {low:.1f} | {equal:.1f} | {mine:.1f} | "
                         f"{equal / low:.2f} | {mine / equal:.2f} |")
    lines.append("")

    # fronts
    lines += ["## 3 Pareto fronts", "",
              "The table gives the highest least charge (fC) that each cell reaches at each "
              "width or less, over the phases named, so each column steps along that cell's "
              "front of least charge against area. The FRFF is set beside the TGFF at CLK = 1 "
              "and the DFRFF beside the TGFF over both phases.", "",
              "| Sites | TGFF, CLK = 1 | FRFF, CLK = 1 | TGFF, both | DFRFF, both |",
              "|---|---|---|---|---|"]
    columns = [("slice_tgff_x1", (1,)), ("slice_frff_x1", (1,)), ("slice_tgff_x1", (0, 1)),
               ("slice_dfrff_x1", (0, 1))]
    steps = sorted({record["sites"] for cell, phases in columns
                    for record in front(cells[cell], phases)})
    for sites in steps:
        texts = []
        for cell, phases in columns:
            inside = [least_of(record, phases) for record in cells[cell]
                      if record["sites"] <= sites and record["status"] == "ok"]
            texts.append(f"{max(inside):.1f}" if inside else "")
        lines.append(f"| {sites} | " + " | ".join(texts) + " |")
    lines.append("")
    for cell, phases in columns:
        kept = front(cells[cell], phases)
        lines.append(f"The front of {cell} over {phase_text(phases)} holds "
                     + ", ".join(f"{record['sites']} sites at {least_of(record, phases):.1f} fC "
                                 f"({point_text(record)})" for record in kept) + ".")
        lines.append("")

    # extracted check
    lines += ["## 4 Sweep against the extracted cells", "",
              "The least charge of each drawn point on its schematic is set below beside the "
              "upset map's figure at tt on the extracted cell, and must agree within 10 %.", "",
              "| Cell | Phases | Sweep (fC) | Extracted (fC) | Difference | Within 10 % |",
              "|---|---|---|---|---|---|"]
    misses = []
    for cell, record, _ in rows:
        phases = PHASES[cell] if cell != "slice_tgff_x1" else (0, 1)
        swept = least_of(record, phases)
        if cell == "slice_tgff_x1":
            measured = min(figures[f"tgff_least_clk{phase}_fc"] for phase in phases)
        else:
            measured = extracted_least(figures, cell, phases)
        try:
            agreement(swept, measured)
            within = "yes"
        except SweepError as error:
            misses.append(f"{cell}: {error}")
            within = "no"
        lines.append(f"| {cell} | {phase_text(phases)} | {swept:.1f} | {measured:.1f} | "
                     f"{swept / measured - 1:+.1%} | {within} |")
    lines.append("")

    # comparison cells
    lines += ["## 5 Comparison flip-flop", "",
              "The GGFF was drawn at the TGFF's device sizes and not swept. Its least charge "
              "on the extracted cell at tt, from the upset map, is set below over the "
              "extracted minimum-size TGFF of the same map, and over the best TGFF point of "
              "at most its width on the schematic grid of this sweep, which reads the TGFF "
              "lower than its extracted cell (section 4).", "",
              "| Cell | Sites | Phase | Extracted (fC) | Minimum TGFF, extracted (fC) | TGFF of "
              "equal area, schematic (fC) | Over minimum TGFF | Over TGFF of equal area |",
              "|---|---|---|---|---|---|---|---|"]
    for cell, name in COMPARISON.items():
        sites = comparison_sites(cell)
        for phase in (0, 1):
            keys = (f"{name}_least_clk{phase}_fc", f"tgff_least_clk{phase}_fc")
            missing = [key for key in keys if key not in figures]
            if missing:
                raise SweepError(f"the upset map printed no {', '.join(missing)}")
            mine, low = (figures[key] for key in keys)
            equal = best_within(tgff, (phase,), sites)
            lines.append(f"| {cell} | {sites} | CLK = {phase} | {mine:.1f} | {low:.1f} | "
                         f"{equal:.1f} | {mine / low:.2f} | {mine / equal:.2f} |")
    lines.append("")

    # every point
    lines += ["## 6 Every point", "",
              "Every point of the sweep is listed below, with the node that upsets first in each "
              "phase.", "",
              "| Cell | L master/slave (um) | Forward | Guard | Feedback | Clock | Sites | "
              "CLK = 0 (fC) | CLK = 1 (fC) | Clock-to-Q rise, fall (ns) | Setup rise, fall (ns) | "
              "CLK pin (fF) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        if record["status"] != "ok":
            lines.append(
                f"| {record['cell']} | {record['master_l']:g}/{record['slave_l']:g} | "
                f"{record['forward']} | {record['guard']} | {record['feedback']} | "
                f"{record['clock']} | {record['sites']} | {record['status']} | | | | |")
            continue
        lows = []
        for phase in (0, 1):
            value = record[f"least_clk{phase}_fc"]
            lows.append("" if value is None else f"{value:.1f} ({record[f'node_clk{phase}']})")
        lines.append(
            f"| {record['cell']} | {record['master_l']:g}/{record['slave_l']:g} | "
            f"{record['forward']} | {record['guard']} | {record['feedback']} | {record['clock']} | "
            f"{record['sites']} | {lows[0]} | {lows[1]} | {record['clk_to_q_rise_ns']:.3f}, "
            f"{record['clk_to_q_fall_ns']:.3f} | {record['setup_rise_ns']:.3f}, "
            f"{record['setup_fall_ns']:.3f} | {record['clk_pf'] * 1000:.2f} |")
    return "\n".join(lines) + "\n", misses


def main(argv):
    if len(argv) >= 3 and argv[1] == "run":
        cells = argv[3:] or list(CELLS)
        workers = os.cpu_count() or 1
        started = time.time()
        before = os.times()
        sweep(cells, Path(argv[2]), workers)
        after = os.times()
        cpu = after.children_user + after.children_system - before.children_user \
            - before.children_system
        print(f"sweep: {len(cells) * len(points())} points, {cpu / 60:.1f} CPU-minutes, "
              f"{(time.time() - started) / 60:.1f} minutes wall on {workers} cores")
    elif len(argv) == 5 and argv[1] == "report":
        from .report_upset import ReportError, read_figures
        try:
            figures = read_figures(Path(argv[2]) / "upset_map" / "tt" / "command.log")
        except ReportError as error:
            raise SweepError(str(error)) from None
        text, misses = report(read_points(ROOT / "reports" / "sweep_points.csv"), figures,
                              argv[4])
        Path(argv[3]).write_text(text)
        if misses:
            raise SweepError("wrote the report, but " + "; ".join(misses))
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SweepError as error:
        sys.exit(f"seu.sweep_sizes: {error}")
