# ============================================================================
# bulk.py                   guard-gate stack and node-pair strikes
# ============================================================================
"""python3 -m seu.bulk stacks CELL [CELL ...]
python3 -m seu.bulk pairs CELL [CELL ...]

Both run under signoff as [[bench]] commands at tt, on $SIGNOFF_NETLIST for
the first cell named and build/extracted for the rest, with the drain
spacing read from build/gds.  stacks strikes each guard-gate stack that is
off while the other stack holds the output, on its output drain, its inner
node and both.  pairs strikes the nearest pairs of storage-node drains at
once.  Each leaves a table in $SIGNOFF_DIR and prints its figures.
"""

import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import qcrit, spacing
from .qcrit import HIGHEST, Case, QcritError, Strike, circuit, environment, short

# guard gates as (name, output, n inner node, p inner node)
GUARD_GATES = {
    "slice_frff_x1": (("master", "mf", "ma", "mb"),),
    "slice_dfrff_x1": (("master", "mf", "ma", "mb"), ("slave", "sf", "sa", "sb")),
    "slice_ggff_x1": (("master", "mf", "ma", "mb"), ("slave", "sf", "sa", "sb")),
}
CORNER = "tt"
SIGN = {"n": 1, "p": -1}
IMPLANT = {"n": "n+", "p": "p+"}
RAIL = {"n": "VSS", "p": "VDD"}


@dataclass(frozen=True)
class Stack:
    gate: str       # master or slave
    kind: str       # n or p
    output: str
    inner: str
    outer: tuple    # devices from the output to the inner node
    rail: tuple     # devices from the inner node to the rail

    @property
    def name(self):
        return f"{self.gate}_{self.kind}"


# ---------------------------------------------------------------- stacks
def between(devices, kind, one, other):
    return tuple(device for device in devices if device[3] == kind
                 and {device[0], device[2]} == {one, other})


def stacks(circuit_of, cell):
    """The n and p stack of each guard gate of the cell, found in its netlist."""
    if cell not in GUARD_GATES:
        raise QcritError(f"{cell} has no guard gate to strike")
    found = []
    for gate, output, n_inner, p_inner in GUARD_GATES[cell]:
        for kind, inner in (("n", n_inner), ("p", p_inner)):
            outer = between(circuit_of.devices, kind, output, inner)
            rail = between(circuit_of.devices, kind, inner, RAIL[kind])
            if not outer or not rail:
                raise QcritError(f"{cell}: no {kind} stack from {output} through {inner} "
                                 f"to {RAIL[kind]} in the netlist")
            found.append(Stack(gate, kind, output, inner, outer, rail))
    return found


def conducts(devices, levels, vdd):
    """Whether any of the parallel devices is on at the settled gate levels."""
    for _, gate, _, kind in devices:
        if gate not in levels:
            raise QcritError(f"no level for the gate net {gate}")
        if (levels[gate] > vdd / 2) == (kind == "n"):
            return True
    return False


def stack_on(stack, levels, vdd):
    return conducts(stack.outer, levels, vdd) and conducts(stack.rail, levels, vdd)


def stack_strikes(stack, floats):
    """Output drain, inner node and both at once, in the stack's own implant's
    sense.  A strike on a held node is judged at both ends, a floating inner
    node alone at the end of the following phase."""
    sign, inner_floats = SIGN[stack.kind], stack.inner in floats
    return [Strike(stack.output, sign, False, both_ends=True),
            Strike(stack.inner, sign, inner_floats, both_ends=not inner_floats),
            Strike(stack.output, sign, False, ((stack.inner, sign),), both_ends=True)]


def stack_chooser(found):
    """choose() for a case: the strikes of each stack that is off while the other
    stack of its gate holds the output."""
    def choose(levels, floats, vdd):
        chosen = []
        for stack in found:
            other = next(item for item in found
                         if item.gate == stack.gate and item.kind != stack.kind)
            if stack.output in floats or stack_on(stack, levels, vdd) \
                    or not stack_on(other, levels, vdd):
                continue
            chosen += stack_strikes(stack, floats)
        return chosen
    return choose


# ---------------------------------------------------------------- pairs
def pair_strike(pair, levels, floats, vdd):
    """Both nodes through the pair's implant, the charge split evenly; None where
    either node floats, and a strike of no sense where neither can move toward
    an upset in that sense."""
    if pair.first in floats or pair.second in floats:
        return None
    sign = SIGN[pair.implant[0]]
    movable = [node for node in (pair.first, pair.second)
               if (levels[node] > vdd / 2 if sign > 0 else levels[node] < vdd / 2)]
    return Strike(pair.first, sign if movable else 0, False, ((pair.second, sign),))


