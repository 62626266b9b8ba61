# ============================================================================
# qcrit.py                  critical-charge searches on extracted slices
# ============================================================================
"""python3 -m seu.qcrit map CELL [CELL ...]
python3 -m seu.qcrit bank BANK CELL
python3 -m seu.qcrit window CELL [CELL ...]
python3 -m seu.qcrit node CELL NODE PHASE
python3 -m seu.qcrit time CELL NODE TIMES.txt

map runs under signoff as a [[bench]] command: it reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST (of its own cell, the first named) and $SIGNOFF_VDD, takes
the other cells' netlists from build/extracted, works in $SIGNOFF_DIR, leaves
nodes_CELL.csv there and prints each cell's least critical charge in each
clock phase, the hardness ratios and, at tt, the pulse-length searches.
bank runs under signoff too, at tt only, with $SIGNOFF_NETLIST the bank's: it
strikes the bank's clock buffer with D opposite to Q on every bit, searches
CELL's m1, m2, s1 and s2 from build/extracted beside it, leaves nodes_BANK.csv
and nodes_CELL.csv and prints the least charges of each phase and their ratio.
window strikes m1 of each CELL at a fixed time after an edge that writes each
value, inside the first CELL's write window, with the other cells' netlists
from build/extracted, and node strikes one labelled node of CELL in one phase
for both stored values; both run under signoff on $SIGNOFF_NETLIST.
time runs one search on build/extracted/CELL.spice at tt, from the history's
state and from power-up, and adds both times to TIMES.txt.
"""

import csv
import itertools
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from char.benches import pwl, ramp, shifted
from char.spice import ROOT, CharError, corners, header, results, run

# double-exponential strike (s), and the search on a log scale (fC)
RISE_TAU, FALL_TAU = 5e-12, 50e-12
PULSE_TAUS = (20e-12, 150e-12)
LOWEST, HIGHEST, STEPS = 1.0, 1000.0, 10

# stimulus (ns): clock and data edges of 0.463 ns (20 to 80 %), 6 ns phases;
# D moves away from the stored Q 0.5 ns into the phase, and Q is judged at
# its end; the searches start from the state 0.1 ns before the strike.  The
# strike comes 2 ns into CLK = 0 and 2.5 ns into CLK = 1.  After an edge that
# writes a new value the DFRFF's m1 is only dynamic until sf is driven (the
# write window, 1.84 ns at ss), and m1 then needs more time to come back to
# its rail: 2 ns after the edge at ss it still sits at 0.62 V.
FULL = ramp(0.463)
PHASE = 6.0
MOVE = 0.5
INTO = {0: 2.0, 1: 2.5}
LOAD = 2.2e-15
MAX_STEP = 0.005
HISTORY_LEAD = 0.1
FIRST_STEP = ("1p", "0.1p")
SEARCH_GROUPS = 3

# the nodes of each cell's map: the storage nodes of Table 4 of the
# architecture that the cell has, and the clock nodes
CLOCK_NODES = ("cn", "cp")
STORAGE_NODES = {
    "slice_tgff_x1": ("m1", "m2", "mf", "s1", "s2", "sf"),
    "slice_frff_x1": ("m1", "m2", "mf", "s1", "s2", "sf", "ma", "mb"),
    "slice_dfrff_x1": ("m1", "m2", "mf", "s1", "s2", "sf", "qx", "qd", "ma", "mb", "sa", "sb"),
    "slice_ggff_x1": ("m1", "m2", "mf", "s1", "s2", "sf", "mx", "md", "sx", "sd", "ma", "mb",
                      "sa", "sb"),
}
BASELINE = "slice_tgff_x1"
# the DFRFF's forward storage nodes, against which its clock is held
FORWARD_NODES = ("m1", "m2", "s1", "s2")
# the hardened cells' claims: (cell, phase) over the TGFF in the same phase
CLAIMS = (("slice_frff_x1", 1), ("slice_dfrff_x1", 0), ("slice_dfrff_x1", 1))
# the GGFF is compared in both phases and claims nothing
COMPARED = (("slice_ggff_x1", 0), ("slice_ggff_x1", 1))
RAILS = ("VDD", "VSS", "0")


class QcritError(RuntimeError):
    """A search that gave no trustworthy critical charge."""


class Unsettled(QcritError):
    """A cell that with no strike does not hold, settle or load its state: a fault
    of the circuit rather than of the search."""


@dataclass(frozen=True)
class Case:
    phase: int   # the clock level during the strike
    stored: int  # Q before the strike; D is its opposite
    write: float = None  # ns after a rising edge that writes 1 - stored, for a strike there

    def __post_init__(self):
        if self.write is not None and (self.phase != 1 or self.write <= 0):
            raise QcritError("a strike after a write edge comes at CLK = 1, after the edge")

    @property
    def label(self):
        if self.write is not None:
            return f"write_q{self.stored}_at{round(self.write * 1000)}ps"
        return f"clk{self.phase}_q{self.stored}"

    @property
    def held(self):
        """Q at the end of the strike's phase with no upset."""
        return self.stored if self.write is None else 1 - self.stored

    @property
    def following(self):
        """Q at the end of the phase after the strike's: a rising edge loads D."""
        if self.write is not None:
            return 1 - self.stored
        return 1 - self.stored if self.phase == 0 else self.stored


@dataclass(frozen=True)
class Strike:
    node: str
    sign: int        # +1 discharges an n+ drain, -1 charges a p+ drain
    floating: bool   # judged at the end of the following phase
    also: tuple = ()          # (node, sign) struck at once, the charge split evenly
    both_ends: bool = False   # judged at the end of its phase and of the following one

    @property
    def parts(self):
        return ((self.node, self.sign),) + tuple(self.also)

    @property
    def key(self):
        return "_".join(f"{node}_{'d' if sign > 0 else 'c'}" for node, sign in self.parts)

    @property
    def nodes(self):
        return "+".join(node for node, _ in self.parts)

    @property
    def sense(self):
        return {1: "discharge", -1: "charge", 0: "none"}[self.sign]

    @property
    def runs_on(self):
        """Whether the run goes on to the end of the following phase."""
        return self.floating or self.both_ends


