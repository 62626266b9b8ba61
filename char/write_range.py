# ============================================================================
# write_range.py            flip-flop writes over the operating range
# ============================================================================
"""python3 -m char.write_range cells CELL [CELL ...]
python3 -m char.write_range bank BANK

Runs under signoff as a [[bench]] command.  The locked corners are tt and ss
at one supply and temperature each, so the bench writes its own header for
every crossing of process, supply and temperature that it runs and loads the
kit's model sections for it.  The first cell takes $SIGNOFF_NETLIST; the
others, slice_buf_x2 and slice_inv_x1 come from build/extracted.

cells: each flip-flop loads 0, 1 and 0 at rising edges 20 ns apart, once with
CLK and D from ideal ramps and D 5 ns before the edge, and once with CLK
through slice_buf_x2 and D 0.7 ns before the buffer's input edge.  Q is
sampled 9 and 19 ns after each edge, 9 ns only after the last, and m1 is
watched after each edge that writes a new value.

bank: the extracted bank with its own buffer, CLK and each D through a
slice_inv_x1, Q[3:0] at 2.2 fF and Q[7:4] at 80 fF, each with an inverter
input, through the words of WORDS at 50 MHz, D moving 5 ns before each edge
and every Q sampled 9 and 19 ns after it.
"""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import ramp
from .measure import crossing, read_wrdata
from .spice import ROOT, CharError, Corner, header, run
from seu.qcrit import QcritError, environment, timed

# ---------------------------------------------------------------- range
PROCESSES    = ("tt", "ss", "ff")
SUPPLIES     = (3.0, 3.3, 3.6)
TEMPERATURES = (-40, 25, 125)

# crossings at which the bank is run, where the master guard gate's stack
# conducts most from a sagging m2
BANK_CROSSINGS = (("ff", 3.3, 125), ("ff", 3.0, 125), ("ff", 3.6, 125), ("ff", 3.6, -40),
                  ("tt", 3.6, 125))

# ---------------------------------------------------------------- stimulus
SLEW      = 0.463       # ns, 20 to 80 %, the Liberty's own drive
PERIOD    = 20.0        # ns
FIRST     = 10.0        # ns, first rising edge at half the supply
EARLY     = 5.0         # ns, D ahead of the edge
LATE      = 0.7         # ns, D ahead of the buffer's input edge
SAMPLES   = (9.0, 19.0) # ns after each edge
LOAD      = 2.2e-15
HEAVY     = 80e-15
CLOCK_CAP = 70e-15      # with the cell's CLK pin, about the bank's clock load of 79 fF
WINDOW    = 2.0         # ns after a writing edge in which m1 is watched
ARRIVED   = 0.9         # share of its move that m1 has made when the watch starts
WRONG     = 0.1         # share of the supply by which a sample may miss its rail
MAX_STEP  = 0.02        # ns, margins within 6 mV of a 5 ps limit
WRITES    = (0, 1, 0)   # D at each edge of a single cell
WORDS     = (0x00, 0xFF, 0x55, 0xAA, 0x01, 0xFE, 0x80, 0x7F, 0x00)
BITS      = 8
BUFFER    = "slice_buf_x2"
INVERTER  = "slice_inv_x1"
CELLS     = ("slice_dfrff_x1", "slice_tgff_x1", "slice_frff_x1", "slice_ggff_x1")


class RangeError(RuntimeError):
    """A run that gave no trustworthy count or margin."""


@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.process}_{self.vdd:.1f}v_{self.temp:g}c".replace(".", "p").replace("-", "m")

    @property
    def corner(self):
        return Corner(self.label, self.process, self.vdd, self.temp, "")