def pair_chooser(picked, kinds):
    """choose() for a case: each picked pair, and each of its nodes alone as the
    map strikes it, so that the pair is set beside its nodes in the same run."""
    def choose(levels, floats, vdd):
        chosen, nodes = [], []
        for pair in picked:
            strike = pair_strike(pair, levels, floats, vdd)
            if strike is not None:
                chosen.append(strike)
                nodes += [node for node in (pair.first, pair.second) if node not in nodes]
        return chosen + qcrit.strikes(nodes, levels, floats, vdd, kinds)
    return choose


def pair_key(pair):
    return f"{pair.first}_{pair.second}_{pair.implant[0]}"


# ---------------------------------------------------------------- ratios
def both_over_output(figures):
    """Least over a cell's struck stacks of the shared strike's charge over the
    output drain's alone; held strikes count at the top of the range."""
    ratios = [qcrit.ratio(value, figures[name.removesuffix("_both_fc") + "_output_fc"])
              for name, value in figures.items() if name.endswith("_both_fc")]
    if not ratios:
        raise QcritError("no stack was struck on both drains")
    return min(ratios)


def pair_over_single(together, singles, label):
    """A pair's least charge over the lesser of its two nodes struck alone."""
    if not singles:
        raise QcritError(f"{label} was struck, but neither node alone")
    return qcrit.ratio(together, min(singles))