@dataclass(frozen=True)
class Harness:
    """The cell's instance in a deck: each port net of its subcircuit, in order,
    tied to a deck node (D, CLK, an output, VDD or VSS), and the outputs, each
    loaded and judged."""
    ports: tuple    # (port net, deck node)
    outputs: tuple  # deck nodes of the outputs
    load: float = LOAD

    def node(self, net):
        """The deck's name of a net of the cell: a port by its top-level node."""
        names = dict(self.ports)
        return names[net].lower() if net in names else f"xdut.{net}"

    def tied(self, node):
        return [net for net, deck_node in self.ports if deck_node == node]

    @property
    def inputs(self):
        return self.tied("D") + self.tied("CLK")

    def ends(self, tag):
        """(measure, node) of each output; a lone output's measure is the tag."""
        if len(self.outputs) == 1:
            return [(tag, self.outputs[0].lower())]
        return [(f"{tag}{index}", node.lower()) for index, node in enumerate(self.outputs)]


SLICE = Harness((("D", "D"), ("CLK", "CLK"), ("Q", "Q"), ("VDD", "VDD"), ("VSS", "VSS")), ("Q",))


# ---------------------------------------------------------------- netlist
@dataclass
class Circuit:
    devices: list    # (drain, gate, source, kind) of every MOS device and resistor
    nets: set
    implants: dict   # net: {'n', 'p'} of the drains and sources on it


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def circuit(text, cell):
    """The MOS devices and nets of one subcircuit of a netlist."""
    inside, devices, nets, found = False, [], set(), {}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                nets.update(words[2:])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            if len(words) < 6:
                raise QcritError(f"{cell}: device {words[0]} has too few fields")
            model = words[5].lower()
            kind = "n" if "nmos" in model else "p" if "pmos" in model else None
            if kind is None:
                continue
            drain, gate, source = words[1], words[2], words[3]
            devices.append((drain, gate, source, kind))
            nets.update(words[1:5])
            for node in (drain, source):
                found.setdefault(node, set()).add(kind)
        elif inside and keyword[0] == "r" and len(words) >= 3:
            # a resistor always conducts
            devices.append((words[1], None, words[2], "r"))
            nets.update(words[1:3])
        elif inside and keyword[0] == "c" and len(words) >= 3:
            nets.update(words[1:3])
    if not any(kind in "np" for *_, kind in devices):
        raise QcritError(f"no devices of {cell} in the netlist")
    return Circuit(devices, nets, found)


def implants(text, cell):
    """{node: {'n', 'p'}}: the drain and source implants that touch each net."""
    return circuit(text, cell).implants


def floating(devices, levels, vdd, driven):
    """Nets with no path to a driven net through devices whose gate turns them on."""
    joined = {}
    for drain, gate, source, kind in devices:
        if kind != "r" and gate not in levels:
            raise QcritError(f"no level for the gate net {gate}")
        on = kind == "r" or (levels[gate] > vdd / 2 if kind == "n" else levels[gate] < vdd / 2)
        if on:
            joined.setdefault(drain, set()).add(source)
            joined.setdefault(source, set()).add(drain)
    reached, stack = set(driven), list(driven)
    while stack:
        for other in joined.get(stack.pop(), ()):
            if other not in reached:
                reached.add(other)
                stack.append(other)
    return {net for net in levels if net not in reached}


def sense(node, level, vdd, kinds):
    """+1 to discharge a high node through its n+ drain, -1 to charge a low one
    through its p+ drain; a node with no drain of the needed implant is refused."""
    if level > 0.9 * vdd:
        needed, sign = "n", 1
    elif level < 0.1 * vdd:
        needed, sign = "p", -1
    else:
        raise Unsettled(f"{node} sits at {level:.3f} V, off both rails, and is not floating")
    if needed not in kinds:
        raise QcritError(f"refused: {node} at {level:.3f} V can only be struck through an "
                         f"{needed}+ drain, and it has none")
    return sign


def strikes(nodes, levels, floats, vdd, kinds):
    """The strikes of a case: a held node in the sense its level allows, a floating
    node in every sense its implants allow."""
    found = []
    for node in nodes:
        if node in floats:
            signs = [sign for sign, implant in ((1, "n"), (-1, "p")) if implant in kinds[node]]
            if not signs:
                raise QcritError(f"floating {node} has no drain to strike")
            found += [Strike(node, sign, True) for sign in signs]
        else:
            # a node at a rail whose drains can only push it further that way
            # cannot be upset in this state, and is listed with no search
            try:
                found.append(Strike(node, sense(node, levels[node], vdd, kinds[node]), False))
            except QcritError as error:
                if not str(error).startswith("refused"):
                    raise
                found.append(Strike(node, 0, False))
    return found


# ---------------------------------------------------------------- decks
def times(case):
    """Strike, judge, split and stop times (ns) of a case, and its D and CLK edges
    as the characteriser's PWL events."""
    first_mid = 1.0 + FULL / 2
    if case.write is not None:
        return write_times(case)
    start = first_mid if case.phase else first_mid + PHASE
    end = 1.0 + PHASE if case.phase else 1.0 + 2 * PHASE
    clock = [(1.0, 1, FULL), (1.0 + PHASE, 0, FULL), (1.0 + 2 * PHASE, 1, FULL)]
    data = [(start + MOVE, 1 - case.stored, FULL)]
    # a run that ends on a clock edge's breakpoint can stall there, so each run
    # ends just before its phase does
    return {"strike": start + INTO[case.phase], "judge": end - 0.05, "stop": end - 0.02,
            "next_judge": end + PHASE - 0.05, "next_stop": end + PHASE - 0.02,
            "split": start + INTO[case.phase] - HISTORY_LEAD, "clock": clock, "data": data}


