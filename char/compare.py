# ============================================================================
# compare.py                D-Q delay and power of the flip-flops
# ============================================================================
"""python -m char.compare OUT.md RUN CELL [CELL ...]

D-Q delay is the least time from D to Q at half the supply over a sweep of
the D edge toward the capturing clock edge, for D rising and falling, and
the greater of the two is the cell's figure.  Power is the mean supply power
over a train of clock cycles in which D moves in one cycle of ten.  Both are
taken at the typical corner on the extracted netlists, with 0.463 ns edges
and 2.2 fF on Q, and set beside the first cell (the TGFF) and Table I of the
feedback recovery FF paper.
"""

import os
import sys
import tomllib

from . import benches, grid
from .cells import load
from .liberty import area_of
from .measure import greatest, least
from .run import Job, run_jobs
from .spice import ROOT, CharError, corners, results

SLEW = 0.463
LOAD = 0.0022

# D edge before the clock edge, both at half the supply (ns), widest first;
# the re-sized DFRFF needs 0.49 ns of setup at tt
GAPS = [round(0.80 - 0.01 * step, 3) for step in range(91)]

# comparison cells: set beside the others, with no goal of their own
COMPARISON = ("slice_ggff_x1",)

# power run: clock period (ns), cycles, cycles in which D moves
PERIOD = 10.0
CYCLES = 20
MOVES = (4, 14)


