# ============================================================================
# run.py                    characterisation jobs and their figures
# ============================================================================

import itertools
from collections import Counter
import json
import os
import resource
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import benches, grid
from .cells import load
from .measure import (crossing, greatest, integral, narrowed, read_state, read_wrdata,
                      refine_log, search_log, settled, transition)
from .spice import ROOT, CharError, corners, results, run_timed

NANO = 1e-9


# ---------------------------------------------------------------- jobs
class Job:
    """One ngspice process in its own folder, or for a search, its history run in
    a folder of its own and then its trials.  A search given a state (node
    voltages of a shared history run) runs its trials alone; check is the width
    that it tries first (ns)."""

    def __init__(self, key, folder, deck, may_fail=(), narrow=None, check=None):
        self.key, self.folder, self.deck, self.may_fail = key, Path(folder), deck, may_fail
        self.narrow, self.check, self.state, self.cpu = narrow, check, None, None

    def __call__(self):
        if not isinstance(self.deck, benches.Search):
            text, self.cpu = run_fine(self.deck, self.folder, self.may_fail)
            return text
        if self.state is not None:
            text, self.cpu = run_fine(self.deck.trials(self.state), self.folder, self.may_fail)
            return text
        history = self.folder / "history"
        _, before = run_fine(self.deck.history, history)
        state = read_state(history / "history.raw")
        text, trials = run_fine(self.deck.trials(state), self.folder, self.may_fail)
        self.cpu = before + trials
        return text


def run_fine(deck, folder, may_fail=()):
    """(output, CPU seconds) of a deck run as 'deck' in folder.  ngspice stops with
    'Timestep too small' where a breakpoint lies a whole number of half steps
    from an earlier one at the fine step limit, so such a deck is run again at
    each share of grid.FINE_RETRIES of that limit."""
    for share in (1.0, *grid.FINE_RETRIES):
        try:
            return run_timed(benches.at_share(deck, share), folder, "deck", may_fail)
        except CharError:
            log = Path(folder) / "deck.out"
            if not log.is_file() or "Timestep too small" not in log.read_text():
                raise
    raise CharError(f"{folder}: ngspice found the step too small at "
                    f"{len(grid.FINE_RETRIES) + 1} fine step limits")


def run_jobs(jobs, workers):
    """Run every job, workers at a time; any failure stops the whole run."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(lambda job: job(), jobs))
    return dict(zip((job.key for job in jobs), outputs))


# ---------------------------------------------------------------- analysis
def window_energy(wave, vdd, start, stop):
    """Energy the supply gives in a window, less its standing current at the window's end."""
    current = -wave["ivdd"]
    tail = (wave["time"] >= stop - 0.1 * (stop - start)) & (wave["time"] <= stop)
    if tail.sum() < 2:
        raise CharError(f"too few points at the end of the window ending {stop:.4g} s")
    standing = float(np.mean(current[tail]))
    return vdd * (integral(wave["time"], current, start, stop) - standing * (stop - start))


def input_charge(wave, pin, start, stop):
    return abs(integral(wave["time"], -wave[f"i{pin.lower()}"], start, stop))


def edge_figures(wave, vdd, pin, output, in_edge, out_edge, start, stop, load):
    """Delay, slew and internal energy of one output edge caused by one input edge."""
    time_axis = wave["time"]
    begin = start * NANO
    settled(time_axis, wave[output.lower()], stop * NANO, vdd if out_edge == "rise" else 0, vdd)
    launched = crossing(time_axis, wave[pin.lower()], vdd / 2, in_edge, begin)
    arrived = crossing(time_axis, wave[output.lower()], vdd / 2, out_edge, begin)
    slew = transition(time_axis, wave[output.lower()], 0, vdd, out_edge, begin)
    energy = window_energy(wave, vdd, begin, stop * NANO)
    if out_edge == "rise":
        energy -= load * 1e-12 * vdd ** 2
    return {"delay": (arrived - launched) / NANO, "slew": slew / NANO, "energy": energy}


# Delay, slew, internal energy and pin capacitance all come from the same
# table runs, so their CPU time is one share.
RUN_KINDS = {"arc": "tables", "table": "tables", "setup": "setup", "hold": "hold",
             "pulse": "pulse width", "leakage": "leakage", "history": "histories"}