def crossings():
    return [Crossing(p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPERATURES]


def short(cell):
    return cell.removeprefix("slice_").removesuffix("_x1")


# ---------------------------------------------------------------- judging
def rising_edges(time, clock, vdd, count):
    """Times of the first count rising crossings of half the supply, each found
    after the clock has fallen again from the one before."""
    edges, after = [], None
    try:
        while len(edges) < count:
            edges.append(crossing(time, clock, vdd / 2, "rise", after))
            if len(edges) < count:
                after = crossing(time, clock, vdd / 2, "fall", edges[-1])
    except CharError as error:
        raise RangeError(f"the clock gave {len(edges)} rising edges of {count}: {error}") from None
    return edges


def samples(edges, levels, last):
    """(time, level) of each sample: SAMPLES after every edge but the last, and
    the delays of last after the last edge, each judged on the level written
    at its edge."""
    if len(edges) != len(levels):
        raise RangeError(f"{len(edges)} edges for {len(levels)} written levels")
    found = []
    for index, (edge, level) in enumerate(zip(edges, levels)):
        for delay in (last if index == len(edges) - 1 else SAMPLES):
            found.append((edge + delay * 1e-9, level))
    return found


def wrong_samples(time, q, points, vdd):
    """Samples of Q that miss the rail of their level by more than WRONG of the supply."""
    wrong = 0
    for at, level in points:
        if not time[0] <= at <= time[-1]:
            raise RangeError(f"a sample at {at:.4g} s lies outside the run")
        value = float(np.interp(at, time, q))
        wrong += abs(value - level * vdd) > WRONG * vdd
    return wrong


def vector(wave, name):
    try:
        return wave[name]
    except KeyError:
        raise RangeError(f"the run wrote no vector {name}") from None


def m1_margin(time, m1, edge, level, vdd):
    """Least distance (V) of m1 from half the supply on the side of its new value,
    from the later of the edge and the time m1 has made ARRIVED of its move, to
    WINDOW ns after the edge.  m1 holds the complement of the level written; where
    it has not made that much of its move by then, the watch starts at the edge."""
    half = vdd / 2
    sense = -1 if level == 1 else 1
    target = half + sense * (ARRIVED - 0.5) * vdd
    stop = edge + WINDOW * 1e-9
    if stop > time[-1]:
        raise RangeError(f"the run ends at {time[-1]:.4g} s, inside the watch that stops at {stop:.4g} s")
    watched = (time >= edge - PERIOD / 2 * 1e-9) & (time <= stop)
    past = watched & (sense * (m1 - target) >= 0)
    start = max(edge, time[past][0]) if past.any() else edge
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise RangeError(f"no point of m1 between {start:.4g} and {stop:.4g} s")
    return float((sense * (m1[inside] - half)).min())


def least_margin(margins):
    """The least of several margins; an empty or unmeasured set is an error."""
    margins = list(margins)
    if not margins or any(value is None or not np.isfinite(value) for value in margins):
        raise RangeError("a margin to pick from is missing")
    return min(margins)


# ---------------------------------------------------------------- decks
def source(points, vdd):
    return "pwl(" + " ".join(f"{time:.6g}n {level * vdd:.6g}" for time, level in points) + ")"


def clock_points(count, invert=False):
    """A clock of count rising edges, the first at FIRST ns (half the supply)."""
    full = ramp(SLEW)
    low, high = (1, 0) if invert else (0, 1)
    points = [(0.0, low)]
    for k in range(count):
        rise = FIRST + k * PERIOD - full / 2
        fall = rise + PERIOD / 2
        points += [(rise, low), (rise + full, high), (fall, high), (fall + full, low)]
    return points


def data_points(levels, lead, invert=False):
    """D at each level of levels, each reaching half the supply lead ns before its edge."""
    full = ramp(SLEW)
    flip = (lambda level: 1 - level) if invert else (lambda level: level)
    points = [(0.0, flip(levels[0]))]
    for k, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if after != before:
            middle = FIRST + k * PERIOD - lead
            points += [(middle - full / 2, flip(before)), (middle + full / 2, flip(after))]
    return points


def cells_deck(cells, netlists, crossing_):
    """Each cell twice: from ideal ramps, and with CLK through slice_buf_x2."""
    stop = FIRST + (len(WRITES) - 1) * PERIOD + SAMPLES[0] + 1
    lines = [f"* flip-flop writes at {crossing_.label}", header(crossing_.corner),
             *[f".include {netlists[name]}" for name in (*cells, BUFFER)],
             ".option method=gear", "vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vclk CLK 0 {source(clock_points(len(WRITES)), crossing_.vdd)}",
             f"vde DE 0 {source(data_points(WRITES, EARLY), crossing_.vdd)}",
             f"vdl DL 0 {source(data_points(WRITES, LATE), crossing_.vdd)}"]
    probes = ["v(clk)"]
    for cell in cells:
        base = short(cell)
        lines += [f"xbuf_{base} CLK clk_{base} VDD VSS {BUFFER}", f"cclk_{base} clk_{base} 0 {CLOCK_CAP:g}"]
        probes.append(f"v(clk_{base})")
        for stimulus, clock, data in (("ideal", "CLK", "DE"), ("buffer", f"clk_{base}", "DL")):
            name = f"{base}_{stimulus}"
            lines += [f"x{name} {data} {clock} q_{name} VDD VSS {cell}", f"c{name} q_{name} 0 {LOAD:g}"]
            probes += [f"v(q_{name})", f"v(x{name}.m1)"]
    lines += [".control", f"tran 1p {stop:.6g}n 0 {MAX_STEP:g}n", f"wrdata wave {' '.join(probes)}",
              ".endc", ".end", ""]
    return "\n".join(lines), ["time", *probes]


def bank_deck(bank, netlists, crossing_):
    """The bank through WORDS with its CLK and D driven by inverters."""
    stop = FIRST + (len(WORDS) - 1) * PERIOD + SAMPLES[-1] + 0.5
    lines = [f"* {bank} writes at {crossing_.label}", header(crossing_.corner),
             *[f".include {netlists[name]}" for name in (bank, INVERTER)],
             ".option method=gear klu", "vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vclk CLKN 0 {source(clock_points(len(WORDS), invert=True), crossing_.vdd)}",
             f"xclk CLKN CLK VDD VSS {INVERTER}"]
    for bit in range(BITS):
        levels = [(word >> bit) & 1 for word in WORDS]
        lines += [f"vd{bit} DN{bit} 0 {source(data_points(levels, EARLY, invert=True), crossing_.vdd)}",
                  f"xd{bit} DN{bit} D{bit} VDD VSS {INVERTER}",
                  f"cq{bit} Q{bit} 0 {(LOAD if bit < BITS // 2 else HEAVY):g}",
                  f"xq{bit} Q{bit} QN{bit} VDD VSS {INVERTER}"]
    ports = " ".join([f"D{bit}" for bit in range(BITS)] + ["CLK"] + [f"Q{bit}" for bit in range(BITS)])
    lines.append(f"xbank {ports} VDD VSS {bank}")
    probes = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)]
    lines += [".control", f"tran 1p {stop:.6g}n 0 {MAX_STEP:g}n", f"wrdata wave {' '.join(probes)}",
              ".endc", ".end", ""]
    return "\n".join(lines), ["time", *probes]