# ---------------------------------------------------------------- decks
def dq_deck(cell, corner, edge, gaps=GAPS):
    """Every gap of the sweep in one ngspice; each prints 'dq gap pass delay'."""
    data_pin, clock_pin, output = cell.data, cell.clock, cell.outputs[0]
    vdd, full = corner.vdd, benches.ramp(SLEW)
    half = full + grid.SETTLE[corner.name] + 4.0
    new = 1 if edge == "rise" else 0
    t0 = 0.5
    capture = t0 + 3 * half + full / 2
    clock = [(t0, 1, full), (t0 + half, 0, full), (capture - full / 2, 1, full)]
    middle = f"{capture * 1e-9:.9g} - gap"
    wave = (f"pwl(0 {(1 - new) * vdd} {{{middle} - {full / 2 * 1e-9:.6g}}} {(1 - new) * vdd} "
            f"{{{middle} + {full / 2 * 1e-9:.6g}}} {new * vdd})")
    stop = capture + half
    lines = [benches.preamble(cell, corner, f"D to Q sweep, D {edge}"), ".param gap=0",
             f"v{data_pin.lower()} {data_pin} 0 {wave}",
             f"v{clock_pin.lower()} {clock_pin} 0 {benches.pwl(clock, vdd)}",
             f"cl {output} 0 {LOAD}p", ".control", "set reference = 0"]
    # the trial times Q from D's half-supply point, so its delay is D to Q
    test = benches.trial(corner, output, edge, f"{capture * 1e-9:.9g} - gap", f"{stop * 1e-9:.9g}",
                         benches.step_limit(SLEW))
    for gap in gaps:
        lines += [f"set gap = {gap}e-9", *test, 'echo "dq $gap $pass $delay"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def power_sequence(vdd):
    """(D PWL, CLK PWL, start, stop) of the power run, in ns."""
    full = benches.ramp(SLEW)
    start = 2 * PERIOD
    clock, data, level = [], [], 0
    for cycle in range(CYCLES + 2):
        rise = cycle * PERIOD + 1.0
        clock += [(rise, 1, full), (rise + PERIOD / 2, 0, full)]
    for cycle in MOVES:
        level = 1 - level
        data.append((start + cycle * PERIOD + 1.0 + 0.75 * PERIOD, level, full))
    return (benches.pwl(data, vdd), benches.pwl(clock, vdd), start,
            start + CYCLES * PERIOD)


def power_deck(cell, corner):
    """One run that prints 'power watts' over CYCLES clock cycles."""
    data_pin, clock_pin, output = cell.data, cell.clock, cell.outputs[0]
    data, clock, start, stop = power_sequence(corner.vdd)
    lines = [benches.preamble(cell, corner, "power at one data move in ten cycles"),
             f"v{data_pin.lower()} {data_pin} 0 {data}",
             f"v{clock_pin.lower()} {clock_pin} 0 {clock}",
             f"cl {output} 0 {LOAD}p", ".control",
             f"tran 1p {stop:.6g}n 0 {benches.step_limit(SLEW):.6g}n",
             f"meas tran current avg i(vdd) from={start:.6g}n to={stop:.6g}n",
             f"let watts = -current * {corner.vdd}", 'echo "power $&watts"',
             ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- figures
def sweep_rows(text):
    """[(gap ns, passed, D-Q ns)] printed by a D-Q sweep, in sweep order."""
    rows = []
    for words in results(text, "dq"):
        try:
            gap, passed, delay = float(words[0]), float(words[1]) == 1, float(words[2])
        except (IndexError, ValueError):
            raise CharError(f"cannot read sweep row {words}") from None
        rows.append((gap / 1e-9, passed, delay / 1e-9))
    return rows


def least_dq(rows, count=len(GAPS)):
    """Least D-Q of the passing rows; the sweep must pass at its widest gap and
    turn before its narrowest one, or the least is an end and no answer."""
    if len(rows) != count:
        raise CharError(f"the sweep printed {len(rows)} rows, not {count}")
    gaps = [gap for gap, _, _ in rows]
    if gaps != sorted(gaps, reverse=True) or len(set(gaps)) != len(gaps):
        raise CharError("the sweep's gaps do not narrow")
    if not rows[0][1]:
        raise CharError(f"D is not captured at the widest gap, {rows[0][0]:.3g} ns")
    passing = [(delay, index) for index, (_, passed, delay) in enumerate(rows) if passed]
    value = least(delay for delay, _ in passing)
    index = next(index for delay, index in passing if delay == value)
    if index == 0:
        raise CharError("D-Q still falls at the widest gap: widen the sweep")
    if index == len(rows) - 1:
        raise CharError("D-Q still falls at the narrowest gap: extend the sweep")
    return value


def power_value(text):
    rows = results(text, "power")
    if len(rows) != 1:
        raise CharError(f"the power run printed {len(rows)} values, not one")
    try:
        watts = float(rows[0][0])
    except (IndexError, ValueError):
        raise CharError(f"cannot read power row {rows[0]}") from None
    if not watts > 0:
        raise CharError(f"the power run gave {watts} W, which no working cell draws")
    return watts


def measure(names, folder, workers):
    """{cell: {'rise', 'fall', 'dq', 'power'}} at the typical corner."""
    corner = corners()["tt"]
    jobs = []
    for name in names:
        cell = load(name)
        for edge in ("rise", "fall"):
            jobs.append(Job((name, edge), folder / name / f"dq_{edge}", dq_deck(cell, corner, edge),
                            ("crossed", "qback")))
        jobs.append(Job((name, "power"), folder / name / "power", power_deck(cell, corner)))
    outputs = run_jobs(jobs, workers)
    return {name: cell_figures(outputs[(name, "rise")], outputs[(name, "fall")],
                               outputs[(name, "power")]) for name in names}


def cell_figures(rise_text, fall_text, power_text):
    """Figures of one cell from the output of its three runs; power in uW."""
    rise, fall = (least_dq(sweep_rows(text)) for text in (rise_text, fall_text))
    return {"rise": rise, "fall": fall, "dq": greatest([rise, fall]),
            "power": power_value(power_text) / 1e-6}


# ---------------------------------------------------------------- report
def paper(name, root=ROOT):
    """(D-Q, power, area) of the paper's Table I over its TGFF, None where not given."""
    try:
        description = tomllib.loads((root / "cells" / name / f"{name}.toml").read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{name}.toml: {error}") from None
    return description.get("paper_dq"), description.get("paper_power"), description.get("paper_area")


def against(figures, papers, areas, reference):
    """Rows of each other cell over the reference cell: (name, [(ratio, paper ratio)]) for
    area, D-Q delay and power; a paper ratio is None where the paper gives none."""
    rows = []
    base = figures[reference]
    for name, figure in figures.items():
        if name == reference:
            continue
        measured = (areas[name] / areas[reference], figure["dq"] / base["dq"],
                    figure["power"] / base["power"])
        given = [(papers[name][index], papers[reference][index]) for index in (2, 0, 1)]
        printed = [None if cell is None or other is None else cell / other for cell, other in given]
        rows.append((name, list(zip(measured, printed))))
    return rows


def markdown(figures, run, root=ROOT):
    names = list(figures)
    base = figures[names[0]]
    lines = [f"<!-- Generated by char/compare.py from the runs of {run}. -->", "",
             "# Flip-flop delay and power", "",
             f"The flip-flops are compared at tt (3.30 V, 25 C) on their extracted netlists, "
             f"with {SLEW} ns edges on D and CLK and {LOAD * 1000:g} fF on Q, by `{run}`. "
             "D-Q delay is the least time from D to Q, both at half the supply, over a sweep "
             f"of the D edge from {GAPS[0]} ns to {GAPS[-1]} ns before the clock edge in "
             f"{len(GAPS)} steps. The larger of the rising and falling figures is the cell's. "
             f"Power is the mean supply power over {CYCLES} clock cycles of {PERIOD:g} ns in "
             f"which D moves in {len(MOVES)}, which is 10 % data activity.", "",
             f"Ratios are to {names[0]}, and the paper's are Table I of the feedback recovery "
             "FF paper (65 nm FDSOI at 1.2 V).", "",
             "| Cell | D-Q, D rising (ns) | D-Q, D falling (ns) | D-Q (ns) | To TGFF | Paper "
             "| Power (uW) | To TGFF | Paper |",
             "|---|---|---|---|---|---|---|---|---|"]
    papers = {name: paper(name, root) for name in names}
    for name, figure in figures.items():
        paper_dq, paper_power, _ = papers[name]
        lines.append(
            f"| {name} | {figure['rise']:.3f} | {figure['fall']:.3f} | {figure['dq']:.3f} | "
            f"{figure['dq'] / base['dq']:.3f} | {'' if paper_dq is None else f'{paper_dq:.2f}'} | "
            f"{figure['power']:.2f} | {figure['power'] / base['power']:.3f} | "
            f"{'' if paper_power is None else f'{paper_power:.2f}'} |")
    missed = misses(figures, papers)
    lines += ["", "The library's goals are the paper's ratios. "
              + (f"Over their goal: {', '.join(missed)}." if missed else
                 "Every ratio is within its goal."), ""]
    for reference in (name for name in names if name in COMPARISON):
        areas = {name: area_of({"name": name}, root) for name in names}
        lines += [f"The table below sets every cell against {reference}, area from the committed "
                  "LEF, with the paper's ratio in parentheses where its Table I gives both "
                  "cells.", "",
                  f"| Cell | Area to {short_name(reference)} | D-Q to {short_name(reference)} "
                  f"| Power to {short_name(reference)} |", "|---|---|---|---|"]
        for name, ratios in against(figures, papers, areas, reference):
            lines.append(f"| {name} | " + " | ".join(
                f"{value:.3f}" + ("" if given is None else f" ({given:.2f})")
                for value, given in ratios) + " |")
        lines.append("")
    return "\n".join(lines)


def short_name(name):
    return name.removeprefix("slice_").removesuffix("_x1").upper()


def misses(figures, papers):
    """Ratios to the first cell that are over the paper's at the three decimals
    printed, as text."""
    names = list(figures)
    base = figures[names[0]]
    found = []
    for name in names[1:]:
        if name in COMPARISON:
            continue
        for key, label, goal in (("dq", "D-Q delay", papers[name][0]),
                                 ("power", "power", papers[name][1])):
            if goal is None:
                raise CharError(f"{name}: no paper ratio for {label}")
            ratio = figures[name][key] / base[key]
            if round(ratio, 3) > goal:
                found.append(f"{name} {label} ({ratio:.3f} against {goal:.2f})")
    return found


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    out, run, names = argv[1], argv[2], argv[3:]
    figures = measure(names, ROOT / "build" / "compare", os.cpu_count() or 1)
    with open(out, "w") as handle:
        handle.write(markdown(figures, run))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CharError as error:
        sys.exit(f"char.compare: {error}")