def write_times(case):
    """Times of a strike in the CLK = 1 phase after the edge that writes 1 - stored:
    the first edge loads the stored value, D moves in the low phase after it,
    and the second edge writes it."""
    edges = [(1.0 + index * PHASE, 1 - index % 2, FULL) for index in range(4)]
    write_mid = 1.0 + 2 * PHASE + FULL / 2
    end, strike = 1.0 + 3 * PHASE, write_mid + case.write
    return {"strike": strike, "judge": end - 0.05, "stop": end - 0.02,
            "next_judge": end + PHASE - 0.05, "next_stop": end + PHASE - 0.02,
            "split": strike - HISTORY_LEAD, "clock": edges,
            "data": [(1.0 + PHASE + FULL / 2 + MOVE, 1 - case.stored, FULL)]}


def points(events, start):
    """(time, level) corners of the characteriser's PWL events."""
    found, level = [(0.0, start)], start
    for at, new, full in events:
        if new != level:
            found += [(at, level), (at + full, new)]
            level = new
    return found


def deck(cell, header_path, netlist_path, case, chosen, vdd, control, state=None,
         fall_tau=FALL_TAU, harness=SLICE):
    """A deck with a strike source on each of chosen; control holds the runs.  With
    state, the deck starts at the split from those node voltages (.ic)."""
    at = times(case)
    origin = at["split"] if state is not None else 0.0
    strike = (at["strike"] - origin) * 1e-9
    if state is None:
        clock, data = pwl(at["clock"], vdd), pwl(at["data"], vdd, start=case.stored)
    else:
        clock = shifted(points(at["clock"], 0), origin, vdd)
        data = shifted(points(at["data"], case.stored), origin, vdd)
    lines = [f"* {cell} strikes at {case.label}", f".include {header_path}",
             f".include {netlist_path}",
             ".param " + " ".join([f"q_{item.key}=0" for item in chosen] or ["q_none=0"]),
             "vdd VDD 0 {vdd}", "vss VSS 0 0", f"vclk CLK 0 {clock}", f"vd D 0 {data}",
             f"xdut {' '.join(node for _, node in harness.ports)} {cell}",
             *(f"c{node.lower()} {node} 0 {harness.load:.6g}" for node in harness.outputs)]
    for item in chosen:
        # EXP rising with the short and falling with the long time constant from
        # the same instant is the double exponential; positive current leaves
        # the struck node, and a shared strike gives each node its share
        share = len(item.parts)
        for index, (node, sign) in enumerate(item.parts):
            peak = f"{{{sign} * q_{item.key} * 1e-15 / {share} / {fall_tau - RISE_TAU:g}}}"
            lines.append(f"i_{item.key}_{index} xdut.{node} 0 exp(0 {peak} {strike:.9g} "
                         f"{RISE_TAU:g} {strike:.9g} {fall_tau:g})")
    if state is not None:
        lines.append(".ic " + " ".join(f"v({node_name(net, harness)})={volts:.9g}"
                                       for net, volts in sorted(state.items())))
    # a closing operating point, because ngspice exits 1 when every run of the deck
    # stopped on its last step, although their measures stand
    return "\n".join(lines + [".control", *control, "op", ".endc", ".end", ""])


def node_name(net, harness=SLICE):
    return harness.node(net)


def label(net):
    """A net's name as an ngspice vector may hold it ([ ] cannot)."""
    return re.sub(r"\W", "_", net)


def tran(case, floating_too, origin=0.0, harness=SLICE):
    """The run of a case to the end of its phase, or of the following one.  A run
    that stops before Q is judged (time step too small, which a large strike on
    a small node can cause) is run again from a smaller first step, and if that
    stops too, once more with gear integration, which then goes back to the
    trapezoidal rule; the count of runs is left in $runs.  A run that stops
    after Q is judged, which ngspice can do on its last step, has all that is
    measured."""
    at = times(case)
    stop = at["next_stop"] if floating_too else at["stop"]
    judged = at["next_judge"] if floating_too else at["judge"]
    command = f"tran {{}} {stop - origin:.6g}n 0 {MAX_STEP:g}n"
    reached = f"time[length(time) - 1] lt {(judged - origin + MAX_STEP) * 1e-9:.6g}"
    lines = [command.format(FIRST_STEP[0]), "set runs = 1", f"let short = {reached}",
             "if short = 1", "reset", command.format(FIRST_STEP[1]), "set runs = 2",
             f"let short = {reached}", "if short = 1", "reset", "option method=gear",
             command.format(FIRST_STEP[1]), "option method=trap", "set runs = 3", "end", "end"]
    lines += [f"meas tran {name} find v({node}) at={at['judge'] - origin:.6g}n"
              for name, node in harness.ends("qend")]
    if floating_too:
        lines += [f"meas tran {name} find v({node}) at={at['next_judge'] - origin:.6g}n"
                  for name, node in harness.ends("qnext")]
    return lines


def settle_control(case, nets, harness=SLICE):
    """The 0 fC run from power-up: each net's level at the split and at the strike,
    and every Q at the end of the phase and of the following one.  Nets are
    printed by their labels."""
    at = times(case)
    lines = tran(case, True, harness=harness)
    for net in nets:
        for tag, when in (("state", at["split"]), ("level", at["strike"])):
            name = f"{tag}_{label(net)}"
            lines += [f"meas tran {name} find v({node_name(net, harness)}) at={when:.6g}n",
                      f'echo "{tag} {label(net)} $&{name}"']
    ends = zip(harness.ends("qend"), harness.ends("qnext"))
    return lines + ['echo "settled_q ' + " ".join(f"$&{end} $&{following}"
                                                  for (end, _), (following, _) in ends) + '"']


