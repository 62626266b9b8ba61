# ============================================================================
# report_block.py           routed block report from the flow's figures
# ============================================================================
"""Usage: report_block.py FIGURES.txt OUT.md RUN

FIGURES.txt is written by block/flow.tcl, with OpenSTA's clock reports
clock_tt.rpt and clock_ss.rpt beside it.  Utilisation is worked out here
from the cell counts and the committed LEF sizes, so it does not rest on the
flow's own figure.
"""

import re
import sys
from pathlib import Path

from report_area import AreaError, macro_size

ROOT = Path(__file__).resolve().parents[1]
PHYSICAL = ("slice_fill", "slice_tap")      # cells with no logic
NEEDED = ("setup_slack_tt", "hold_slack_tt", "setup_slack_ss", "hold_slack_ss",
          "route_violations", "max_cap_violations", "die_um", "core_um",
          "clock_buffers", "clock_fanout")
CORNERS = ("tt", "ss")
EDGES = {"rise -> rise": "rise", "fall -> fall": "fall"}
ROUNDING = 0.0015       # two values printed to 1 ps, and their difference


class BlockError(RuntimeError):
    """Flow figures that are missing or cannot be read."""


def read_figures(path):
    """{name: [numbers]} of a figures file; every line must parse."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: cannot be read ({error.strerror})") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            figures[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise BlockError(f"{path}:{number}: '{line.strip()}' is not a name and numbers") from None
        if not figures[words[0]]:
            raise BlockError(f"{path}:{number}: {words[0]} has no value")
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}")
    if not any(name.startswith("cells_") for name in figures):
        raise BlockError(f"{path}: no cell counts")
    return figures


NUMBER = r"(-?\d+\.\d+)"
LATENCY_LINES = {
    "header":   re.compile(r"min\s+max$"),
    "source":   re.compile(rf"{NUMBER}\s+{NUMBER} source latency$"),
    "network":  re.compile(rf"{NUMBER}\s+network latency \S+$"),
    "rule":     re.compile(r"-+$"),
    "latency":  re.compile(rf"{NUMBER}\s+{NUMBER} latency$"),
    "skew":     re.compile(rf"{NUMBER} skew$"),
}


def latency_line(text):
    """(kind, numbers) of one line inside an edge of report_clock_latency."""
    for kind, pattern in LATENCY_LINES.items():
        match = pattern.match(text)
        if match:
            return kind, [float(value) for value in match.groups()]
    return None, []


def read_clock(path):
    """{edge: (least, greatest, skew)} in ns from OpenSTA's report_clock_latency.

    Lines outside the two edge sections (the clock's name and the path
    report after them) are not read.  Inside a section every line must
    parse, and the skew must be the greatest less the least latency.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: cannot be read ({error.strerror})") from None
    edges, edge, seen = {}, None, {}
    for count, line in enumerate(lines, 1):
        text = line.strip()
        if text in EDGES:
            edge, seen = EDGES[text], {}
            continue
        if edge is None:
            continue
        kind, numbers = latency_line(text)
        if kind is None:
            raise BlockError(f"{path}:{count}: '{text}' is not a line of a clock latency report")
        if kind == "header":
            columns = {line.index(name) + len(name): name for name in ("min", "max")}
        # a sink's latency stands alone on its line, under the min or the max
        if kind == "network":
            end = len(line) - len(line.lstrip()) + len(text.split()[0])
            if "header" not in seen or end not in columns:
                raise BlockError(f"{path}:{count}: '{text}' is under neither min nor max")
            kind = {"min": "least", "max": "greatest"}[columns[end]]
        seen[kind] = numbers
        if kind != "skew":
            continue
        lacking = {"source", "least", "greatest", "latency"} - set(seen)
        if lacking:
            raise BlockError(f"{path}:{count}: the {edge} section has no "
                             f"{', '.join(sorted(lacking))} line")
        least, greatest = seen["latency"]
        if (least, greatest) != (seen["least"][0], seen["greatest"][0]):
            raise BlockError(f"{path}:{count}: {edge} latency {least} {greatest} is not "
                             "that of its sinks")
        if abs(greatest - least - numbers[0]) > ROUNDING:
            raise BlockError(f"{path}:{count}: {edge} skew {numbers[0]} is not "
                             f"{greatest} less {least}")
        edges[edge] = (least, greatest, numbers[0])
        edge = None
    if edge is not None:
        raise BlockError(f"{path}: the {edge} section ends before its skew")
    missing = [name for name in EDGES.values() if name not in edges]
    if missing:
        raise BlockError(f"{path}: no {' and '.join(missing)} latency")
    return edges