def cpu_by_kind(jobs):
    """{kind of run: ngspice CPU seconds} of finished jobs."""
    shares = {}
    for job in jobs:
        if job.cpu is None:
            raise CharError(f"job {job.key} has no CPU time")
        kind = RUN_KINDS[job.key[0]]
        shares[kind] = shares.get(kind, 0.0) + job.cpu
    return shares


def names_for(cell, inputs):
    return benches.vector_names(cell, inputs)


def combinational_tables(cell, corner, outputs_by_key):
    """{(pin, side): tables} from the arc jobs of a combinational cell."""
    vdd, output = corner.vdd, cell.outputs[0]
    tables = {}
    for (kind, pin, side, sense, slew_index), (folder, times) in outputs_by_key.items():
        table = tables.setdefault((pin, side, sense), {
            name: np.zeros((len(grid.SLEWS), len(grid.LOADS)))
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_power", "fall_power", "rise_charge", "fall_charge")})
        for load_index, load in enumerate(grid.LOADS):
            wave = read_wrdata(Path(folder) / f"point{load_index}", names_for(cell, [pin]))
            first = (times["first"], times["second"])
            second = (times["second"], times["stop"])
            rise_out = "rise" if sense == "positive" else "fall"
            fall_out = "fall" if sense == "positive" else "rise"
            for (in_edge, out_edge), (start, stop) in (((("rise", rise_out), first)),
                                                       ((("fall", fall_out), second))):
                figures = edge_figures(wave, vdd, pin, output, in_edge, out_edge, start, stop, load)
                table[f"cell_{out_edge}"][slew_index, load_index] = figures["delay"]
                table[f"{out_edge}_transition"][slew_index, load_index] = figures["slew"]
                table[f"{out_edge}_power"][slew_index, load_index] = figures["energy"] / 1e-12
                table[f"{in_edge}_charge"][slew_index, load_index] = \
                    input_charge(wave, pin, start * NANO, stop * NANO)
    return tables


def slowest(tables, names=("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
    """Per pin, the tables of the side state whose delays are the longest at each point."""
    picked = {}
    for (pin, side, sense), table in tables.items():
        if pin not in picked:
            picked[pin] = {"sense": sense, **{name: values.copy() for name, values in table.items()}}
            continue
        if picked[pin]["sense"] != sense:
            raise CharError(f"{pin} is unate in both senses, which one table cannot hold")
        for name in names:
            picked[pin][name] = np.maximum(picked[pin][name], table[name])
    return picked


def capacitance(charge_rise, charge_fall, vdd):
    """(rise, fall, stated) capacitance in pF at the capacitance point of the grid."""
    slew_index = grid.SLEWS.index(grid.CAPACITANCE_POINT[0])
    load_index = grid.LOADS.index(grid.CAPACITANCE_POINT[1])
    rise = charge_rise[slew_index, load_index] / vdd / 1e-12
    fall = charge_fall[slew_index, load_index] / vdd / 1e-12
    return rise, fall, greatest([rise, fall])


def slowest_bit(figures):
    """The longest delay and slew of an edge over every output bit."""
    if not figures:
        raise CharError("no output bit to read")
    return {"delay": greatest([bit["delay"] for bit in figures]),
            "slew": greatest([bit["slew"] for bit in figures])}


# tables of a flip-flop's table runs; the first six are Q's, the rest its pins'
REGISTER_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                   "fall_power", "clock_rise_power", "clock_fall_power", "data_rise_power",
                   "data_fall_power", "high_rise_power", "high_fall_power", "clock_rise_charge",
                   "clock_fall_charge", "data_rise_charge", "data_fall_charge", "high_rise_charge",
                   "high_fall_charge")


def register_tables(cell, corner, outputs_by_key, complete=True):
    """Tables of a flip-flop from its table runs: Q's edges at every load, the
    clock and data pins' energy and charge at the first load, from the full run.

    In a bank every bit moves in the same runs.  Its delay and slew tables are
    the slowest bit's.  Each bit's Q energy is the clock's share, from the
    clock pulse of the same slew that moves no Q, and an eighth of the rest,
    so that it stands for an edge that moves one bit.  The data pin's charge
    and energy are shared among the bits that its one source drives."""
    vdd, nodes = corner.vdd, cell.output_nodes
    bits = len(nodes)
    data_pin, clock_pin = cell.data, cell.clock
    shape = (len(grid.SLEWS), len(grid.LOADS))
    names = REGISTER_TABLES
    table = {name: np.full(shape, np.nan) for name in names}
    whole = {edge: np.full(shape, np.nan) for edge in ("rise", "fall")}
    for (kind, slew_index, *_), (folder, times) in outputs_by_key.items():
        start, half = times["start"], times["half"]
        for load_index in times["loads"]:
            load = grid.LOADS[load_index]
            wave = read_wrdata(Path(folder) / f"point{load_index}",
                               names_for(cell, [data_pin, clock_pin]))
            at = (slew_index, load_index)
            for event, edge in ((3, "rise"), (6, "fall")):
                figures = [edge_figures(wave, vdd, clock_pin, node, "rise", edge, start[event],
                                        start[event] + half, load) for node in nodes]
                picked = slowest_bit(figures)
                table[f"cell_{edge}"][at] = picked["delay"]
                table[f"{edge}_transition"][at] = picked["slew"]
                energy = window_energy(wave, vdd, start[event] * NANO,
                                       (start[event] + half) * NANO)
                if edge == "rise":
                    energy -= bits * load * 1e-12 * vdd ** 2
                whole[edge][at] = energy / 1e-12
            if not times["full_run"]:
                continue
            # D moves with CLK low in windows 2 and 5 and with CLK high in 9 and 10
            windows = {"clock_rise": 8, "clock_fall": 11, "data_rise": 2, "data_fall": 5,
                       "high_rise": 9, "high_fall": 10}
            for name, event in windows.items():
                begin, stop = start[event] * NANO, (start[event] + half) * NANO
                level = 1 if event in (3, 4, 5) else 0
                for node in nodes:
                    settled(wave["time"], wave[node], stop, level * vdd, vdd)
                share = 1 if name.startswith("clock") else bits
                table[f"{name}_power"][at] = window_energy(wave, vdd, begin, stop) / 1e-12 / share
                pin = clock_pin if name.startswith("clock") else data_pin
                table[f"{name}_charge"][at] = input_charge(wave, pin, begin, stop) / share
    for edge in ("rise", "fall"):
        if bits == 1:
            table[f"{edge}_power"] = whole[edge]
            continue
        clock = table["clock_rise_power"][:, [0]]
        table[f"{edge}_power"] = clock + (whole[edge] - clock) / bits
    for name in names[:6] if complete else ():
        if np.isnan(table[name]).any():
            raise CharError(f"{cell.name}: the table runs left {name} incomplete")
    return table


BRACKETS = {"setup": grid.SETUP_BRACKET, "hold": grid.HOLD_BRACKET, "pulse": grid.PULSE_BRACKET}


def search_rows(text, tag):
    rows = []
    for words in results(text, tag):
        try:
            rows.append((float(words[0]), float(words[1]) == 1))
        except (IndexError, ValueError):
            raise CharError(f"cannot read {tag} row {words}") from None
    return rows


def search_result(text, kind, narrow=None, check=None):
    """Answer in ns of one setup, hold or pulse search's output, taken at the
    fine step; narrow is the bracket (ns) it tried first, and check the width
    (ns) it tried before that."""
    rows = search_rows(text, "search")
    if narrow is not None:
        narrow = (narrow[0] * NANO, narrow[1] * NANO, narrow[2])
    if check is not None:
        check = check * NANO
    found = search_log(rows, grid.STEPS, narrow, check)
    low, high = BRACKETS[kind]
    checked = check is not None and rows[1][1]
    return refine_log(search_rows(text, "refine"), found, high * NANO,
                      (high - low) / 2 ** grid.STEPS * NANO, not checked) / NANO


SEARCHES = ("setup", "hold", "pulse")


def search_parts(rows, narrow, check=None):
    """'checked' where a search's check passed, 'bracket' where it ended inside
    its bracket, else 'whole', from the count of rows it printed."""
    if check is not None:
        if rows == 2:
            return "checked"
        rows -= 1
    return "bracket" if narrow is not None and rows == narrow[2] + 1 else "whole"


def search_shapes(jobs, outputs):
    """How many finished searches ended in each of the parts of search_parts()."""
    return Counter(search_parts(len(results(outputs[job.key], "search")), job.narrow, job.check)
                   for job in jobs)


def search_jobs(cell, corner, folder, n, centres, width=grid.PRIOR_STEPS, late=False):
    """Setup, hold and pulse-width searches of a flip-flop at its n-th constraint
    load; where centres holds a time for a search (keyed as at the light load),
    it first tries an aligned bracket of width steps around it.  late starts
    each setup and hold trial just before its own first edge."""
    settle, out_load = grid.SETTLE[corner.name], cell.constraint_loads[n]
    may_fail = ("crossed", "qback")

    def bracket(key, low, high):
        if not centres:
            return None
        return narrowed(centres[key[:-1] + (0,)], low, high, grid.STEPS, width)

    jobs = []
    for kind, edge, (i, data_slew), (j, clock_slew) in itertools.product(
            ("setup", "hold"), ("rise", "fall"), enumerate(grid.CONSTRAINT_SLEWS),
            enumerate(grid.CONSTRAINT_SLEWS)):
        key = (kind, edge, i, j, n)
        narrow = bracket(key, *(grid.SETUP_BRACKET if kind == "setup" else grid.HOLD_BRACKET))
        deck = benches.constraint(cell, corner, kind, edge, data_slew, clock_slew, settle,
                                  out_load, narrow, late)
        jobs.append(Job(key, folder / f"{kind}_{edge}_{i}_{j}_{n}", deck, may_fail, narrow))
    for level, edge, i in itertools.product((1, 0), ("rise", "fall"),
                                            range(len(grid.CONSTRAINT_SLEWS))):
        jobs.append(pulse_job(cell, corner, folder, n, centres, width, level, edge, i))
    return jobs


def pulse_job(cell, corner, folder, n, centres, width, level, edge, i, check=None):
    """Pulse-width search of a flip-flop at its n-th constraint load and the i-th
    constraint slew, bracketed as in search_jobs() and first tried at check (ns)
    where one is given."""
    key = ("pulse", level, edge, i, n)
    narrow = None
    if centres:
        narrow = narrowed(centres[key[:-1] + (0,)], *grid.PULSE_BRACKET, grid.STEPS, width)
    deck = benches.pulse_width(cell, corner, level, edge, grid.CONSTRAINT_SLEWS[i],
                               grid.SETTLE[corner.name], cell.constraint_loads[n], narrow, check)
    return Job(key, folder / f"pulse_{level}_{edge}_{i}_{n}", deck, ("crossed", "qback"), narrow,
               check)


def pulse_leads(centres):
    """{(level, i): Q edge} of each of a bank's pulse widths whose centre is the
    greater, rise where both are equal; the stated width is the greater of the
    two edges' answers, so the other edge is first tried once at this edge's."""
    size = len(grid.CONSTRAINT_SLEWS)
    return {(level, i): max(("rise", "fall"), key=lambda edge: centres[("pulse", level, edge, i, 0)])
            for level, i in itertools.product((1, 0), range(size))}


def shared_histories(cell, corner, folder, searches, workers):
    """Run one state history for each state (clock, data, stored Q) that the
    searches start in, hold its end to that state and give it to each search
    that starts there; return the history jobs and {levels: state}."""
    settle = grid.SETTLE[corner.name]
    levels = sorted({job.deck.levels for job in searches})
    runs = [Job(("history", *state), folder / f"history_{''.join(map(str, state))}",
                benches.state_history(cell, corner, state, settle)) for state in levels]
    run_jobs(runs, workers)
    states = {}
    for state, job in zip(levels, runs):
        states[state] = read_state(job.folder / "history.raw")
        benches.state_matches(states[state], cell, state, corner.vdd)
    for job in searches:
        job.state = states[job.deck.levels]
    return runs, states


def buffered(figures, pin, slew, load):
    """(rise, fall) delay and the mean slew (ns) of a buffer's arc at an input slew
    of the grid and a load (pF) inside it."""
    arc = figures["arcs"][pin]
    index = grid.SLEWS.index(slew)

    def at(name):
        return float(np.interp(load, grid.LOADS, arc[name][index]))

    return at("cell_rise"), at("cell_fall"), (at("rise_transition") + at("fall_transition")) / 2


def bank_figures(cell, corner, root=ROOT):
    """What a bank's characterisation starts from: its slice's and its buffer's
    figures of this run, the buffer's described load and input pin, and the
    OpenSTA model of the bank (char.bank_model)."""
    description = cell.description
    folder = root / "build" / "char"
    try:
        slice_name, buffer = description["slice"], description["buffer"]
        flop = json.loads((folder / f"{slice_name}.{corner.name}.json").read_text())
        driver = json.loads((folder / f"{buffer}.{corner.name}.json").read_text())
        model = json.loads((folder / f"{cell.name}.model.{corner.name}.json").read_text())
        described = tomllib.loads((root / "cells" / buffer / f"{buffer}.toml").read_text())
        load = described["load"]["total_pf"]
        pin = next(pin["name"] for pin in described["pin"] if pin["direction"] == "input")
        for key in ("constraints", "pulse_edges", "arcs", "pins"):
            flop[key]
        next(pin for name, pin in flop["pins"].items() if name != "CLK")["clock_high"]
        for key in ("constraints", "arcs"):
            model[key]
    except (OSError, ValueError, KeyError, StopIteration) as error:
        raise CharError(f"{cell.name}: no slice, buffer or model figures to start from ({error})") from None
    return {"flop": flop, "driver": driver, "model": model, "load": load, "pin": pin}


def bank_centres(cell, corner, root=ROOT):
    """Where a bank's searches at the light load are first bracketed: setup and
    hold at OpenSTA's values for the bank, and the pulse widths of each Q edge at
    the slice's answer for that edge, read at the slew that the bank's clock
    buffer gives the slices and moved by the buffer's delays."""
    figures = bank_figures(cell, corner, root)
    driver, pin, load = figures["driver"], figures["pin"], figures["load"]
    modelled, widths = figures["model"]["constraints"], figures["flop"]["pulse_edges"]
    slews = grid.CONSTRAINT_SLEWS
    centres = {}
    for j, clock_slew in enumerate(slews):
        rise, fall, inner = buffered(driver, pin, clock_slew, load)
        for edge, (i, _), kind in itertools.product(("rise", "fall"), enumerate(slews),
                                                    ("setup", "hold")):
            centres[(kind, edge, i, j, 0)] = float(modelled[kind][edge][i][j])
        for level, name, sign in ((1, "high", -1), (0, "low", 1)):
            for edge in ("rise", "fall"):
                inside = np.interp(inner, slews, widths[name][edge])
                centres[("pulse", level, edge, j, 0)] = float(inside + sign * (fall - rise))
    return centres


def bank_tables(table, figures):
    """A bank's tables from one full table run at the capacitance point's slew.

    Clock-to-Q delay and slew are OpenSTA's (char.bank_model).  The energies of
    the full run are carried along the slew index by the buffer's own energy
    into the bank's clock load, the D pin's at each clock level by the slice's
    D pin at the same level, and each Q energy along the load index by the
    slice's Q energy at the slew that the buffer gives the bits.
    """
    first = grid.SLEWS.index(grid.CAPACITANCE_POINT[0])
    driver, pin, load = figures["driver"], figures["pin"], figures["load"]
    flop, modelled = figures["flop"], figures["model"]["arcs"]
    buffer_arc, slice_arc = driver["arcs"][pin], flop["arcs"][next(iter(flop["arcs"]))]

    def at_load(name, i):
        return float(np.interp(load, grid.LOADS, buffer_arc[name][i]))

    shape = (len(grid.SLEWS), len(grid.LOADS))
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values = np.array(modelled[name], dtype=float)
        if values.shape != shape:
            raise CharError(f"the bank model's {name} is not a {shape[0]} x {shape[1]} table")
        table[name] = values
    for edge in ("rise", "fall"):
        moved = np.array([at_load(f"{edge}_power", i) - at_load(f"{edge}_power", first)
                          for i in range(shape[0])])
        table[f"clock_{edge}_power"][:, 0] = table[f"clock_{edge}_power"][first, 0] + moved
        data_pin = flop["pins"][next(name for name in flop["pins"] if name != "CLK")]
        for prefix, figures_of in (("data", data_pin), ("high", data_pin["clock_high"])):
            data = np.array(figures_of[f"{edge}_power"])
            table[f"{prefix}_{edge}_power"][:, 0] = table[f"{prefix}_{edge}_power"][first, 0] \
                + data - data[first]
    rising = table["clock_rise_power"][:, 0] - table["clock_rise_power"][first, 0]
    for name in ("rise_power", "fall_power"):
        light = table[name][first, 0]
        for i in range(shape[0]):
            inner = (at_load("rise_transition", i) + at_load("fall_transition", i)) / 2
            row = [float(np.interp(inner, grid.SLEWS, [slice_arc[name][r][k] for r in range(shape[0])]))
                   for k in range(shape[1])]
            table[name][i] = light + rising[i] + np.array(row) - row[0]
    for name, values in table.items():
        if "charge" not in name and np.isnan(values[:, 0]).any():
            raise CharError(f"the bank's {name} is incomplete")
    return table


def leakage_figures(text, states, vdd, levels_wanted=None):
    """[(state, pW)] of a leakage run; a state whose stored Q is lost on any bit is
    an error, as is an output of a tie away from the level in levels_wanted
    (0 or 1 for each output node, in order)."""
    found = {}
    for words in results(text, "leak"):
        try:
            number, current = int(words[0]), float(words[1])
            levels = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            levels = []
        if not levels:
            raise CharError(f"cannot read leakage row {words}")
        found[number] = (current, levels)
    figures = []
    for number, state in enumerate(states):
        if number not in found:
            raise CharError(f"no leakage printed for state {state}")
        current, levels = found[number]
        for level in levels:
            if "Q" in state and abs(level - state["Q"] * vdd) > 0.1 * vdd:
                raise CharError(f"state {state} lost its stored Q ({level:.3f} V)")
        if levels_wanted is not None:
            if len(levels) != len(levels_wanted):
                raise CharError(f"leakage row {number} holds {len(levels)} output levels, "
                                f"not {len(levels_wanted)}")
            for bit, (level, wanted) in enumerate(zip(levels, levels_wanted)):
                if abs(level - wanted * vdd) > 0.1 * vdd:
                    raise CharError(f"output {bit} sits at {level:.3f} V, not within 10 % "
                                    f"of {wanted * vdd:g} V")
        # under the current tolerance the sign and size are the solver's, so
        # the tolerance stands as a bound
        floor = grid.LEAKAGE_ABSTOL * vdd / 1e-12
        watts = -current * vdd / 1e-12
        if watts < -floor:
            raise CharError(f"state {state} gives {watts:.4g} pW, a negative leakage past "
                            f"the {floor:.3g} pW of the current tolerance")
        figures.append((state, max(watts, floor)))
    return figures


def leakage_states(cell):
    if cell.kind == "flipflop":
        return [{cell.clock: c, cell.data: d, "Q": q}
                for c, d, q in itertools.product((0, 1), repeat=3)]
    return [dict(zip(cell.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


# ---------------------------------------------------------------- cells
def table_jobs(cell, corner, folder, whole=True):
    """(jobs, {key: (folder, times)}) of a flip-flop's table runs: at each input
    slew the first load in a full run that also times the pins and the rest in a
    shorter one, or with whole false only the full run at the capacitance point."""
    parts = (("full", [0], True), ("short", list(range(1, len(grid.LOADS))), False))
    runs = itertools.product(enumerate(grid.SLEWS), parts)
    if not whole:
        first = grid.SLEWS.index(grid.CAPACITANCE_POINT[0])
        runs = [((first, grid.SLEWS[first]), parts[0])]
    jobs, meta = [], {}
    for (index, slew), (part, loads, full_run) in runs:
        key = ("table", index, part)
        deck, times = benches.register_table(cell, corner, slew, grid.SETTLE[corner.name], loads,
                                             full_run)
        path = Path(folder) / f"table_{index}_{part}"
        jobs.append(Job(key, path, deck))
        meta[key] = (path, times)
    return jobs, meta


def characterise(name, corner, folder, workers):
    """Figures of one cell at one corner, as a dictionary that the Liberty writer reads."""
    cell = load(name)
    folder = Path(folder)
    settle = grid.SETTLE[corner.name]
    result = {"cell": name, "corner": corner.name, "kind": cell.kind}
    if cell.kind == "passive":
        return result

    jobs, meta = [], {}
    if cell.kind == "combinational":
        for pin in cell.inputs:
            for side, sense in cell.sensitising(pin, cell.outputs[0]):
                label = "_".join(f"{key}{value}" for key, value in side.items()) or "alone"
                for index, slew in enumerate(grid.SLEWS):
                    key = ("arc", pin, tuple(side.items()), sense, index)
                    deck, times = benches.combinational(cell, corner, pin, side, slew, settle)
                    path = folder / f"arc_{pin}_{label}_{index}"
                    jobs.append(Job(key, path, deck))
                    meta[key] = (path, times)
    elif cell.kind == "flipflop":
        # a bank has one full run, at the capacitance point
        table_runs, table_meta = table_jobs(cell, corner, folder, whole=not cell.bits)
        jobs += table_runs
        meta.update(table_meta)
        if cell.bits:
            # a bank's searches start from shared histories; of each pulse width
            # the edge with the greater centre is searched first, the other after
            centres = bank_centres(cell, corner)
            leads = pulse_leads(centres)
            searches, followers = [], []
            for job in search_jobs(cell, corner, folder, 0, centres, grid.BANK_STEPS, True):
                led = job.key[0] != "pulse" or leads[job.key[1], job.key[3]] == job.key[2]
                (searches if led else followers).append(job)
            histories, given = shared_histories(cell, corner, folder, searches + followers,
                                                workers)
            jobs += searches
        else:
            jobs += search_jobs(cell, corner, folder, 0, {})
    # the leakage run waits a millisecond in each state, so it goes first
    states = leakage_states(cell)
    jobs.insert(0, Job(("leakage",), folder / "leakage", benches.leakage(cell, corner, states)))

    outputs = run_jobs(jobs, workers)
    searched = {job.key: search_result(outputs[job.key], job.key[0], job.narrow, job.check) for job in jobs
                if job.key[0] in SEARCHES}

    if cell.bits:
        # the other edge of each pulse width, tried first at the first edge's answer
        followers = [pulse_job(cell, corner, folder, 0, centres, grid.BANK_STEPS, level, edge, i,
                               searched[("pulse", level, leads[level, i], i, 0)])
                     for _, level, edge, i, _ in (job.key for job in followers)]
        for job in followers:
            job.state = given[job.deck.levels]
        outputs.update(run_jobs(followers, workers))
        searched.update({job.key: search_result(outputs[job.key], job.key[0], job.narrow, job.check)
                         for job in followers})
        jobs += followers
        light = [job for job in jobs if job.key[0] in SEARCHES]
        shapes = search_shapes(light, outputs)
        result["bracketed"] = {"searches": len(light), "whole": shapes["whole"],
                               "checked": shapes["checked"]}
        jobs += histories

    # a capped load is searched in a bracket around the light load's answer
    if cell.kind == "flipflop" and len(cell.constraint_loads) == 2:
        centres = {key: value + grid.PRIOR_SHIFT for key, value in searched.items()}
        capped = search_jobs(cell, corner, folder, 1, centres)
        outputs.update(run_jobs(capped, workers))
        searched.update({job.key: search_result(outputs[job.key], job.key[0], job.narrow)
                         for job in capped})
        jobs += capped
        result["narrowed"] = {"searches": len(capped),
                              "whole": search_shapes(capped, outputs)["whole"]}
    result["cpu"] = cpu_by_kind(jobs)
    vdd = corner.vdd
    wanted = [cell.function(pin)({}) for pin in cell.outputs] if cell.kind == "tie" else None
    result["leakage"] = [{"when": state, "pw": watts}
                         for state, watts in leakage_figures(outputs[("leakage",)], states, vdd,
                                                             wanted)]
    if cell.kind == "tie":
        return result

    if cell.kind == "combinational":
        arcs = {key: meta[key] for key in meta if key[0] == "arc"}
        tables = combinational_tables(cell, corner, {
            (kind, pin, side, sense, index): value
            for (kind, pin, side, sense, index), value in arcs.items()})
        picked = slowest(tables)
        result["pins"] = {}
        for pin, table in picked.items():
            rise, fall, stated = capacitance(table["rise_charge"], table["fall_charge"], vdd)
            result["pins"][pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                                   "capacitance": stated}
            result.setdefault("arcs", {})[pin] = {
                "sense": table["sense"],
                **{name: table[name].tolist() for name in ("cell_rise", "cell_fall", "rise_transition",
                                                           "fall_transition", "rise_power", "fall_power")}}
        return result

    table = register_tables(cell, corner, {key: meta[key] for key in meta if key[0] == "table"},
                            complete=not cell.bits)
    if cell.bits:
        table = bank_tables(table, bank_figures(cell, corner))
    result["pins"] = {}
    for pin, prefix in ((cell.clock, "clock"), (cell.data, "data")):
        rise, fall, stated = capacitance(table[f"{prefix}_rise_charge"], table[f"{prefix}_fall_charge"], vdd)
        load_index = 0
        result["pins"][pin] = {
            "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": stated,
            "rise_power": table[f"{prefix}_rise_power"][:, load_index].tolist(),
            "fall_power": table[f"{prefix}_fall_power"][:, load_index].tolist()}
    result["pins"][cell.data]["clock_high"] = {
        f"{edge}_power": table[f"high_{edge}_power"][:, 0].tolist() for edge in ("rise", "fall")}
    result["arcs"] = {cell.clock: {name: table[name].tolist() for name in (
        "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}}
    size, loads = len(grid.CONSTRAINT_SLEWS), cell.constraint_loads
    result["constraint_loads"] = list(loads)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            values = np.zeros((size, size))
            for i, j in itertools.product(range(size), repeat=2):
                values[i, j] = greatest([searched[(kind, edge, i, j, n)] for n in range(len(loads))])
            result.setdefault("constraints", {}).setdefault(kind, {})[edge] = values.tolist()
    for level, name in ((1, "high"), (0, "low")):
        widths = [greatest([searched[("pulse", level, edge, i, n)]
                            for edge in ("rise", "fall") for n in range(len(loads))])
                  for i in range(size)]
        result.setdefault("pulse", {})[name] = widths
        # a bank's other edge is only tried at its lead's answer
        if not cell.bits:
            result.setdefault("pulse_edges", {})[name] = {
                edge: [greatest([searched[("pulse", level, edge, i, n)] for n in range(len(loads))])
                       for i in range(size)] for edge in ("rise", "fall")}
    if len(loads) == 2:
        result["load_check"] = load_check(searched, loads)
    return result


def load_check(searched, loads, bound=grid.CAP_BOUND):
    """Each setup and pulse-width search at the capped load against the light load.

    searched maps (kind, edge, i, j, n) and ("pulse", level, edge, i, n) to ns, with
    n = 0 at the light load and 1 at the cap.  Every pair must stay within bound
    (design review DR-17), else the cap is too high and the run stops.
    """
    rows = []
    for key in sorted((k for k in searched if k[-1] == 0 and k[0] in ("setup", "pulse")), key=str):
        light, capped = searched[key], searched[key[:-1] + (1,)]
        rows.append({"search": list(key[:-1]), "light": light, "capped": capped})
        if not within(light, capped, bound):
            raise CharError(f"{key[:-1]}: {capped:.4g} ns at {loads[1]} pF is over {bound} times "
                            f"{light:.4g} ns at {loads[0]} pF: lower max_capacitance")
    if not rows:
        raise CharError("no setup or pulse-width search to hold to the light load")
    return rows


def within(light, capped, bound):
    """Whether capped is within bound times light; for a light value at or under
    zero, within the same share of its size above it."""
    return capped <= light + (bound - 1) * abs(light)


def main(argv):
    """python -m char.run CELL [CELL ...]: figures into build/char/CELL.CORNER.json."""
    if len(argv) < 2:
        raise SystemExit(main.__doc__)
    workers = os.cpu_count() or 1
    started = time.time()
    for name in argv[1:]:
        for corner in corners().values():
            folder = ROOT / "build" / "char" / name / corner.name
            begun = time.time()
            result = characterise(name, corner, folder, workers)
            result["wall"] = time.time() - begun
            out = ROOT / "build" / "char" / f"{name}.{corner.name}.json"
            out.write_text(json.dumps(result, indent=1))
            shares = ", ".join(f"{kind} {seconds / 60:.2f}"
                               for kind, seconds in result.get("cpu", {}).items())
            print(f"{name} at {corner.name}: {result['wall']:.0f} s wall, CPU-minutes {shares}")
    wall = time.time() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime
    print(f"characterisation: {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes wall "
          f"on {workers} cores")