def search_control(case, chosen, vdd, origin=0.0, harness=SLICE):
    """For each strike, 1000 fC and, if that upsets, a bisection on a log scale;
    each run prints 'strike key charge upset'.  A floating node is judged at the
    end of the following phase, and a run with any output wrong is an upset.

    The bracket lives in control variables, because each tran makes a new
    current plot in which vectors of the last one are no longer seen.
    """
    lines = []
    for item in chosen:
        judged = []
        if item.both_ends or not item.floating:
            judged.append(("qend", case.held))
        if item.runs_on:
            judged.append(("qnext", case.following))
        wrong = " or ".join(f"abs({name} - {expected * vdd:g}) gt {vdd / 2:g}"
                            for tag, expected in judged for name, _ in harness.ends(tag))
        trial = [f"alterparam q_{item.key} = $charge", "reset",
                 *tran(case, item.runs_on, origin, harness), f"let upset = {wrong}",
                 'set upset = "$&upset"', f'echo "strike {item.key} $charge $upset $runs"']
        lines += [f"set charge = {HIGHEST:g}", *trial,
                  "if $upset = 1",
                  f"set low = {LOWEST:g}", f"set high = {HIGHEST:g}", "set done = 0",
                  f"while $done < {STEPS}",
                  "let middle = sqrt($low * $high)", 'set charge = "$&middle"', *trial,
                  "if $upset = 1", "set high = $charge", "else", "set low = $charge", "end",
                  "let next = $done + 1", 'set done = "$&next"', "end", "end",
                  f"alterparam q_{item.key} = 0"]
    return lines


