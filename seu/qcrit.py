# ============================================================================
# qcrit.py                  critical-charge searches on extracted slices
# ============================================================================
"""python3 -m seu.qcrit bench CELL CLOCK_NODES STORAGE_NODES
python3 -m seu.qcrit time CELL NODE TIMES.txt

bench runs under signoff as a [[bench]] command: it reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_VDD, works in $SIGNOFF_DIR and prints, for
each clock phase, the least critical charge of the clock nodes and of the
storage nodes (comma-separated lists), the count of searches that held and
the ratio of the two.  time runs one search on build/extracted/CELL.spice
at tt, prints its wall and CPU time and adds them to TIMES.txt.
"""

import csv
import itertools
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char.benches import pwl, ramp
from char.spice import ROOT, CharError, corners, header, results, run

# double-exponential strike (s), and the search on a log scale (fC)
RISE_TAU, FALL_TAU = 5e-12, 50e-12
LOWEST, HIGHEST, STEPS = 1.0, 1000.0, 10

# stimulus (ns): clock and data edges of 0.463 ns (20 to 80 %), 6 ns phases;
# D moves away from the stored Q 0.5 ns into the phase, the strike comes 2 ns
# into it, after the DFRFF's write window, and Q is judged at its end
FULL = ramp(0.463)
PHASE = 6.0
MOVE = 0.5
INTO = 2.0
LOAD = 2.2e-15
MAX_STEP = 0.01


class QcritError(RuntimeError):
    """A search that gave no trustworthy critical charge."""


@dataclass(frozen=True)
class Case:
    phase: int   # the clock level during the strike
    stored: int  # Q before the strike; D is its opposite

    @property
    def label(self):
        return f"clk{self.phase}_q{self.stored}"


# ---------------------------------------------------------------- netlist
def implants(text, cell):
    """{node: {'n', 'p'}}: the drain and source implants that touch each net of
    the cell's subcircuit."""
    lines, inside, found = [], False, {}
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            if len(words) < 6:
                raise QcritError(f"{cell}: device {words[0]} has too few fields")
            model = words[5].lower()
            kind = "n" if "nmos" in model else "p" if "pmos" in model else None
            if kind is None:
                continue
            for node in (words[1], words[3]):
                found.setdefault(node, set()).add(kind)
    if not found:
        raise QcritError(f"no devices of {cell} in the netlist")
    return found


def sense(node, level, vdd, kinds):
    """+1 to discharge a high node through its n+ drain, -1 to charge a low one
    through its p+ drain; a node with no drain of the needed implant is refused."""
    if level > 0.9 * vdd:
        needed, sign = "n", 1
    elif level < 0.1 * vdd:
        needed, sign = "p", -1
    else:
        raise QcritError(f"{node} sits at {level:.3f} V, off both rails, so no strike sense")
    if needed not in kinds:
        raise QcritError(f"refused: {node} at {level:.3f} V can only be struck through an "
                         f"{needed}+ drain, and it has none")
    return sign


# ---------------------------------------------------------------- decks
def times(case):
    """Strike, judge and stop times (ns) of a case, and its D and CLK edges as the
    characteriser's PWL events."""
    first_mid = 1.0 + FULL / 2
    start = first_mid if case.phase else first_mid + PHASE
    end = 1.0 + PHASE if case.phase else 1.0 + 2 * PHASE
    clock = [(1.0, 1, FULL), (1.0 + PHASE, 0, FULL), (1.0 + 2 * PHASE, 1, FULL)]
    data = [(start + MOVE, 1 - case.stored, FULL)]
    return {"strike": start + INTO, "judge": end - 0.05, "stop": end, "clock": clock,
            "data": data}