def read_clocks(folder):
    return {corner: read_clock(Path(folder) / f"clock_{corner}.rpt") for corner in CORNERS}


def summary(figures, root=ROOT):
    counts = {name[len("cells_"):]: int(values[0])
              for name, values in figures.items() if name.startswith("cells_")}
    areas = {}
    for cell in counts:
        try:
            name, width, height = macro_size(root / "cells" / cell / f"{cell}.lef")
        except AreaError as error:
            raise BlockError(str(error)) from None
        areas[cell] = width * height
    core_width, core_height = figures["core_um"]
    die_width, die_height = figures["die_um"]
    logic = sum(counts[cell] * areas[cell] for cell in counts if cell not in PHYSICAL)
    return {
        "die": (die_width, die_height), "core": (core_width, core_height),
        "counts": counts, "areas": areas, "logic_area": logic,
        "utilisation": logic / (core_width * core_height),
        "filled": sum(counts[cell] * areas[cell] for cell in counts) / (core_width * core_height),
    }


def report(figures, clocks, run, root=ROOT):
    block = summary(figures, root)
    die, core = block["die"], block["core"]
    lines = [
        f"<!-- Generated by scripts/report_block.py from the figures of {run}. -->",
        "",
        "# hk_regs routed block",
        "",
        "## 1 Floorplan",
        "",
        "hk_regs is a serial configuration chain of the library's registers with a parallel "
        "read port, placed and routed by block/flow.tcl in OpenROAD. Utilisation counts the "
        "logic cells over the core, and the filled share counts slice_fill and the slice_tap "
        "endcaps too.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Die (um) | {die[0]:.2f} x {die[1]:.2f} |",
        f"| Die area (um2) | {die[0] * die[1]:.1f} |",
        f"| Core (um) | {core[0]:.2f} x {core[1]:.2f} |",
        f"| Core area (um2) | {core[0] * core[1]:.1f} |",
        f"| Logic cell area (um2) | {block['logic_area']:.1f} |",
        f"| Utilisation | {block['utilisation'] * 100:.1f} % |",
        f"| Filled share | {block['filled'] * 100:.1f} % |",
        f"| Routing violations after detailed routing | {int(figures['route_violations'][0])} |",
        f"| Outputs over their Liberty max_capacitance | "
        f"{int(figures['max_cap_violations'][0])} |",
        "",
        "## 2 Cells",
        "",
        "The cell counts below are those of the final database.",
        "",
        "| Cell | Count | Area each (um2) |",
        "|---|---|---|",
    ]
    lines += [f"| {cell} | {count} | {block['areas'][cell]:.2f} |"
              for cell, count in sorted(block["counts"].items())]
    lines += [
        "",
        "## 3 Clock tree",
        "",
        f"OpenROAD's clock tree synthesis builds the tree of the clock from slice_buf_x2 "
        f"alone, {int(figures['clock_buffers'][0])} buffers in all, the most that one drives "
        f"being {int(figures['clock_fanout'][0])} pins. The insertion delay runs from the clk "
        "port to the register CLK pins, and the skew is the greatest less the least of "
        "them, as OpenSTA's report_clock_latency gives them after routing.",
        "",
        "| Corner | Edge | Least insertion delay (ns) | Greatest insertion delay (ns) | Skew (ns) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for edge in EDGES.values():
            least, greatest, skew = clocks[corner][edge]
            lines.append(f"| {corner} | {edge} | {least:.3f} | {greatest:.3f} | {skew:.3f} |")
    lines += [
        "",
        "## 4 Timing",
        "",
        "OpenSTA inside OpenROAD times the block at both corners after routing, with "
        "propagated clocks and parasitics estimated from the global route and the kit's "
        "layer RC.",
        "",
        "| Corner | Worst setup slack (ns) | Worst hold slack (ns) |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | {figures[f'setup_slack_{corner}'][0]:.3f} | "
                     f"{figures[f'hold_slack_{corner}'][0]:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__.strip())
    try:
        text = report(read_figures(argv[1]), read_clocks(Path(argv[1]).parent), argv[3])
    except BlockError as error:
        sys.exit(f"report_block: {error}")
    Path(argv[2]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