# ---------------------------------------------------------------- output
def tagged(text, tag, nets):
    """{net: volts} of the rows 'tag net volts' that a run printed for every net."""
    found = {}
    for words in results(text, tag):
        try:
            found[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise QcritError(f"cannot read {tag} row {words}") from None
    missing = [net for net in nets if net not in found]
    if missing:
        raise QcritError(f"no {tag} printed for {', '.join(missing)}")
    return found


def settled(text, nets, case, vdd, outputs=1):
    """(state at the split, levels at the strike, Q after the following phase) of
    the 0 fC run, which must keep every Q to the end of its phase; of several
    outputs, the Q furthest from the value loaded at the following edge."""
    state, found = tagged(text, "state", nets), tagged(text, "level", nets)
    ends = results(text, "settled_q")
    try:
        (values,) = ends
        values = [float(value) for value in values]
    except ValueError:
        raise QcritError(f"cannot read the ends of Q from {ends}") from None
    if len(values) != 2 * outputs:
        raise QcritError(f"cannot read the ends of Q from {ends}")
    for qend in values[0::2]:
        if abs(qend - case.held * vdd) > 0.1 * vdd:
            raise Unsettled(f"{case.label}: Q is {qend:.3f} V at the end with no strike, so "
                            "the cell is upset at 0 fC")
    qnext = max(values[1::2], key=lambda value: abs(value - case.following * vdd))
    return state, found, qnext


def replay(rows):
    """Critical charge (fC) of one node from its printed rows, or None if it held
    at the top of the range; the bisection must narrow as the deck's does."""
    if not rows:
        raise QcritError("the search printed no run")
    charge, upset = rows[0]
    if abs(charge - HIGHEST) > 1e-6 * HIGHEST:
        raise QcritError(f"the search began at {charge:g} fC, not {HIGHEST:g}")
    if not upset:
        if len(rows) != 1:
            raise QcritError(f"a node that held at {HIGHEST:g} fC printed {len(rows)} runs")
        return None
    if len(rows) != STEPS + 1:
        raise QcritError(f"the search printed {len(rows) - 1} steps, not {STEPS}")
    low, high = LOWEST, HIGHEST
    for charge, upset in rows[1:]:
        middle = math.sqrt(low * high)
        if abs(charge - middle) > 1e-4 * middle:
            raise QcritError(f"step at {charge:.6g} fC is not the middle of {low:.6g} to {high:.6g}")
        if upset:
            high = charge
        else:
            low = charge
    return high


ABORTED = (re.compile(r"timestep too small", re.I),
           re.compile(r"simulation\(s\) aborted", re.I))


def searches(text, keys):
    """{key: critical charge or None} from the output of a search run.  Every run
    that stopped short must have been run again, once."""
    rows, again = {key: [] for key in keys}, 0
    for words in results(text, "strike"):
        try:
            key, charge, upset, runs = words[0], float(words[1]), float(words[2]), int(words[3])
        except (IndexError, ValueError):
            raise QcritError(f"cannot read strike row {words}") from None
        if key not in rows or upset not in (0.0, 1.0) or runs not in (1, 2, 3) or len(words) != 4:
            raise QcritError(f"strike row {words} names no searched node, no 0 or 1, "
                             "or no count of runs")
        rows[key].append((charge, upset == 1.0))
        again += runs - 1
    stopped = sum(bool(ABORTED[0].search(line)) for line in text.splitlines())
    if again > stopped:
        raise QcritError(f"{again} runs were run again, but only {stopped} stopped")
    return {key: replay(found) for key, found in rows.items()}


def least(values):
    """Least critical charge over searches, held ones counted at the top of the
    range, and the count that held; no search at all is an error."""
    values = list(values)
    if not values:
        raise QcritError("no search to take the least of")
    charges = [HIGHEST if value is None else value for value in values]
    return min(charges), sum(value is None for value in values)


def ratio(hardened, baseline):
    """A hardened cell's least charge over the baseline's; both must be searched."""
    if not (hardened > 0 and baseline > 0):
        raise QcritError(f"no ratio of {hardened} over {baseline} fC")
    return hardened / baseline


# ---------------------------------------------------------------- runs
@dataclass(frozen=True)
class Outcome:
    strike: Strike
    level: float
    charge: float    # None where it held at the top of the range


def settle(cell, header_path, netlist_path, case, circuit_of, vdd, folder, harness=SLICE):
    """State at the split, levels at the strike, and floating nets of a case."""
    nets = sorted(circuit_of.nets - set(harness.inputs) - set(RAILS))
    labels = {label(net): net for net in nets}
    if len(labels) != len(nets):
        raise QcritError(f"{cell}: two nets share a label once [ ] are replaced")
    text = run(deck(cell, header_path, netlist_path, case, [], vdd,
                    settle_control(case, nets, harness), harness=harness),
               folder / "settle", "deck", recovered=ABORTED)
    state, levels, qnext = settled(text, list(labels), case, vdd, len(harness.outputs))
    state = {labels[name]: volts for name, volts in state.items()}
    levels = {labels[name]: volts for name, volts in levels.items()}
    levels.update({"VDD": vdd, "VSS": 0.0, "0": 0.0})
    levels.update({net: (1 - case.stored) * vdd for net in harness.tied("D")})
    levels.update({net: case.phase * vdd for net in harness.tied("CLK")})
    floats = floating(circuit_of.devices, levels, vdd, set(RAILS) | set(harness.inputs))
    return state, levels, floats, qnext


@dataclass
class Prepared:
    """A settled case, ready for its searches."""
    cell: str
    netlist: Path
    case: Case
    state: dict
    levels: dict
    chosen: list
    harness: Harness = SLICE


def prepare(cell, header_path, netlist_path, case, nodes, circuit_of, vdd, folder, loads=False,
            harness=SLICE, choose=None):
    """A settled case and its strikes: those of the map on nodes, or those that
    choose(levels, floats, vdd) picks from the settled levels."""
    missing = [node for node in nodes if node not in circuit_of.nets]
    if missing:
        raise QcritError(f"{cell} has no net {', '.join(missing)} in its netlist")
    try:
        state, levels, floats, qnext = settle(cell, header_path, netlist_path, case,
                                              circuit_of, vdd, folder, harness)
    except CharError as error:
        raise QcritError(str(error)) from None
    if choose is None:
        chosen = strikes(nodes, levels, floats, vdd, circuit_of.implants)
    else:
        chosen = choose(levels, floats, vdd)
    # a floating node is judged after the following edge, so a cell that does
    # not load D there cannot be judged; with loads, every cell must load it
    if (loads or any(item.runs_on for item in chosen)) \
            and abs(qnext - case.following * vdd) > 0.1 * vdd:
        raise Unsettled(f"{case.label}: Q is {qnext:.3f} V after the following phase with "
                        "no strike, so the cell does not load D and a floating node cannot "
                        "be judged there")
    return Prepared(cell, Path(netlist_path), case, state, levels, chosen, harness)


def search(prepared, part, header_path, vdd, folder, from_state=True, fall_tau=FALL_TAU):
    """{key: charge} of some strikes of a prepared case, from the history's state at
    the split or from power-up; a strike of no sense is not run."""
    case = prepared.case
    immune = {item.key: None for item in part if item.sign == 0}
    part = [item for item in part if item.sign != 0]
    if not part:
        return immune
    origin = times(case)["split"] if from_state else 0.0
    try:
        text = run(deck(prepared.cell, header_path, prepared.netlist, case, part, vdd,
                        search_control(case, part, vdd, origin, prepared.harness),
                        prepared.state if from_state else None, fall_tau, prepared.harness),
                   folder, "deck", recovered=ABORTED)
    except CharError as error:
        raise QcritError(str(error)) from None
    return {**immune, **searches(text, [item.key for item in part])}


def run_case(cell, header_path, netlist_path, case, nodes, circuit_of, vdd, folder,
             from_state=True, harness=SLICE):
    """Settle run and search run of one case: [Outcome]."""
    prepared = prepare(cell, header_path, netlist_path, case, nodes, circuit_of, vdd, folder,
                       harness=harness)
    charges = search(prepared, prepared.chosen, header_path, vdd, folder / "search", from_state)
    return [Outcome(item, prepared.levels[item.node], charges[item.key])
            for item in prepared.chosen]


def write_nodes(path, cell, corner, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "phase", "stored", "node", "level", "sense",
                         "floating", "qcrit_fc"])
        for prepared, outcomes in found:
            for item in outcomes:
                charge = ("immune" if item.strike.sign == 0 else "held" if item.charge is None
                          else f"{item.charge:.4g}")
                writer.writerow([cell, corner, prepared.case.phase, prepared.case.stored,
                                 item.strike.nodes, f"{item.level:.4g}", item.strike.sense,
                                 int(item.strike.floating), charge])


def weakest(found, phase, nodes=None):
    """(least charge, held count, prepared case, outcome) of a phase over the
    searched strikes of the given nodes, the first of equal ones in the order
    searched."""
    picked = [(prepared, item) for prepared, outcomes in found if prepared.case.phase == phase
              for item in outcomes if (nodes is None or item.strike.node in nodes)
              and item.strike.sign != 0]
    charge, held = least(item.charge for _, item in picked)
    for prepared, item in picked:
        if (HIGHEST if item.charge is None else item.charge) == charge:
            return charge, held, prepared, item
    raise QcritError("no search in the phase")


@dataclass
class Job:
    """One case of one cell, to settle and then search on the given nodes.  With
    loads, the cell must load D at the edge after the case's phase, floating
    node or not."""
    cell: str
    netlist: Path
    case: Case
    nodes: list
    circuit: Circuit
    harness: Harness = SLICE
    loads: bool = False
    choose: object = None