def deck(cell, header_path, netlist_path, case, senses, vdd, control):
    """A deck with a strike source on each node of senses; control holds the runs."""
    at = times(case)
    strike = at["strike"] * 1e-9
    lines = [f"* {cell} strikes at {case.label}", f".include {header_path}",
             f".include {netlist_path}",
             ".param " + " ".join(f"q_{node}=0" for node in senses),
             "vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vclk CLK 0 {pwl(at['clock'], vdd)}",
             f"vd D 0 {pwl(at['data'], vdd, start=case.stored)}",
             f"xdut D CLK Q VDD VSS {cell}", f"cq Q 0 {LOAD:.6g}"]
    for node, sign in senses.items():
        # EXP rising with the short and falling with the long time constant from
        # the same instant is the double exponential; positive current leaves
        # the struck node
        peak = f"{{{sign} * q_{node} * 1e-15 / {FALL_TAU - RISE_TAU:g}}}"
        lines.append(f"i_{node} xdut.{node} 0 exp(0 {peak} {strike:.9g} {RISE_TAU:g} "
                     f"{strike:.9g} {FALL_TAU:g})")
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def tran(case):
    at = times(case)
    return [f"tran 1p {at['stop']:.6g}n 0 {MAX_STEP:g}n",
            f"meas tran qend find v(q) at={at['judge']:.6g}n"]


def settle_control(case, nodes):
    """The 0 fC run: each node's level at the strike time, and Q at the end."""
    at = times(case)
    lines = tran(case)
    for node in nodes:
        lines += [f"meas tran level_{node} find v(xdut.{node}) at={at['strike']:.6g}n",
                  f'echo "level {node} $&level_{node}"']
    return lines + ['echo "settled_q $&qend"']


def search_control(case, nodes, vdd):
    """For each node, 1000 fC and, if that upsets, a bisection on a log scale;
    each run prints 'strike node charge upset'.

    The bracket lives in control variables, because each tran makes a new
    current plot in which vectors of the last one are no longer seen.
    """
    expected = case.stored * vdd
    lines = []
    for node in nodes:
        trial = [f"alterparam q_{node} = $charge", "reset", *tran(case),
                 f"let upset = abs(qend - {expected:g}) gt {vdd / 2:g}",
                 'set upset = "$&upset"', f'echo "strike {node} $charge $upset"']
        lines += [f"set charge = {HIGHEST:g}", *trial,
                  "if $upset = 1",
                  f"set low = {LOWEST:g}", f"set high = {HIGHEST:g}", "set done = 0",
                  f"while $done < {STEPS}",
                  "let middle = sqrt($low * $high)", 'set charge = "$&middle"', *trial,
                  "if $upset = 1", "set high = $charge", "else", "set low = $charge", "end",
                  "let next = $done + 1", 'set done = "$&next"', "end", "end",
                  f"alterparam q_{node} = 0"]
    return lines


