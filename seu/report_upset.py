# ============================================================================
# report_upset.py           upset report from the strike benches
# ============================================================================
"""python3 -m seu.report_upset SPEC_FOLDER TRACES.csv TIMES.txt OUT.md RUN

SPEC_FOLDER is the spec folder of a signoff run, which holds the run folders
upset_map/CORNER (nodes_CELL.csv and command.log), guard_filter/CORNER,
window_strike/CORNER and guard_node/CORNER (command.log), stacking/tt
(stacks.csv and command.log) and pairs/tt (command.log); the spacing is
measured on build/gds.  TRACES.csv is written by seu.trace, TIMES.txt by make
search-times.
"""

import csv
import re
import sys
from pathlib import Path

from . import spacing
from .qcrit import (BASELINE, CLAIMS, CLOCK_NODES, COMPARED, FALL_TAU, HIGHEST, LOWEST,
                    PULSE_TAUS, STEPS, STORAGE_NODES, QcritError, short)

CORNERS = ("tt", "ss")
CASES = ((0, 0), (0, 1), (1, 0), (1, 1))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIGNOFF_CPU_MINUTES = 60


class ReportError(RuntimeError):
    """Bench output or timings that cannot be reported."""


# ---------------------------------------------------------------- reading
def read_nodes(path):
    """[(phase, stored, node, level, sense, floating, charge)] of a map table, with
    charge None where the search held and 'immune' where no strike was run."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    rows = []
    for number, record in enumerate(records, 2):
        try:
            value = record["qcrit_fc"]
            charge = None if value == "held" else value if value == "immune" else float(value)
            rows.append((int(record["phase"]), int(record["stored"]), record["node"],
                         float(record["level"]), record["sense"], record["floating"] == "1",
                         charge))
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{path} line {number}: cannot be read") from None
        if isinstance(charge, float) and not LOWEST <= charge <= HIGHEST:
            raise ReportError(f"{path} line {number}: {charge} fC is outside the search")
        if record["floating"] not in ("0", "1"):
            raise ReportError(f"{path} line {number}: floating is neither 0 nor 1")
    if not rows:
        raise ReportError(f"{path}: no searches")
    return rows


def read_figures(path):
    """{name: value} of the 'name = number' lines that a bench printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    found = {}
    for line in lines:
        matched = FIGURE.match(line.strip())
        if matched:
            try:
                found[matched[1]] = float(matched[2])
            except ValueError:
                raise ReportError(f"{path}: '{line}' is not a number") from None
    if not found:
        raise ReportError(f"{path}: no figures")
    return found