def map_jobs(cells, netlists, phases=(0, 1), nodes=None, loads=False):
    """The map's cases of each cell, both stored values in each phase, on the
    cell's storage and clock nodes or on the nodes given."""
    cases = [Case(phase, stored) for phase, stored in itertools.product(phases, (0, 1))]
    jobs = []
    for cell in cells:
        if cell not in STORAGE_NODES:
            raise QcritError(f"{cell} has no node list for the map")
        circuit_of = circuit(Path(netlists[cell]).read_text(), cell)
        chosen = list(nodes or STORAGE_NODES[cell] + CLOCK_NODES)
        jobs += [Job(cell, Path(netlists[cell]), case, chosen, circuit_of, loads=loads)
                 for case in cases]
    return jobs


def map_cells(cells, netlists, header_path, vdd, folder, workers, phases=(0, 1), loads=False):
    """{cell: [(prepared case, [Outcome])]} of every case of every cell in the given
    clock phases."""
    return run_jobs(map_jobs(cells, netlists, phases, loads=loads), header_path, vdd, folder,
                    workers)


def run_jobs(jobs, header_path, vdd, folder, workers):
    """{cell: [(prepared case, [Outcome])]} of the jobs.  The cases settle in
    parallel, and their strikes are then spread over the workers."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        prepared = list(pool.map(lambda job: prepare(
            job.cell, header_path, job.netlist, job.case, job.nodes, job.circuit, vdd,
            folder / job.cell / job.case.label, job.loads, job.harness, job.choose), jobs))
    parts = [(done, done.chosen[index::SEARCH_GROUPS], index) for done in prepared
             for index in range(SEARCH_GROUPS) if done.chosen[index::SEARCH_GROUPS]]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        charges = list(pool.map(lambda part: search(
            part[0], part[1], header_path, vdd,
            folder / part[0].cell / part[0].case.label / f"search{part[2]}"), parts))
    merged = {id(done): {} for done in prepared}
    for (owner, _, _), part_charges in zip(parts, charges):
        merged[id(owner)].update(part_charges)
    found = {}
    for done in prepared:
        outcomes = [Outcome(item, done.levels[item.node], merged[id(done)][item.key])
                    for item in done.chosen]
        found.setdefault(done.cell, []).append((done, outcomes))
    return found


def pulse_lengths(found, header_path, vdd, folder):
    """{(phase, fall_tau): charge} on a cell's weakest node of each phase."""
    jobs = []
    for phase in (0, 1):
        _, _, prepared, item = weakest(found, phase)
        for tau in PULSE_TAUS:
            jobs.append(((phase, tau), prepared, item.strike,
                         folder / f"clk{phase}_tf{round(tau * 1e12)}"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        texts = list(pool.map(lambda job: search(job[1], [job[2]], header_path, vdd, job[3],
                                                 fall_tau=job[0][1]), jobs))
    return {job[0]: text[job[2].key] for job, text in zip(jobs, texts)}


def short(cell):
    return cell.removeprefix("slice_").removesuffix("_x1")


def study(cells, netlists, header_path, vdd, corner, folder, workers):
    """Printed figures of the map of every cell, its hardness ratios and, at tt, the
    pulse-length searches on each cell's weakest nodes."""
    mapped = map_cells(cells, netlists, header_path, vdd, folder, workers)
    figures, lows = {}, {}
    for cell, found in mapped.items():
        write_nodes(folder / f"nodes_{cell}.csv", cell, corner, found)
        for phase in (0, 1):
            charge, held, _, _ = weakest(found, phase)
            floats = sum(item.strike.floating for prepared, outcomes in found
                         if prepared.case.phase == phase for item in outcomes)
            lows[(cell, phase)] = charge
            figures.update({f"{short(cell)}_least_clk{phase}_fc": charge,
                            f"{short(cell)}_held_clk{phase}": held,
                            f"{short(cell)}_floating_clk{phase}": floats})
            if cell == "slice_dfrff_x1":
                clock, _, _, _ = weakest(found, phase, CLOCK_NODES)
                storage, _, _, _ = weakest(found, phase, FORWARD_NODES)
                figures[f"dfrff_clock_over_storage_clk{phase}"] = ratio(clock, storage)
    for cell, phase in CLAIMS + COMPARED:
        if cell in mapped and BASELINE in mapped:
            figures[f"{short(cell)}_over_tgff_clk{phase}"] = ratio(lows[(cell, phase)],
                                                                   lows[(BASELINE, phase)])
    if corner == "tt":
        for cell, found in mapped.items():
            lengths = pulse_lengths(found, header_path, vdd, folder / cell / "pulse")
            for (phase, tau), charge in lengths.items():
                figures[f"{short(cell)}_tf{round(tau * 1e12)}_clk{phase}_fc"] = \
                    HIGHEST if charge is None else charge
    return figures


# ---------------------------------------------------------------- bank
# slice_buf_x2 in the bank: its inner node and the clock net it drives, named
# as the extractor names them
BUFFER_NODES = ("xbuf_xn", "clkb")
BANK_CORNER = "tt"
# Q stored on every bit in each phase, D its opposite: the weaker value of
# each phase when both were struck at tt, on the bank's flattened schematic
# and on its extracted netlist
BANK_STORED = {0: 0, 1: 1}


def subcircuit_ports(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise QcritError(f"no subcircuit {cell} in the netlist")


def bank_harness(text, cell):
    """Every D[i] of the bank tied to the one data source, and every Q[i] to its
    own loaded output Qi; ngspice refuses [ ] in a vector name."""
    ports, outputs = [], []
    for net in subcircuit_ports(text, cell):
        bus = re.fullmatch(r"([DQ])\[(\d+)\]", net)
        if bus and bus[1] == "D":
            ports.append((net, "D"))
        elif bus:
            ports.append((net, f"Q{bus[2]}"))
            outputs.append(f"Q{bus[2]}")
        elif net in ("CLK", "VDD", "VSS"):
            ports.append((net, net))
        else:
            raise QcritError(f"{cell}: no deck node for its port {net}")
    harness = Harness(tuple(ports), tuple(outputs))
    if not outputs or len(harness.tied("D")) != len(outputs) or len(harness.tied("CLK")) != 1:
        raise QcritError(f"{cell}: its ports are not D[i], CLK and Q[i] of the same bits")
    return harness


def bank_cases():
    return [Case(phase, BANK_STORED[phase]) for phase in (0, 1)]


def bank_jobs(cell, netlist):
    """The buffer's cases in the bank; each must load the new D on every bit at
    the edge after its phase, so that a false clock pulse shows."""
    if not Path(netlist).is_file():
        raise QcritError(f"{netlist} is missing: run signoff extract first")
    text = Path(netlist).read_text()
    circuit_of = circuit(text, cell)
    missing = [node for node in BUFFER_NODES if node not in circuit_of.implants]
    if missing:
        raise QcritError(f"{cell} has no drain on {', '.join(missing)} in {netlist}")
    harness = bank_harness(text, cell)
    return [Job(cell, Path(netlist), case, list(BUFFER_NODES), circuit_of, harness, loads=True)
            for case in bank_cases()]


def bank_figures(bank_found, reference_found):
    """Least buffer charge, the reference's least storage charge, and their ratio,
    in each phase; a held buffer node counts at the top of the range."""
    figures = {}
    for phase in (0, 1):
        buffer, held, _, _ = weakest(bank_found, phase, BUFFER_NODES)
        storage, _, _, _ = weakest(reference_found, phase, FORWARD_NODES)
        figures.update({f"buffer_least_clk{phase}_fc": buffer,
                        f"buffer_held_clk{phase}": held,
                        f"storage_least_clk{phase}_fc": storage,
                        f"buffer_over_storage_clk{phase}": ratio(buffer, storage)})
    return figures


def bank_study(bank, reference, netlists, header_path, vdd, corner, folder, workers):
    """The buffer's strikes in the bank and, in the same run, the reference
    cell's forward storage nodes as the map strikes them."""
    if corner != BANK_CORNER:
        raise QcritError(f"the bank's buffer is struck at {BANK_CORNER} only, not at {corner}")

    # the bank's searches are the longest, so they are queued first
    jobs = bank_jobs(bank, netlists[bank]) + map_jobs([reference], netlists, nodes=FORWARD_NODES)
    found = run_jobs(jobs, header_path, vdd, folder, workers)
    for cell in (bank, reference):
        write_nodes(folder / f"nodes_{cell}.csv", cell, corner, found[cell])
    return bank_figures(found[bank], found[reference])


# ---------------------------------------------------------------- write window
# ns from the write edge to the strike on m1.  In the DFRFF that falls inside
# the write window (1.05 ns at tt, 1.62 ns at ss) once s2 has turned and qd
# not yet, which is when sf floats; its strike fails if sf does not float
# then.  The TGFF and the FRFF are struck at the same time after the same
# edge, so that the three compare like with like.
WRITE_STRIKE = {"tt": 0.8, "ss": 1.2}
WINDOW_NODE = "m1"
WINDOW_FLOATS = {"slice_dfrff_x1": "sf"}


def window_chooser(cell, levels, floats, vdd, kinds):
    """m1 struck as the map strikes it, judged at both ends; in a cell whose
    write window is set by a floating node, only once that node is seen to
    float at the strike, which puts it inside the window."""
    needed = WINDOW_FLOATS.get(cell)
    if needed is not None and needed not in floats:
        raise QcritError(f"{cell}: {needed} is driven at the strike, so the strike is not "
                         "inside the write window")
    return [replace(item, both_ends=True)
            for item in strikes([WINDOW_NODE], levels, floats, vdd, kinds)]


def window_jobs(cell, netlist, corner):
    """m1 of a cell after a write edge of each value, and as the map strikes it."""
    circuit_of = circuit(Path(netlist).read_text(), cell)
    choose = lambda levels, floats, vdd: window_chooser(cell, levels, floats, vdd,
                                                        circuit_of.implants)
    jobs = [Job(cell, Path(netlist), Case(1, stored, WRITE_STRIKE[corner]), [WINDOW_NODE],
                circuit_of, SLICE, loads=True, choose=choose) for stored in (0, 1)]
    return jobs + map_jobs([cell], {cell: netlist}, phases=(1,), nodes=[WINDOW_NODE])


def window_study(cells, netlists, header_path, vdd, corner, folder, workers):
    """The least charge on m1 after a write edge of each value, at the map's load,
    beside m1 as the map strikes it, for each cell."""
    if corner not in WRITE_STRIKE:
        raise QcritError(f"no write-window strike time for the corner {corner}")
    jobs = [job for cell in cells for job in window_jobs(cell, netlists[cell], corner)]
    found_by_cell = run_jobs(jobs, header_path, vdd, folder, workers)
    figures = {"window_strike_ns": WRITE_STRIKE[corner]}
    for cell in cells:
        found = found_by_cell[cell]
        write_nodes(folder / f"window_{cell}.csv", cell, corner, found)
        inside = [(prepared, outcomes) for prepared, outcomes in found
                  if prepared.case.write is not None]
        for prepared, outcomes in inside:
            charge, _ = least(item.charge for item in outcomes if item.strike.sign != 0)
            figures[f"{short(cell)}_m1_write{1 - prepared.case.stored}_fc"] = charge
        window, _, _, _ = weakest(inside, 1, (WINDOW_NODE,))
        mapped, _, _, _ = weakest([item for item in found if item not in inside], 1,
                                  (WINDOW_NODE,))
        figures.update({f"{short(cell)}_m1_window_least_fc": window,
                        f"{short(cell)}_m1_map_clk1_fc": mapped,
                        f"{short(cell)}_m1_window_over_map": ratio(window, mapped)})
    if BASELINE in cells:
        for cell in cells:
            if cell != BASELINE:
                figures[f"{short(cell)}_m1_window_over_tgff"] = ratio(
                    figures[f"{short(cell)}_m1_window_least_fc"],
                    figures[f"{short(BASELINE)}_m1_window_least_fc"])
    return figures


# ---------------------------------------------------------------- one node
def node_study(cell, netlist, node, phase, header_path, vdd, corner, folder, workers):
    """The least charge of one labelled node in one phase over both stored
    values, as the map strikes it."""
    jobs = map_jobs([cell], {cell: netlist}, phases=(phase,), nodes=[node])
    found = run_jobs(jobs, header_path, vdd, folder, workers)[cell]
    write_nodes(folder / f"node_{cell}.csv", cell, corner, found)
    charge, _, _, _ = weakest(found, phase, (node,))
    return {f"{short(cell)}_{node}_clk{phase}_fc": charge}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise QcritError(f"${name} is not set: run this bench under signoff")
    return value


def timed(work):
    started, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    result = work()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return result, time.time() - started, cpu


def supply():
    try:
        return float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise QcritError("$SIGNOFF_VDD is not a number") from None


def main(argv):
    if len(argv) >= 3 and argv[1] == "map":
        cells = argv[2:]
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = supply()
        netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells}
        netlists[cells[0]] = Path(environment("SIGNOFF_NETLIST")).resolve()
        for cell, path in netlists.items():
            if not Path(path).is_file():
                raise QcritError(f"{path} is missing: run make extract first")
        corner = os.environ.get("SIGNOFF_CORNER", "")
        workers = os.cpu_count() or 1
        figures, wall, cpu = timed(lambda: study(
            cells, netlists, Path(environment("SIGNOFF_HEADER")).resolve(), vdd, corner, folder,
            workers))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"map_seconds = {wall:.1f}")
        print(f"map_cpu_minutes = {cpu / 60:.2f}")
    elif len(argv) == 4 and argv[1] == "bank":
        bank, reference = argv[2], argv[3]
        corner = environment("SIGNOFF_CORNER")
        folder = Path(environment("SIGNOFF_DIR"))
        netlists = {bank: Path(environment("SIGNOFF_NETLIST")).resolve(),
                    reference: ROOT / "build" / "extracted" / f"{reference}.spice"}
        for path in netlists.values():
            if not path.is_file():
                raise QcritError(f"{path} is missing: run signoff extract first")
        header_path = Path(environment("SIGNOFF_HEADER")).resolve()
        vdd = supply()
        # the cores this process may run on, which a CI cpuset can hold under nproc
        workers = len(os.sched_getaffinity(0))
        figures, wall, cpu = timed(lambda: bank_study(bank, reference, netlists, header_path,
                                                      vdd, corner, folder, workers))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"bank_seconds = {wall:.1f}")
        print(f"bank_cpu_minutes = {cpu / 60:.2f}")
    elif (len(argv) >= 3 and argv[1] == "window") or (len(argv) == 5 and argv[1] == "node"):
        cell = argv[2]
        corner = environment("SIGNOFF_CORNER")
        folder = Path(environment("SIGNOFF_DIR"))
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        if not netlist.is_file():
            raise QcritError(f"{netlist} is missing: run signoff extract first")
        header_path = Path(environment("SIGNOFF_HEADER")).resolve()
        vdd = supply()
        workers = len(os.sched_getaffinity(0))
        if argv[1] == "window":
            cells = argv[2:]
            netlists = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in cells}
            netlists[cell] = netlist
            for path in netlists.values():
                if not Path(path).is_file():
                    raise QcritError(f"{path} is missing: run make extract first")
            work = lambda: window_study(cells, netlists, header_path, vdd, corner, folder,
                                        workers)
        else:
            if argv[4] not in ("0", "1"):
                raise QcritError(f"the phase {argv[4]} is neither 0 nor 1")
            work = lambda: node_study(cell, netlist, argv[3], int(argv[4]), header_path, vdd,
                                      corner, folder, workers)
        figures, wall, cpu = timed(work)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"{argv[1]}_seconds = {wall:.1f}")
        print(f"{argv[1]}_cpu_minutes = {cpu / 60:.2f}")
    elif len(argv) == 5 and argv[1] == "time":
        cell, node, out = argv[2], argv[3], Path(argv[4])
        corner = corners()["tt"]
        folder = ROOT / "build" / "seu" / "time" / cell
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header(corner) + "\n")
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise QcritError(f"{netlist} is missing: run make extract first")
        circuit_of = circuit(netlist.read_text(), cell)
        for start, from_state in (("history", True), ("power-up", False)):
            found, wall, cpu = timed(lambda: run_case(
                cell, folder / "header.spice", netlist, Case(0, 0), [node], circuit_of,
                corner.vdd, folder / start, from_state))
            charge = found[0].charge
            with open(out, "a") as handle:
                handle.write(f"{cell} {node} {start} {wall:.2f} {cpu:.2f}\n")
            print(f"==== one search on {cell} {node} at tt, CLK = 0, Q = 0, from {start}: "
                  f"{wall:.1f} s wall, {cpu:.1f} CPU-s, "
                  f"{'held at 1000 fC' if charge is None else f'{charge:.1f} fC'}")
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except QcritError as error:
        sys.exit(f"seu.qcrit: {error}")