# ---------------------------------------------------------------- output
def levels(text, nodes, case, vdd):
    """{node: volts} of the 0 fC run, which must keep Q."""
    found = {}
    for words in results(text, "level"):
        try:
            found[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise QcritError(f"cannot read level row {words}") from None
    missing = [node for node in nodes if node not in found]
    if missing:
        raise QcritError(f"no level printed for {', '.join(missing)}")
    ends = results(text, "settled_q")
    try:
        (value,), = ends
        qend = float(value)
    except ValueError:
        raise QcritError(f"cannot read the end of Q from {ends}") from None
    if abs(qend - case.stored * vdd) > 0.1 * vdd:
        raise QcritError(f"{case.label}: Q is {qend:.3f} V at the end with no strike, so "
                         "the cell is upset at 0 fC")
    return found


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


def searches(text, nodes):
    """{node: critical charge or None} from the output of a search run."""
    rows = {node: [] for node in nodes}
    for words in results(text, "strike"):
        try:
            node, charge, upset = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise QcritError(f"cannot read strike row {words}") from None
        if node not in rows or upset not in (0.0, 1.0):
            raise QcritError(f"strike row {words} names no searched node or no 0 or 1")
        rows[node].append((charge, upset == 1.0))
    return {node: replay(found) for node, found in rows.items()}


def least(values):
    """Least critical charge over searches, held ones counted at the top of the
    range, and the count that held; no search at all is an error."""
    values = list(values)
    if not values:
        raise QcritError("no search to take the least of")
    charges = [HIGHEST if value is None else value for value in values]
    return min(charges), sum(value is None for value in values)


# ---------------------------------------------------------------- runs
def run_case(cell, header_path, netlist_path, case, nodes, kinds, vdd, folder):
    """Settle run and search run of one case: {node: (level, sense, qcrit)}."""
    for node in nodes:
        if node not in kinds:
            raise QcritError(f"{cell} has no net {node} in its netlist")
    try:
        settled = run(deck(cell, header_path, netlist_path, case, dict.fromkeys(nodes, 1), vdd,
                           settle_control(case, nodes)), folder / "settle", "deck")
        found = levels(settled, nodes, case, vdd)
        senses = {node: sense(node, found[node], vdd, kinds[node]) for node in nodes}
        text = run(deck(cell, header_path, netlist_path, case, senses, vdd,
                        search_control(case, nodes, vdd)), folder / "search", "deck")
    except CharError as error:
        raise QcritError(str(error)) from None
    charges = searches(text, nodes)
    return {node: (found[node], senses[node], charges[node]) for node in nodes}


def bench(cell, clock_nodes, storage_nodes, header_path, netlist_path, vdd, folder):
    """Every case of both phases and stored values; returns the printed figures."""
    kinds = implants(Path(netlist_path).read_text(), cell)
    nodes = clock_nodes + storage_nodes
    cases = [Case(phase, stored) for phase, stored in itertools.product((0, 1), (0, 1))]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        outcomes = list(pool.map(lambda case: run_case(
            cell, header_path, netlist_path, case, nodes, kinds, vdd, folder / case.label),
            cases))
    with open(folder / "nodes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "phase", "stored", "node", "level", "sense", "qcrit_fc"])
        for case, outcome in zip(cases, outcomes):
            for node, (level, sign, charge) in outcome.items():
                writer.writerow([cell, case.phase, case.stored, node, f"{level:.4g}",
                                 "discharge" if sign > 0 else "charge",
                                 "held" if charge is None else f"{charge:.4g}"])
    figures = {}
    for phase in (0, 1):
        picked = [outcome for case, outcome in zip(cases, outcomes) if case.phase == phase]
        clock, clock_held = least(o[n][2] for o in picked for n in clock_nodes)
        storage, storage_held = least(o[n][2] for o in picked for n in storage_nodes)
        figures.update({f"clock_clk{phase}_fc": clock, f"clock_held_clk{phase}": clock_held,
                        f"storage_clk{phase}_fc": storage,
                        f"storage_held_clk{phase}": storage_held,
                        f"clock_over_storage_clk{phase}": clock / storage})
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise QcritError(f"${name} is not set: run this bench under signoff")
    return value


def main(argv):
    if len(argv) == 5 and argv[1] == "bench":
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise QcritError("$SIGNOFF_VDD is not a number") from None
        started = time.time()
        figures = bench(argv[2], argv[3].split(","), argv[4].split(","),
                        environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd, folder)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"bench_seconds = {time.time() - started:.1f}")
    elif len(argv) == 5 and argv[1] == "time":
        cell, node, out = argv[2], argv[3], Path(argv[4])
        corner = corners()["tt"]
        folder = ROOT / "build" / "seu" / "time" / cell
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header(corner) + "\n")
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise QcritError(f"{netlist} is missing: run make extract first")
        kinds = implants(netlist.read_text(), cell)
        started, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
        result = run_case(cell, folder / "header.spice", netlist, Case(0, 0), [node], kinds,
                          corner.vdd, folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.time() - started
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        charge = result[node][2]
        with open(out, "a") as handle:
            handle.write(f"{cell} {node} {wall:.2f} {cpu:.2f}\n")
        print(f"==== one search on {cell} {node} at tt, CLK = 0, Q = 0: {wall:.1f} s wall, "
              f"{cpu:.1f} CPU-s, {'held at 1000 fC' if charge is None else f'{charge:.1f} fC'}")
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except QcritError as error:
        sys.exit(f"seu.qcrit: {error}")