def read_traces(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    if not records or any("cell" not in record or "m1_ps" not in record for record in records):
        raise ReportError(f"{path}: no traced runs")
    return records


def read_times(path):
    """[(cell, node, start, wall s, CPU s)] of the timed searches."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    times = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            cell, node, start, wall, cpu = words[0], words[1], words[2], float(words[3]), \
                float(words[4])
        except (IndexError, ValueError):
            raise ReportError(f"{path}:{number}: '{line}' is not cell, node, start, wall and CPU") \
                from None
        if len(words) != 5 or wall <= 0 or cpu <= 0:
            raise ReportError(f"{path}:{number}: '{line}' is not cell, node, start, wall and CPU")
        times.append((cell, node, start, wall, cpu))
    if not times:
        raise ReportError(f"{path}: no timed search")
    return times


def figure(figures, name, where):
    if name not in figures:
        raise ReportError(f"{where}: no figure {name}")
    return figures[name]


# ---------------------------------------------------------------- tables
def weakest(rows, phase):
    """(charge, node, stored) of the least searched charge of a phase; a held
    search counts at the top of the range, and the first of equal ones wins."""
    searched = [(HIGHEST if charge is None else charge, node, stored)
                for p, stored, node, _, _, _, charge in rows if p == phase and charge != "immune"]
    if not searched:
        raise ReportError(f"no search at CLK = {phase}")
    return min(searched, key=lambda item: item[0])


def cell_text(charges):
    """Text of one map cell: the least of a node's searches in one case."""
    if not charges:
        return "-"
    if all(charge == "immune" for charge, _ in charges):
        return "no strike"
    searched = [(HIGHEST if charge is None else charge, floating) for charge, floating in charges
                if charge != "immune"]
    charge, floating = min(searched)
    held = all(value is None for value, _ in charges if value != "immune")
    text = "held" if held else f"{charge:.1f}"
    return text + (" (f)" if floating else "")


def report(maps, filters, traces, times, run):
    """maps: {(corner, cell): rows}; filters and the map figures: {corner: figures}."""
    cells = list(STORAGE_NODES)
    tau = round(FALL_TAU * 1e12)
    lines = [f"<!-- Generated by seu/report_upset.py from the runs of {run}. -->", "",
             "# Upset study", "",
             "The bench upset_map strikes every storage node of Table 4 of the architecture "
             "and the clock nodes cn and cp of the extracted "
             f"{', '.join(cells[:-1])} and {cells[-1]} at tt and ss. D moves away from the stored Q 0.5 ns into each "
             "clock phase, and the strike comes 2 ns into CLK = 0 and 2.5 ns into CLK = 1, after "
             "the DFRFF's write window and the return of its m1 to the rail. "
             f"A strike is a double-exponential current of 5 ps rise and {tau} ps fall whose "
             "sense follows the struck drain's implant. Each search starts from the node "
             "voltages of a 0 fC run 0.1 ns before the strike (.ic), runs "
             f"{HIGHEST:g} fC and otherwise bisects from {LOWEST:g} to {HIGHEST:g} fC on a log "
             f"scale in {STEPS} steps. An upset is a wrong Q at the end of the phase. A "
             "floating node, a net with no conducting path to a rail at the strike, is struck "
             "in every sense its implants allow and judged on Q at the end of the following "
             "phase, after the edge at which it meets m1 or s1. The figures are from "
             f"`{run}`.", "",
             "## 1 Least critical charge and hardness", "",
             "The table below gives each cell's least critical charge over every node in each "
             "phase, floating and clock nodes included, with the node and the stored Q. A node "
             f"that holds at {HIGHEST:g} fC counts as {HIGHEST:g} fC.", "",
             "| Cell | Corner | CLK = 0 (fC) | Node, Q | CLK = 1 (fC) | Node, Q |",
             "|---|---|---|---|---|---|"]
    least = {}
    for cell in cells:
        for corner in CORNERS:
            row = [cell, corner]
            for phase in (0, 1):
                charge, node, stored = weakest(maps[(corner, cell)], phase)
                least[(corner, cell, phase)] = charge
                row += [f"{charge:.1f}", f"{node}, {stored}"]
            lines.append("| " + " | ".join(row) + " |")
    lines += ["", "The hardened cells are held against the drawn minimum-size TGFF in the "
              "phases they claim. The rows require at least 2 and print the library's goal "
              "of 5.", "",
              "| Claim | tt | ss |", "|---|---|---|"]
    for cell, phase in CLAIMS:
        ratios = [least[(corner, cell, phase)] / least[(corner, BASELINE, phase)]
                  for corner in CORNERS]
        lines.append(f"| {cell} at CLK = {phase} over {BASELINE} | "
                     + " | ".join(f"{value:.2f}" for value in ratios) + " |")
    compared = [(cell, phase) for cell, phase in COMPARED if cell in cells]
    if compared:
        lines += ["", "The comparison cells claim no hardness. The table below gives their "
                  "least critical charge over the TGFF's in the same phase, and its rows are "
                  "printed only.", "", "| Comparison | tt | ss |", "|---|---|---|"]
        for cell, phase in compared:
            ratios = [least[(corner, cell, phase)] / least[(corner, BASELINE, phase)]
                      for corner in CORNERS]
            lines.append(f"| {cell} at CLK = {phase} over {BASELINE} | "
                         + " | ".join(f"{value:.2f}" for value in ratios) + " |")

    lines += ["", "## 2 Node map", "",
              "Each entry is the least critical charge (fC) of a node in one state, over the "
              "senses struck. (f) marks a floating node, and no strike a node at a rail whose "
              "drains can only push it further toward that rail.", ""]
    for corner in CORNERS:
        for cell in cells:
            rows = maps[(corner, cell)]
            lines += [f"The table below gives {cell} at {corner}.", "",
                      "| Node | CLK = 0, Q = 0 | CLK = 0, Q = 1 | CLK = 1, Q = 0 | CLK = 1, Q = 1 |",
                      "|---|---|---|---|---|"]
            for node in STORAGE_NODES[cell] + CLOCK_NODES:
                entries = [cell_text([(charge, floating) for p, s, n, _, _, floating, charge in rows
                                      if (p, s, n) == (phase, stored, node)])
                           for phase, stored in CASES]
                lines.append(f"| {node} | " + " | ".join(entries) + " |")
            lines.append("")

    lines += ["## 3 Floating nodes", "",
              "The table below lists each floating node with its level before the strike.", "",
              "| Cell | Corner | CLK | Q | Node | Level (V) | Senses | Least (fC) |",
              "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner in CORNERS:
            found = {}
            for phase, stored, node, level, sense, floating, charge in maps[(corner, cell)]:
                if floating:
                    found.setdefault((phase, stored, node, level), []).append((sense, charge))
            for (phase, stored, node, level), struck in sorted(found.items()):
                senses = ", ".join(sense for sense, _ in struck)
                lines.append(f"| {cell} | {corner} | {phase} | {stored} | {node} | {level:.2f} | "
                             f"{senses} | {cell_text([(c, True) for _, c in struck])[:-4]} |")

    lines += ["", "## 4 Why m1 is weak", "",
              "m1 at CLK = 1 is struck at tt with 1.1 times its critical charge, in the stored "
              "state where it is weakest (`python -m seu.trace`). The table gives the time "
              "after the strike at which each node crosses half the supply, and, for the "
              "DFRFF, the interval in which the master guard gate's inputs m2 and sf disagree, "
              "so that it drives mf neither way.", "",
              "| Cell | Q before | Critical (fC) | Struck (fC) | m1 (ps) | m2 (ps) | mf (ps) | "
              "sf (ps) | Q (ps) | Guard gate drives neither way (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for record in traces:
        gap = (f"{record['neither_from_ps']} to {record['neither_to_ps']}"
               if record["neither_from_ps"] else "no guard gate")
        lines.append(f"| {record['cell']} | {record['stored']} | {record['qcrit_fc']} | "
                     f"{record['struck_fc']} | {record['m1_ps'] or '-'} | {record['m2_ps'] or '-'} | "
                     f"{record['mf_ps'] or '-'} | {record['sf_ps'] or '-'} | {record['q_ps'] or '-'} "
                     f"| {gap} |")
    lines += ["", "At CLK = 1 the master feedback gate is open, so in both cells the strike drags "
              "mf across half the supply with m1, before m2 has moved, and the feedback that "
              "would restore m1 is lost with it. In the DFRFF the guard gate then sees m2 and "
              "sf disagree and drives mf neither way until the transparent slave has carried "
              "the wrong value round to sf. The guard gate filters a disturbance on m2, not "
              "one on m1 or mf.", ""]

    lines += ["## 5 Guard-gate filter width", "",
              "The bench guard_filter forces a guard gate's direct input to the other rail "
              "through 1 S, with 5 ps ramps, for a width found by bisection, in the phase in "
              "which the gate closes the loop, and takes the least over both stored values of "
              "the longest width that leaves Q intact. The two-inverter delay is that of a "
              "slice_inv_x1 driving a copy of itself which drives a third, as the mean of both "
              "edges at its input.", "",
              "| Guard gate | tt (ns) | Over two inverters | ss (ns) | Over two inverters |",
              "|---|---|---|---|---|"]
    for name, label in (("frff_m2_clk1", "FRFF master, m2 at CLK = 1"),
                        ("dfrff_m2_clk1", "DFRFF master, m2 at CLK = 1"),
                        ("dfrff_s2_clk0", "DFRFF slave, s2 at CLK = 0"),
                        ("ggff_m2_clk1", "GGFF master, m2 at CLK = 1"),
                        ("ggff_s2_clk0", "GGFF slave, s2 at CLK = 0")):
        values = []
        for corner in CORNERS:
            width = figure(filters[corner], f"{name}_filter_ns", f"guard_filter at {corner}")
            held = figure(filters[corner], f"{name}_held", f"guard_filter at {corner}")
            ratio = figure(filters[corner], f"{name}_over_inverters", f"guard_filter at {corner}")
            values += ["held" if held else f"{width:.3f}", f"{ratio:.2f}"]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    lines += ["", "The two-inverter delay is "
              + " and ".join(f"{figure(filters[corner], 'inverter_pair_ns', corner):.3f} ns at "
                             f"{corner}" for corner in CORNERS) + ".", ""]

    map_figures = maps["figures"]
    lines += ["## 6 Pulse length", "",
              "Each cell's weakest node in each phase at tt is struck again with a fall of 20 "
              f"and 150 ps, beside the {tau} ps of the map.", "",
              "| Cell | Phase | 20 ps (fC) | "
              f"{tau} ps (fC) | 150 ps (fC) |", "|---|---|---|---|---|"]
    for cell in cells:
        for phase in (0, 1):
            values = [figure(map_figures["tt"], f"{short(cell)}_tf{round(t * 1e12)}_clk{phase}_fc",
                             "upset_map at tt") for t in PULSE_TAUS]
            lines.append(f"| {cell} | CLK = {phase} | {values[0]:.1f} | "
                         f"{least[('tt', cell, phase)]:.1f} | {values[1]:.1f} |")

    lines += ["", "## 7 Cost", "",
              "One search on cn at tt, CLK = 0 and Q = 0 was timed by `make search-times` from "
              "the history's state and from power-up, each with its own 0 fC run.", "",
              "| Cell | Node | Start | Wall (s) | CPU (s) |", "|---|---|---|---|---|"]
    lines += [f"| {cell} | {node} | {start} | {wall:.1f} | {cpu:.1f} |"
              for cell, node, start, wall, cpu in times]
    spent = [figure(map_figures[corner], "map_cpu_minutes", f"upset_map at {corner}")
             for corner in CORNERS]
    lines += ["", f"The map took {spent[0]:.1f} CPU-minutes at tt, with the pulse-length runs, "
              f"and {spent[1]:.1f} at ss, against the {SIGNOFF_CPU_MINUTES} that Table 9 of the "
              "architecture allows for every signoff run.", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- bulk strikes
STACK_PARTS = ("output", "inner", "both")


def read_table(path, columns):
    """Records of a bench's CSV table, which must hold the columns named."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    if not records:
        raise ReportError(f"{path}: no rows")
    for number, record in enumerate(records, 2):
        if any(record.get(column) in (None, "") for column in columns):
            raise ReportError(f"{path} line {number}: cannot be read")
    return records


def charge_cell(text, where):
    if text in ("held", "no strike"):
        return text
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is no charge") from None
    if not LOWEST <= value <= HIGHEST:
        raise ReportError(f"{where}: {value} fC is outside the search")
    return f"{value:.1f}"


def stack_rows(records):
    """Rows of the stacking table: each stack and state with its three charges."""
    found = {}
    for record in records:
        key = (record["cell"], record["stack"], record["phase"], record["stored"],
               record["drains_um"])
        if record["strike"] not in STACK_PARTS:
            raise ReportError(f"stacking strike '{record['strike']}' is none of {STACK_PARTS}")
        found.setdefault(key, {})[record["strike"]] = charge_cell(
            record["qcrit_fc"], f"{record['cell']} {record['stack']}")
    rows = []
    for (cell, stack, phase, stored, gap), parts in found.items():
        if set(parts) != set(STACK_PARTS):
            raise ReportError(f"{cell} {stack} at CLK = {phase}, Q = {stored} lacks a strike")
        rows.append(f"| {cell} | {stack.replace('_', ' ')} | CLK = {phase}, Q = {stored} | "
                    + " | ".join(parts[part] for part in STACK_PARTS) + f" | {gap} |")
    return rows


def stack_ratios(records):
    """(least, greatest) of the shared strike over the output drain alone, and the
    least of the inner node alone over it, held strikes counted at the top."""
    found = {}
    for record in records:
        key = (record["cell"], record["stack"], record["phase"], record["stored"])
        text = charge_cell(record["qcrit_fc"], f"{record['cell']} {record['stack']}")
        if text != "no strike":
            found.setdefault(key, {})[record["strike"]] = \
                HIGHEST if text == "held" else float(record["qcrit_fc"])
    shared = [parts["both"] / parts["output"] for parts in found.values()
              if {"both", "output"} <= set(parts)]
    inner = [parts["inner"] / parts["output"] for parts in found.values()
             if {"inner", "output"} <= set(parts)]
    if not shared or not inner:
        raise ReportError("no stack was struck on its output and both drains")
    return (min(shared), max(shared)), min(inner)


def bulk_report(stacks, spacings, pair_figures, windows, costs, run):
    """Sections on stacking, node spacing, the nearest pairs and the write window.
    stacks: records of stacks.csv; spacings: {cell: ([Pair], [picked Pair])};
    pair_figures and costs: printed figures at tt; windows: {corner: figures}."""
    lines = ["## 8 Stacking", "",
             "The bench stacking strikes each guard-gate stack of the FRFF and the DFRFF at tt "
             "in every state in which it is off while the other stack holds the output. Each "
             "stack is struck on its output drain, on its inner node and on both at once with "
             "the charge split evenly, all in its own implant's sense (discharge for n, charge "
             "for p). A strike that includes the held output is judged on Q at the end of its "
             "phase and of the following one, and an upset at either counts. An inner node that "
             "floats is judged at the end of the following phase. The drain spacing is the "
             "least edge-to-edge distance between the output's and the inner node's drain "
             f"diffusions of the stack's implant in the built GDS. The figures are from `{run}`.",
             "",
             "| Cell | Stack | State | Output drain (fC) | Inner node (fC) | Both (fC) | "
             "Drain spacing (um) |", "|---|---|---|---|---|---|---|"]
    lines += stack_rows(stacks)
    shared, inner = stack_ratios(stacks)
    worse = "no easier" if shared[0] >= 1 else "easier"
    lines += ["", f"A strike shared by a stack's two drains needs {shared[0]:.2f} to "
              f"{shared[1]:.2f} times the charge that upsets its output drain alone, and its "
              f"inner node alone needs {inner:.2f} times or more. In bulk a track that reaches "
              f"both drains of a stack is therefore {worse} to upset than one on the output "
              "drain alone, and the output drain stays the stack's weak point.",
              "", "## 9 Node spacing", "",
              "seu/spacing.py extracts the nets of the built GDS with klayout.db, finds each "
              "storage and clock node by its Metal1 label, and measures the least edge-to-edge "
              "distance between the drain diffusions (Activ under no GatPoly) of every pair, "
              "n+ (Activ outside pSD) and p+ (Activ inside pSD) apart. A pair marked struck is "
              "at or below the third-smallest spacing of the cell's storage-node pairs of that "
              "implant, ties included. A dash marks a pair with no drains of that implant on "
              "one side.", ""]
    for cell, (pairs, picked) in spacings.items():
        table = {}
        for pair in pairs:
            table.setdefault((pair.first, pair.second), {})[pair.implant] = pair
        lines += [f"The table below gives {cell}.", "",
                  "| Pair | n+ (um) | p+ (um) | Struck |", "|---|---|---|---|"]
        for (first, second), own in sorted(table.items(), key=lambda item: min(
                pair.distance for pair in item[1].values())):
            marks = [implant for implant, pair in own.items() if pair in picked]
            lines.append(f"| {first}, {second} | "
                         + " | ".join(f"{own[implant].distance:.3f}" if implant in own else "-"
                                      for implant in ("n+", "p+"))
                         + f" | {', '.join(marks)} |")
        lines.append("")
    lines += ["## 10 Nearest pairs struck at once", "",
              "The bench pairs strikes each struck pair of section 9 at tt with the charge split "
              "evenly, both nodes in the sense of the pair's implant, in every state in which "
              "both hold a value, and each node alone as the map strikes it in the same states. "
              "A pair in which neither node can move toward an upset in that sense is no "
              "strike. Each figure is the least over the states.", "",
              "| Cell | Implant | Pair | Spacing (um) | Pair (fC) | First alone (fC) | "
              "Second alone (fC) |", "|---|---|---|---|---|---|---|"]
    for cell, (_, picked) in spacings.items():
        for pair in picked:
            label = f"{short(cell)}_pair_{pair.first}_{pair.second}_{pair.implant[0]}"
            if f"{label}_struck" in pair_figures:
                values = ["no strike", "-", "-"]
            else:
                values = [f"{figure(pair_figures, f'{label}_{part}_fc', 'pairs at tt'):.1f}"
                          if part == "least" or f"{label}_{part}_fc" in pair_figures else "-"
                          for part in ("least", "first", "second")]
            lines.append(f"| {cell} | {pair.implant} | {pair.first}, {pair.second} | "
                         f"{pair.distance:.3f} | " + " | ".join(values) + " |")
    lines += ["", "## 11 Strike inside the write window", "",
              "The bench window_strike writes the other value into the DFRFF at a rising edge "
              "and strikes m1 inside the write window, when s2 has turned and qd not yet, so sf "
              "floats (the bench fails if it does not). Q is loaded with 2.2 fF, as in the map. "
              "m1 floats then, so it is struck in both senses and judged at the end of the "
              "phase and of the following one. The map's m1 at CLK = 1 is searched in the same "
              "run.", "",
              "| Corner | Strike after the edge (ns) | Writing 1 (fC) | Writing 0 (fC) | "
              "Map's m1 at CLK = 1 (fC) | Window over map |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = windows[corner]
        where = f"window_strike at {corner}"
        lines.append(f"| {corner} | {figure(found, 'window_strike_ns', where):.2f} | "
                     f"{figure(found, 'dfrff_m1_write1_fc', where):.1f} | "
                     f"{figure(found, 'dfrff_m1_write0_fc', where):.1f} | "
                     f"{figure(found, 'dfrff_m1_map_clk1_fc', where):.1f} | "
                     f"{figure(found, 'dfrff_m1_window_over_map', where):.3f} |")
    lines += ["", "The same run strikes the TGFF's and the FRFF's m1 at the same time after the "
              "same write edge, so that the three cells compare like with like.", "",
              "| Corner | Cell | Writing 1 (fC) | Writing 0 (fC) | Map's m1 at CLK = 1 (fC) | "
              "Least over the TGFF's |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found, where = windows[corner], f"window_strike at {corner}"
        for cell in ("slice_tgff_x1", "slice_frff_x1", "slice_dfrff_x1"):
            name = short(cell)
            ratio = ("1.000" if cell == "slice_tgff_x1" else
                     f"{figure(found, f'{name}_m1_window_over_tgff', where):.3f}")
            lines.append(f"| {corner} | {cell} | {figure(found, f'{name}_m1_write1_fc', where):.1f} | "
                         f"{figure(found, f'{name}_m1_write0_fc', where):.1f} | "
                         f"{figure(found, f'{name}_m1_map_clk1_fc', where):.1f} | {ratio} |")
    lines += ["", "The study's benches of this section took "
              + ", ".join(f"{minutes:.2f} CPU-minutes ({name})" for name, minutes in costs.items())
              + ".", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__.strip())
    spec, traces, times, out, run = Path(argv[1]), argv[2], argv[3], Path(argv[4]), argv[5]
    try:
        maps = {(corner, cell): read_nodes(spec / "upset_map" / corner / f"nodes_{cell}.csv")
                for corner in CORNERS for cell in STORAGE_NODES}
        maps["figures"] = {corner: read_figures(spec / "upset_map" / corner / "command.log")
                           for corner in CORNERS}
        filters = {corner: read_figures(spec / "guard_filter" / corner / "command.log")
                   for corner in CORNERS}
        text = report(maps, filters, read_traces(traces), read_times(times), run)
        stacks = read_table(spec / "stacking" / "tt" / "stacks.csv",
                            ("cell", "stack", "phase", "stored", "strike", "qcrit_fc",
                             "drains_um"))
        spacings = {}
        for cell in STORAGE_NODES:
            gds = Path(__file__).resolve().parents[1] / "build" / "gds" / f"{cell}.gds"
            pairs = spacing.pair_table(gds, spacing.cell_nodes(cell), cell)
            storage = [pair for pair in pairs if pair.first in STORAGE_NODES[cell]
                       and pair.second in STORAGE_NODES[cell]]
            spacings[cell] = (pairs, spacing.nearest(storage))
        pair_figures = read_figures(spec / "pairs" / "tt" / "command.log")
        windows = {corner: read_figures(spec / "window_strike" / corner / "command.log")
                   for corner in CORNERS}
        stack_figures = read_figures(spec / "stacking" / "tt" / "command.log")
        guard = {corner: read_figures(spec / "guard_node" / corner / "command.log")
                 for corner in CORNERS}
        costs = {"stacking at tt": figure(stack_figures, "stacks_cpu_minutes", "stacking"),
                 "pairs at tt": figure(pair_figures, "pairs_cpu_minutes", "pairs"),
                 **{f"window_strike at {corner}": figure(windows[corner], "window_cpu_minutes",
                                                         "window_strike") for corner in CORNERS},
                 **{f"guard_node at {corner}": figure(guard[corner], "node_cpu_minutes",
                                                      "guard_node") for corner in CORNERS}}
        text += "\n" + bulk_report(stacks, spacings, pair_figures, windows, costs, run)
    except (ReportError, QcritError, spacing.SpacingError) as error:
        sys.exit(f"report_upset: {error}")
    out.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
