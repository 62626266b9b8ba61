# ============================================================================
# report_upset.py           upset report from the strike benches
# ============================================================================
"""python3 -m seu.report_upset SPEC_FOLDER TRACES.csv TIMES.txt OUT.md RUN

SPEC_FOLDER is the spec folder of a signoff run, which holds the run folders
upset_map/CORNER (nodes_CELL.csv and command.log) and guard_filter/CORNER
(command.log); TRACES.csv is written by seu.trace, TIMES.txt by make
search-times.
"""

import csv
import re
import sys
from pathlib import Path

from .qcrit import (BASELINE, CLAIMS, CLOCK_NODES, FALL_TAU, HIGHEST, LOWEST, PULSE_TAUS, STEPS,
                    STORAGE_NODES, QcritError, short)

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
             "and the clock nodes cn and cp of the extracted slice_tgff_x1, slice_frff_x1 and "
             "slice_dfrff_x1 at tt and ss. D moves away from the stored Q 0.5 ns into each "
             "clock phase and the strike comes 2 ns into it, after the DFRFF's write window. "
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
                        ("dfrff_s2_clk0", "DFRFF slave, s2 at CLK = 0")):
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
    except (ReportError, QcritError) as error:
        sys.exit(f"report_upset: {error}")
    out.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