# ---------------------------------------------------------------- runs
def netlists_of(cells):
    found = {cell: qcrit.ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    found[cells[0]] = Path(environment("SIGNOFF_NETLIST")).resolve()
    for path in found.values():
        if not Path(path).is_file():
            raise QcritError(f"{path} is missing: run make extract first")
    return found


def gds_of(cell):
    path = qcrit.ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        raise QcritError(f"{path} is missing: run make cells first")
    return path


def cases():
    return [Case(phase, stored) for phase in (0, 1) for stored in (0, 1)]


def jobs_for(cells, netlists, chooser_of):
    jobs = []
    for cell in cells:
        circuit_of = circuit(Path(netlists[cell]).read_text(), cell)
        choose = chooser_of(cell, circuit_of)
        jobs += [qcrit.Job(cell, Path(netlists[cell]), case, [], circuit_of, choose=choose)
                 for case in cases()]
    return jobs


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def charge_text(outcome):
    if outcome.strike.sign == 0:
        return "no strike"
    return "held" if outcome.charge is None else f"{outcome.charge:.4g}"


def stack_study(cells, netlists, header_path, vdd, folder, workers):
    """Printed figures of every struck stack, and a table of every strike."""
    found_stacks, gaps = {}, {}
    for cell in cells:
        found_stacks[cell] = stacks(circuit(Path(netlists[cell]).read_text(), cell), cell)
        gds = gds_of(cell)
        for stack in found_stacks[cell]:
            pairs = spacing.pair_table(gds, [stack.output, stack.inner], cell)
            own = [pair for pair in pairs if pair.implant == IMPLANT[stack.kind]]
            if len(own) != 1:
                raise QcritError(f"{cell}: no {IMPLANT[stack.kind]} drains of both "
                                 f"{stack.output} and {stack.inner} in {gds}")
            gaps[(cell, stack.name)] = own[0].distance
    jobs = jobs_for(cells, netlists, lambda cell, _: stack_chooser(found_stacks[cell]))
    mapped = qcrit.run_jobs(jobs, header_path, vdd, folder, workers)

    figures, rows = {}, []
    for cell, found in mapped.items():
        struck = set()
        for prepared, outcomes in found:
            for stack in found_stacks[cell]:
                parts = {stack.output: "output", stack.inner: "inner",
                         f"{stack.output}+{stack.inner}": "both"}
                own = {parts[item.strike.nodes]: item for item in outcomes
                       if item.strike.nodes in parts and item.strike.sign == SIGN[stack.kind]}
                if not own:
                    continue
                struck.add(stack.name)
                label = f"{short(cell)}_{stack.name}_{prepared.case.label}"
                if len(own) != 3:
                    raise QcritError(f"{cell}: {label} has {len(own)} strikes, not 3")
                for part in ("output", "inner", "both"):
                    item = own[part]
                    charge = HIGHEST if item.charge is None else item.charge
                    figures[f"{label}_{part}_fc"] = charge
                    rows.append([cell, stack.name, prepared.case.phase, prepared.case.stored,
                                 part, item.strike.nodes, f"{item.level:.4g}",
                                 int(item.strike.floating), charge_text(item),
                                 f"{gaps[(cell, stack.name)]:.3f}"])
        for stack in found_stacks[cell]:
            if stack.name not in struck:
                raise QcritError(f"{cell}: the {stack.name} stack is off with the other "
                                 "holding the output in no case")
            figures[f"{short(cell)}_{stack.name}_drains_um"] = gaps[(cell, stack.name)]
        figures[f"{short(cell)}_stack_both_over_output"] = both_over_output(
            {name: value for name, value in figures.items()
             if name.startswith(f"{short(cell)}_")})
    write_table(folder / "stacks.csv", ["cell", "stack", "phase", "stored", "strike", "nodes",
                                        "level", "floating", "qcrit_fc", "drains_um"], rows)
    return figures


def pair_study(cells, netlists, header_path, vdd, folder, workers):
    """Printed figures of each picked pair and of its two nodes alone, the least
    of each over the cases in which the pair is struck, and a table of every
    strike."""
    picked = {}
    for cell in cells:
        pairs = spacing.pair_table(gds_of(cell), qcrit.STORAGE_NODES[cell], cell)
        picked[cell] = spacing.nearest(pairs)
    jobs = jobs_for(cells, netlists,
                    lambda cell, circuit_of: pair_chooser(picked[cell], circuit_of.implants))
    mapped = qcrit.run_jobs(jobs, header_path, vdd, folder, workers)

    figures, rows = {}, []
    for cell, found in mapped.items():
        ratios = []
        for pair in picked[cell]:
            label = f"{short(cell)}_pair_{pair_key(pair)}"
            together, alone = [], {pair.first: [], pair.second: []}
            for prepared, outcomes in found:
                struck = [item for item in outcomes
                          if item.strike.nodes == f"{pair.first}+{pair.second}"
                          and item.strike.also[0][1] == SIGN[pair.implant[0]]]
                if not struck:
                    continue
                singles = {item.strike.nodes: item for item in outcomes
                           if item.strike.nodes in alone and item.strike.sign != 0}
                rows.append([cell, pair.implant, pair.first, pair.second,
                             f"{pair.distance:.3f}", prepared.case.phase, prepared.case.stored,
                             charge_text(struck[0]),
                             *(charge_text(singles[node]) if node in singles else "no strike"
                               for node in (pair.first, pair.second))])
                if struck[0].strike.sign == 0:
                    continue
                together.append(struck[0].charge)
                for node, item in singles.items():
                    alone[node].append(item.charge)
            figures[f"{label}_um"] = pair.distance
            if not together:
                figures[f"{label}_struck"] = 0
                continue
            figures[f"{label}_least_fc"], _ = qcrit.least(together)
            singles = []
            for order, node in (("first", pair.first), ("second", pair.second)):
                if alone[node]:
                    figures[f"{label}_{order}_fc"], _ = qcrit.least(alone[node])
                    singles.append(figures[f"{label}_{order}_fc"])
            ratios.append(pair_over_single(figures[f"{label}_least_fc"], singles, label))
        if not ratios:
            raise QcritError(f"{cell}: no picked pair could be struck")
        figures[f"{short(cell)}_pair_over_single"] = min(ratios)
    write_table(folder / "pairs.csv", ["cell", "implant", "first", "second", "spacing_um",
                                       "phase", "stored", "pair_fc", "first_fc", "second_fc"],
                rows)
    return figures


def main(argv):
    if len(argv) < 3 or argv[1] not in ("stacks", "pairs"):
        raise SystemExit(__doc__)
    cells = argv[2:]
    corner = environment("SIGNOFF_CORNER")
    if corner != CORNER:
        raise QcritError(f"the {argv[1]} strikes run at {CORNER} only, not at {corner}")
    folder = Path(environment("SIGNOFF_DIR"))
    header_path = Path(environment("SIGNOFF_HEADER")).resolve()
    vdd = qcrit.supply()
    workers = len(os.sched_getaffinity(0))
    study = stack_study if argv[1] == "stacks" else pair_study
    figures, wall, cpu = qcrit.timed(lambda: study(cells, netlists_of(cells), header_path, vdd,
                                                   folder, workers))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"{argv[1]}_seconds = {wall:.1f}")
    print(f"{argv[1]}_cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (QcritError, spacing.SpacingError) as error:
        sys.exit(f"seu.bulk: {error}")