# ---------------------------------------------------------------- runs
def simulate(text, names, folder):
    try:
        run(text, folder, "deck")
        return read_wrdata(Path(folder) / "wave", names)
    except CharError as error:
        raise RangeError(f"{folder}: {error}") from None


def judge_cells(cells, wave, vdd):
    """{cell: (wrong samples, least m1 margin)} of one crossing's run."""
    time = vector(wave, "time")
    found = {}
    for cell in cells:
        wrong, margins = 0, []
        for stimulus, clock in (("ideal", "v(clk)"), ("buffer", f"v(clk_{short(cell)})")):
            name = f"{short(cell)}_{stimulus}"
            edges = rising_edges(time, vector(wave, clock), vdd, len(WRITES))
            wrong += wrong_samples(time, vector(wave, f"v(q_{name})"),
                                   samples(edges, WRITES, SAMPLES[:1]), vdd)
            m1 = vector(wave, f"v(x{name}.m1)")
            for edge, before, level in zip(edges[1:], WRITES, WRITES[1:]):
                if level != before:
                    margins.append(m1_margin(time, m1, edge, level, vdd))
        found[cell] = (wrong, least_margin(margins))
    return found


def judge_bank(wave, vdd):
    """Wrong samples of every bit of one crossing's bank run."""
    time = vector(wave, "time")
    edges = rising_edges(time, vector(wave, "v(clk)"), vdd, len(WORDS))
    return sum(wrong_samples(time, vector(wave, f"v(q{bit})"),
                             samples(edges, [(word >> bit) & 1 for word in WORDS], SAMPLES), vdd)
               for bit in range(BITS))


def cells_bench(cells, netlists, folder, workers):
    def one(crossing_):
        text, names = cells_deck(cells, netlists, crossing_)
        return judge_cells(cells, simulate(text, names, folder / crossing_.label), crossing_.vdd)

    points = crossings()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(one, points))
    rows, figures = [], {}
    for cell in cells:
        name = short(cell)
        counts = [result[cell][0] for result in found]
        margins = [result[cell][1] for result in found]
        figures[f"{name}_wrong"] = sum(counts)
        figures[f"{name}_m1_margin"] = least_margin(margins)
        for point, count, margin in zip(points, counts, margins):
            figures[f"{name}_wrong_{point.label}"] = count
            rows.append((cell, point.process, point.vdd, point.temp, count, round(margin, 4)))
    return figures, rows


def bank_bench(bank, netlists, folder, workers):
    def one(point):
        text, names = bank_deck(bank, netlists, point)
        return judge_bank(simulate(text, names, folder / point.label), point.vdd)

    points = [Crossing(*point) for point in BANK_CROSSINGS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        counts = list(pool.map(one, points))
    figures = {"bank_wrong": sum(counts)}
    figures.update({f"bank_wrong_{point.label}": count for point, count in zip(points, counts)})
    rows = [(bank, point.process, point.vdd, point.temp, count, "")
            for point, count in zip(points, counts)]
    return figures, rows


def main(argv):
    if len(argv) < 3 or argv[1] not in ("cells", "bank") or \
            (argv[1] == "cells" and any(cell not in CELLS for cell in argv[2:])) or \
            (argv[1] == "bank" and len(argv) != 3):
        raise SystemExit(__doc__)
    kind, cells = argv[1], argv[2:]
    folder = Path(environment("SIGNOFF_DIR"))
    others = [BUFFER] if kind == "cells" else [INVERTER]
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells + others}
    netlists[cells[0]] = Path(environment("SIGNOFF_NETLIST")).resolve()
    for path in netlists.values():
        if not Path(path).is_file():
            raise RangeError(f"{path} is missing: run make extract first")
    workers = max(1, os.cpu_count() or 1)
    if kind == "cells":
        work = lambda: cells_bench(cells, netlists, folder, workers)
    else:
        work = lambda: bank_bench(cells[0], netlists, folder, workers)
    (figures, rows), wall, cpu = timed(work)
    figures[f"{kind}_seconds"] = round(wall, 1)
    figures[f"{kind}_cpu_minutes"] = round(cpu / 60, 2)
    with open(folder / "writes.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["cell", "process", "vdd", "temp", "wrong", "m1_margin_v"])
        writer.writerows(rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RangeError, CharError, QcritError, KeyError) as error:
        sys.exit(f"char.write_range: {error}")
