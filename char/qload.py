# ============================================================================
# qload.py                  clock width and setup against the load on Q
# ============================================================================
"""python -m char.qload CELL LOAD [LOAD ...] > OUT.md

Searches the least CLK high and low widths and the setup times at the
middle constraint slew, at each load (pF) on the output and at each corner,
and prints a Markdown table of each figure over its value at the first,
lightest load.  Where the cell has a write-window bench, its window is run
at each load too.  It is the load study of the DFRFF's Q (design review
DR-16 to DR-18, DR-32); the characteriser checks a stated cap itself.
"""

import itertools
import os
import re
import resource
import sys
import time

from . import benches, grid
from .cells import load as load_cell
from .measure import greatest
from .run import Job, run_jobs, search_result
from .spice import ROOT, CharError, corners, header, run

# the write-window bench and the limit of its spec row, dfrff_write_window
WINDOW = "{name}_window.sp"
WINDOW_LIMIT = 2.0
HEAVY = re.compile(r"^set heavy = \S+$", re.M)

# each figure: (label, search, its edges); the widths take the larger of the edges
FIGURES = (("CLK high width", "pulse1", ("rise", "fall")),
           ("CLK low width", "pulse0", ("rise", "fall")),
           ("setup, D rising", "setup", ("rise",)),
           ("setup, D falling", "setup", ("fall",)))


def deck(cell, corner, search, edge, load):
    slew, settle = grid.CONSTRAINT_SLEWS[1], grid.SETTLE[corner.name]
    if search == "setup":
        return benches.constraint(cell, corner, "setup", edge, slew, slew, settle, load)
    return benches.pulse_width(cell, corner, int(search[-1]), edge, slew, settle, load)


def window_deck(text, cell, corner, load):
    """The window bench with its heavy load set to load (pF), ready for ngspice."""
    found = HEAVY.findall(text)
    if len(found) != 1:
        raise CharError(f"the window bench sets its heavy load {len(found)} times, not once")
    title, _, body = HEAVY.sub(f"set heavy = {load:g}p", text).partition("\n")
    return "\n".join([title, header(corner), f".include {cell.netlist}", body])


def window_value(text):
    found = re.findall(r"^window_ns = (\S+)$", text, re.M)
    if len(found) != 1:
        raise CharError(f"the window bench printed {len(found)} windows, not one")
    try:
        return float(found[0])
    except ValueError:
        raise CharError(f"cannot read window {found[0]}") from None


def ratios(values):
    """Each value over the first one, the reference at the lightest load."""
    if not values or values[0] <= 0:
        raise CharError(f"no positive reference value in {values}")
    return [value / values[0] for value in values]


def largest_within(loads, table, bound):
    """The largest load up to which every figure's ratio stays within bound.

    table maps each figure to its ratios, one per load in increasing order.
    A load counts only if every lighter load counts too.
    """
    if list(loads) != sorted(loads) or len(set(loads)) != len(loads):
        raise CharError(f"loads {loads} are not increasing")
    for name, figure in table.items():
        if len(figure) != len(loads) or any(value is None for value in figure):
            raise CharError(f"{name} has no value at every load of {loads}")
    picked = None
    for index, load in enumerate(loads):
        row = [figure[index] for figure in table.values()]
        if greatest(row) > bound:
            break
        picked = load
    return picked


def study(name, loads, folder, workers):
    cell = load_cell(name)
    jobs = []
    for corner, load, (label, search, edges) in itertools.product(
            corners().values(), loads, FIGURES):
        for edge in edges:
            key = (corner.name, load, label, edge)
            path = folder / corner.name / f"{search}_{edge}_{load:g}"
            jobs.append(Job(key, path, deck(cell, corner, search, edge, load),
                            ("crossed", "qback")))
    bench = ROOT / "cells" / name / WINDOW.format(name=name)
    if bench.is_file():
        text = bench.read_text()
        for corner, load in itertools.product(corners().values(), loads):
            jobs.append(Job((corner.name, load, "window"), folder / corner.name /
                            f"window_{load:g}", window_deck(text, cell, corner, load)))
    outputs = run_jobs(jobs, workers)
    figures, windows = {}, {}
    for corner, (label, search, edges) in itertools.product(corners().values(), FIGURES):
        values = [greatest([search_result(outputs[(corner.name, load, label, edge)], search[:5])
                            for edge in edges]) for load in loads]
        figures[(corner.name, label)] = values
    if bench.is_file():
        for corner in corners().values():
            windows[corner.name] = [window_value(outputs[(corner.name, load, "window")])
                                    for load in loads]
    return figures, windows


def markdown(name, loads, figures, windows, command, minutes):
    lines = [f"<!-- Generated by char/qload.py: {command} -->", "",
             f"# {name}: clock width and setup against the load on Q", "",
             f"Made by `{command}` ({minutes:.1f} CPU-minutes). Each figure is searched "
             f"at {grid.CONSTRAINT_SLEWS[1]} ns on CLK and D, as the characteriser searches "
             f"it, and is given in ns with its ratio to the value at {loads[0]} pF.", "",
             "| Corner | Figure | " + " | ".join(f"{load:g} pF" for load in loads) + " |",
             "|---|---|" + "---|" * len(loads)]
    for (corner, label), values in figures.items():
        cells = [f"{value:.3f} ({ratio:.2f})" for value, ratio in zip(values, ratios(values))]
        lines.append(f"| {corner} | {label} | " + " | ".join(cells) + " |")
    table = {key: ratios(values) for key, values in figures.items()}
    picked = largest_within(loads, table, 1.3)
    lines += ["", f"Largest load with every figure within 1.3 times its light-load value: "
              f"{picked if picked is not None else 'none'} pF.", ""]
    if windows:
        lines += [f"The write window (rising CLK to sf driven) is run by the cell's window "
                  "bench with its heavy load set to each load, in ns.", "",
                  "| Corner | " + " | ".join(f"{load:g} pF" for load in loads) + " |",
                  "|---|" + "---|" * len(loads)]
        lines += [f"| {corner} | " + " | ".join(f"{value:.3f}" for value in values) + " |"
                  for corner, values in windows.items()]
        within = largest_within(loads, windows, WINDOW_LIMIT)
        lines += ["", f"Largest load whose window is at most {WINDOW_LIMIT:g} ns at every "
                  f"corner: {within if within is not None else 'none'} pF.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    try:
        loads = [float(text) for text in argv[2:]]
    except ValueError:
        raise SystemExit(f"char.qload: loads must be numbers in pF, not {argv[2:]}") from None
    started = time.process_time()
    workers = os.cpu_count() or 1
    figures, windows = study(argv[1], loads, ROOT / "build" / "qload" / argv[1], workers)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (children.ru_utime + children.ru_stime + time.process_time() - started) / 60
    command = "python -m char.qload " + " ".join(argv[1:])
    print(markdown(argv[1], loads, figures, windows, command, minutes))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CharError as error:
        sys.exit(f"char.qload: {error}")
