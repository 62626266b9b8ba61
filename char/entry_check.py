# ============================================================================
# entry_check.py            Liberty constraint entries tried on extracted cells
# ============================================================================
"""python -m char.entry_check CELL [CELL ...]

Runs under signoff as a [[bench]] command at each corner.  Every setup, hold
and minimum pulse width entry of the corner's committed Liberty file is tried
once on the extracted cell: CLK and D are straight ramps of the entry's slews,
each output bit carries 2.2 fF, a first clock edge stores the opposite value,
and D moves exactly at the entry's time before (setup) or after (hold) the
edge under test, or the clock pulse is exactly the entry's width.  An entry is
wrong where any bit stores the wrong value, or reaches the right one and
swings back past half the supply, in the 9 ns after the last clock edge.
The first cell takes $SIGNOFF_NETLIST, the others come from build/extracted.
Each entry leaves its deck in a folder of $SIGNOFF_DIR, and entries.csv
lists them all.
"""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import instance, ramp
from .cells import load
from .grid import FINE_STEP
from .libdiff import LibdiffError, array, attribute, read
from .measure import read_wrdata
from .run import run_fine
from .spice import CharError, corners
from seu.qcrit import environment, timed

# ---------------------------------------------------------------- stimulus
LOAD      = 2.2e-15     # F on every output bit
WATCH     = 9.0         # ns after the last clock edge
PHASE     = 6.0         # ns of each phase before the edge under test, beyond its ramps
LEAVE     = 1.0         # ns from the end of the first clock pulse to a hold run's first D move
START     = 0.2         # ns, first clock ramp
RAIL      = 0.1         # share of the supply by which Q may miss its rail
KINDS     = {"setup_rising": "setup", "hold_rising": "hold"}


class EntryError(RuntimeError):
    """A Liberty file or a run that gave no entry to judge."""


@dataclass(frozen=True)
class Entry:
    cell: str
    kind: str           # setup, hold, high or low
    edge: str           # D's edge for setup and hold, Q's for a pulse
    data_slew: float    # ns; the clock's for a pulse, as Liberty indexes it
    clock_slew: float
    value: float        # ns

    @property
    def label(self):
        return (f"{self.cell}_{self.kind}_{self.edge}_{self.data_slew:g}_{self.clock_slew:g}")


# ---------------------------------------------------------------- liberty
def entries(library, cells):
    """Every setup, hold and pulse-width entry of the named cells; each cell must
    have all six constraint tables."""
    found = []
    for cell in library.get_groups("cell"):
        name = cell.args[0] if cell.args else "?"
        if name not in cells:
            continue
        own = []
        for pin in [*cell.get_groups("pin"), *cell.get_groups("bus")]:
            for timing in pin.get_groups("timing"):
                kind = str(attribute(timing, "timing_type"))
                if kind not in (*KINDS, "min_pulse_width"):
                    continue
                for table in timing.groups:
                    where = f"{name}/{pin.args[0]}/{kind}/{table.group_name}"
                    edge = {"rise_constraint": "rise", "fall_constraint": "fall"}.get(table.group_name)
                    if edge is None:
                        raise EntryError(f"{where}: not a rise or fall constraint")
                    try:
                        values, indices = array(table, where)
                    except LibdiffError as error:
                        raise EntryError(str(error)) from None
                    if kind == "min_pulse_width":
                        if values.ndim != 1:
                            raise EntryError(f"{where}: a pulse width table of {values.ndim} indices")
                        level = "high" if edge == "rise" else "low"
                        for slew, width in zip(indices[0], values):
                            own += [Entry(name, level, q, float(slew), float(slew), float(width))
                                    for q in ("rise", "fall")]
                        continue
                    if values.ndim != 2:
                        raise EntryError(f"{where}: a constraint table of {values.ndim} indices")
                    for i, data_slew in enumerate(indices[0]):
                        for j, clock_slew in enumerate(indices[1]):
                            own.append(Entry(name, KINDS[kind], edge, float(data_slew),
                                             float(clock_slew), float(values[i, j])))
        tables = {(entry.kind, entry.edge if entry.kind in ("setup", "hold") else "")
                  for entry in own}
        wanted = {("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
                  ("high", ""), ("low", "")}
        if tables != wanted:
            raise EntryError(f"{name}: the Liberty has {sorted(tables)}, not every constraint table")
        found += own
    missing = set(cells) - {entry.cell for entry in found}
    if missing:
        raise EntryError(f"the Liberty has no cell {', '.join(sorted(missing))}")
    return found


# ---------------------------------------------------------------- decks
def wave(points, vdd):
    """pwl(...) text of (ns, level share) points."""
    return "pwl(" + " ".join(f"{time:.6f}n {level * vdd:.6g}" for time, level in points) + ")"


def pulse_points(start, width, full):
    """A clock pulse whose ramp starts at start and whose 50 % width is width; a
    width under the ramp leaves a triangle, as the characteriser's does."""
    if width <= 0:
        raise EntryError(f"a pulse width of {width} ns")
    if width >= full:
        return [(start, 0), (start + full, 1), (start + width, 1), (start + width + full, 0)]
    return [(start, 0), (start + (width + full) / 2, (width + full) / (2 * full)),
            (start + width + full, 0)]


@dataclass(frozen=True)
class Stimulus:
    clock: list         # (ns, share of the supply) points
    data: list
    edge: float         # start of the judged clock ramp (ns)
    last: float         # end of the last ramp (ns)
    before: int         # Q's level before the judged edge
    after: int          # and the level it must store


def stimulus(entry):
    """The waves of one entry's run and the levels that Q must take."""
    clock_full, data_full = ramp(entry.clock_slew), ramp(entry.data_slew)
    phase = max(clock_full, data_full) + PHASE
    first_fall = START + clock_full + phase
    if entry.kind in ("setup", "hold"):
        new = 1 if entry.edge == "rise" else 0

        # setup: D moves to new before the edge; hold: D leaves the stored
        # level while CLK is low and returns to it just after the edge
        stored = 1 - new if entry.kind == "setup" else new
        after = new if entry.kind == "setup" else 1 - new
        edge = first_fall + clock_full + phase
        middle = edge + clock_full / 2 + (-entry.value if entry.kind == "setup" else entry.value)
        clock = [(0, 0), (START, 0), (START + clock_full, 1), (first_fall, 1),
                 (first_fall + clock_full, 0), (edge, 0), (edge + clock_full, 1)]
        if entry.kind == "setup":
            data = [(0, stored), (middle - data_full / 2, stored), (middle + data_full / 2, after)]
            earliest = first_fall + clock_full
        else:
            leave = first_fall + clock_full + LEAVE
            data = [(0, stored), (leave, stored), (leave + data_full, after),
                    (middle - data_full / 2, after), (middle + data_full / 2, stored)]
            earliest = leave + data_full
        if middle - data_full / 2 <= earliest:
            raise EntryError(f"{entry.label}: D's move of {entry.value} ns leaves its phase")
        last = max(edge + clock_full, middle + data_full / 2)
        return Stimulus(clock, data, edge, last, stored, after)

    # a pulse: Q moves to D's new level at the pulse's rising edge (high) or at
    # the rising edge that ends it (low)
    new = 1 if entry.edge == "rise" else 0
    edge = first_fall + clock_full + phase
    if entry.kind == "high":
        clock = [(0, 0), (START, 0), (START + clock_full, 1), (first_fall, 1),
                 (first_fall + clock_full, 0)] + pulse_points(edge, entry.value, clock_full)
        last = edge + entry.value + clock_full
    else:
        low = [(time, 1 - level) for time, level in pulse_points(edge, entry.value, clock_full)]
        clock = [(0, 0), (START, 0), (START + clock_full, 1)] + low
        last = edge + entry.value + clock_full
    move = first_fall + clock_full + phase / 2 if entry.kind == "high" else START + clock_full + phase / 2
    data = [(0, 1 - new), (move, 1 - new), (move + data_full, new)]
    return Stimulus(clock, data, edge, last, 1 - new, new)


def deck(cell, entry, netlist, header, vdd):
    """Text of one entry's run at the characteriser's fine step limit, and the
    vector names that it writes.  The run starts at power-up, because a first
    store run at a coarser step leaves the cell in a state that moves the
    outcome near an entry."""
    stim = stimulus(entry)
    probes = [f"v({node})" for node in cell.output_nodes]
    lines = [f"* {entry.label}", f".include {header}", f".include {netlist}",
             ".option method=gear", f"vdd VDD 0 {vdd}", "vss VSS 0 0", instance(cell),
             f"v{cell.data.lower()} {cell.data} 0 {wave(stim.data, vdd)}",
             f"v{cell.clock.lower()} {cell.clock} 0 {wave(stim.clock, vdd)}"]
    lines += [f"cload_{node} {node} 0 {LOAD:g}" for node in cell.output_nodes]
    lines += [".control", f"tran 1p {stim.last + WATCH:.9g}n 0 {FINE_STEP:.6g}n",
              f"wrdata entry {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines), ["time", *probes]


# ---------------------------------------------------------------- judging
def stores(time, q, start, before, after, vdd):
    """Whether one bit held before at start, then crossed half the supply to
    after, never swung back past it and ended within RAIL of its rail."""
    if time[-1] <= start or time[0] > start:
        raise EntryError("the run does not span the edge under test")
    held = np.interp(start, time, q)
    if abs(held - before * vdd) > RAIL * vdd:
        raise EntryError(f"Q was at {held:.3f} V before the edge, not at level {before}")
    side = q > vdd / 2 if after else q < vdd / 2
    beyond = np.nonzero(side & (time > start))[0]
    if beyond.size == 0:
        return False
    rest = side[beyond[0]:]
    return bool(np.all(rest) and abs(q[-1] - after * vdd) <= RAIL * vdd)


def judge(wave_, outputs, entry, vdd):
    """Whether every bit of an entry's run stores."""
    stim = stimulus(entry)
    time = wave_["time"] * 1e9
    return all(stores(time, wave_[f"v({node})"], stim.edge, stim.before, stim.after, vdd)
               for node in outputs)


# ---------------------------------------------------------------- bench
def simulate(cell, entry, netlist, header, vdd, where):
    """The waves of the entry's run, repeated at a smaller step where ngspice
    finds the step too small (char.run.run_fine)."""
    text, names = deck(cell, entry, netlist, header, vdd)
    run_fine(text, where)
    return read_wrdata(where / "entry", names)


def bench(cells, netlists, library, header, vdd, folder, workers):
    cases = entries(library, cells)
    described = {name: load(name) for name in cells}

    def one(entry):
        cell = described[entry.cell]
        where = folder / entry.label
        try:
            return judge(simulate(cell, entry, netlists[entry.cell], header, vdd, where),
                         cell.output_nodes, entry, vdd)
        except (CharError, EntryError) as error:
            raise EntryError(f"{entry.label}: {error}") from None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        passed = list(pool.map(one, cases))
    return cases, passed


def figures(cells, cases, passed):
    found = {"entries": len(cases), "wrong": sum(not ok for ok in passed)}
    for name in cells:
        own = [ok for entry, ok in zip(cases, passed) if entry.cell == name]
        found[f"{short(name)}_entries"] = len(own)
        found[f"{short(name)}_wrong"] = sum(not ok for ok in own)
    return found


def short(cell):
    return cell.removeprefix("slice_").removesuffix("_x1")


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    cells = argv[1:]
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise EntryError("$SIGNOFF_VDD is not a number") from None
    known = corners()
    if corner not in known:
        raise EntryError(f"no Liberty file for corner {corner}")
    try:
        library = read(known[corner].lib)
    except LibdiffError as error:
        raise EntryError(str(error)) from None
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlists = {name: load(name).netlist for name in cells}
    netlists[cells[0]] = Path(environment("SIGNOFF_NETLIST")).resolve()
    for path in netlists.values():
        if not Path(path).is_file():
            raise EntryError(f"{path} is missing: run make extract first")
    workers = max(1, os.cpu_count() or 1)
    (cases, passed), wall, cpu = timed(
        lambda: bench(cells, netlists, library, header, vdd, folder, workers))
    with open(folder / "entries.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["cell", "kind", "edge", "data_slew", "clock_slew", "value", "stores"])
        writer.writerows((entry.cell, entry.kind, entry.edge, entry.data_slew, entry.clock_slew,
                          entry.value, int(ok)) for entry, ok in zip(cases, passed))
    found = figures(cells, cases, passed)
    found["seconds"] = round(wall, 1)
    found["cpu_minutes"] = round(cpu / 60, 2)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (EntryError, CharError, KeyError) as error:
        sys.exit(f"char.entry_check: {error}")
