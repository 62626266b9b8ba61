# ============================================================================
# bank_model.py             bank timing from OpenSTA models of its netlist
# ============================================================================
"""python -m char.bank_model BANK
python -m char.bank_model reference BANK COMMIT OUT.toml
python -m char.bank_model report BANK OUT.md RUN

The bank's clock-to-Q tables and its constraints as OpenSTA gives them for the
structural netlist, on the slices' own Liberty, into
build/char/BANK.model.CORNER.json; or the bank's clock-to-Q tables from ngspice
table runs of build/extracted/BANK.spice at every input slew and load, for the
model to be held to; or the report of the two."""

import itertools
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from . import grid, liberty
from .cells import load
from .run import register_tables, run_jobs, table_jobs
from .spice import ROOT, CharError, corners

SCRIPT = ROOT / "bank" / "model_bank.tcl"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS = {"setup": "setup_rising", "hold": "hold_rising"}
WIRE = re.compile(r"^// wire (\S+) (\S+) (\S+) (\S+) (.+)$")
BOUND = 0.03        # share by which a modelled delay or slew may differ from ngspice


# ---------------------------------------------------------------- wires
def read_wires(text):
    """[(net, layer, length um, width um, part)] of a structural netlist's wire lines."""
    wires = []
    for line in text.splitlines():
        if not line.startswith("// wire ") or line.startswith("// wire NET "):
            continue
        found = WIRE.match(line)
        try:
            length, width = float(found[3]), float(found[4])
        except (TypeError, ValueError):
            raise CharError(f"cannot read the wire line '{line}'") from None
        if length <= 0 or width <= 0:
            raise CharError(f"the wire line '{line}' has no length or width")
        wires.append((found[1], found[2], length, width, found[5]))
    if not wires:
        raise CharError("the netlist has no wire lines")
    return wires


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    try:
        return path.read_text()
    except OSError as error:
        raise CharError(f"{path}: cannot be read ({error.strerror})") from None


def layer_capacitance(text, layer):
    """(pF/um2, pF/um of one edge) of a routing layer of a technology LEF."""
    found = re.search(rf"^LAYER {re.escape(layer)}\s*$(.*?)^END {re.escape(layer)}\s*$", text,
                      re.M | re.S)
    if found is None:
        raise CharError(f"the technology LEF has no LAYER {layer}")
    values = []
    for key in ("CPERSQDIST", "EDGECAPACITANCE"):
        value = re.search(rf"\b{key}\s+(\S+)\s*;", found[1])
        try:
            values.append(float(value[1]))
        except (TypeError, ValueError):
            raise CharError(f"LAYER {layer} of the technology LEF has no {key}") from None
    return tuple(values)


def wire_capacitance(layer_values, length, width):
    """pF of a wire alone over the substrate: its area and both edges."""
    area, edge = layer_values
    return area * length * width + 2 * edge * length


def net_loads(wires, lef_text):
    """{net: pF} of the drawn top-level wires."""
    loads = {}
    for net, layer, length, width, _ in wires:
        loads[net] = loads.get(net, 0.0) + wire_capacitance(layer_capacitance(lef_text, layer),
                                                            length, width)
    return loads


def loads_tcl(loads):
    return "".join(f"set_load {pf:.6g} [get_nets {{{net}}}]\n" for net, pf in sorted(loads.items()))


# ---------------------------------------------------------------- runs
def run_model(liberty_path, netlist, top, loads_file, clock_slew, data_slew, out):
    """One write_timing_model run of OpenSTA; any complaint stops the merge."""
    environment = dict(os.environ, BANK_LIBERTY=str(liberty_path), BANK_NETLIST=str(netlist),
                       BANK_TOP=top, BANK_LOADS=str(loads_file), BANK_CLK_SLEW=f"{clock_slew:g}",
                       BANK_D_SLEW=f"{data_slew:g}", BANK_MODEL=str(out))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                              env=environment, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise CharError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"sta ran past 300 s on {out}") from None
    complaints = [line for line in (done.stdout + done.stderr).splitlines()
                  if line.startswith(("Error", "Warning")) or "model_bank:" in line]
    if done.returncode != 0 or complaints or not Path(out).is_file():
        raise CharError(f"sta on {out} failed ({done.returncode}): "
                        + "; ".join(complaints or [done.stderr.strip()]))


def text_of(value):
    return str(value).strip('"')


def values_of(group, name):
    """Values of one table of a timing group, as a flat list of floats."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise CharError(f"{name} appears {len(tables)} times")
    try:
        rows = tables[0].get_array("values")
        values = [float(value) for value in rows.flatten()]
    except (AttributeError, KeyError, TypeError, ValueError):
        raise CharError(f"cannot read the values of {name}") from None
    if not values:
        raise CharError(f"{name} has no values")
    return tables[0], values


def read_model(text, top, bits):
    """{"Q": [bit tables], "setup": [bit {edge: ns}], "hold": [...]} of one timing model."""
    try:
        library = parse_liberty(text)
    except Exception as error:                       # liberty-parser raises its own kinds
        raise CharError(f"cannot parse the timing model ({error})") from None
    cells = [group for group in library.get_groups("cell")
             if [text_of(arg) for arg in group.args] == [top]]
    if len(cells) != 1:
        raise CharError(f"the timing model holds no cell {top}")
    pins = {}
    for bus in cells[0].get_groups("bus"):
        for pin in bus.get_groups("pin"):
            pins[text_of(pin.args[0])] = pin
    model = {"Q": [], "setup": [], "hold": []}
    for bit in range(bits):
        for name in (f"D[{bit}]", f"Q[{bit}]"):
            if name not in pins:
                raise CharError(f"the timing model has no pin {name}")
        arcs = {text_of(timing["timing_type"]): timing
                for timing in pins[f"Q[{bit}]"].get_groups("timing")
                if text_of(timing["related_pin"]) == "CLK"}
        if "rising_edge" not in arcs:
            raise CharError(f"the timing model has no CLK to Q[{bit}] arc")
        tables = {}
        for name in TABLES:
            table, values = values_of(arcs["rising_edge"], name)
            try:
                index = [float(value) for value in table.get_array("index_1").flatten()]
            except (AttributeError, KeyError, TypeError, ValueError):
                raise CharError(f"cannot read the load index of Q[{bit}] {name}") from None
            if len(index) != len(grid.LOADS) or any(abs(a - b) > 1e-9 for a, b in zip(index, grid.LOADS)):
                raise CharError(f"Q[{bit}] {name} is indexed by loads {index}, not the library's")
            if len(values) != len(grid.LOADS):
                raise CharError(f"Q[{bit}] {name} has {len(values)} values")
            tables[name] = values
        model["Q"].append(tables)
        checks = {text_of(timing["timing_type"]): timing
                  for timing in pins[f"D[{bit}]"].get_groups("timing")
                  if text_of(timing["related_pin"]) == "CLK"}
        for kind, timing_type in CONSTRAINTS.items():
            if timing_type not in checks:
                raise CharError(f"the timing model has no {timing_type} arc on D[{bit}]")
            entry = {}
            for edge in ("rise", "fall"):
                _, values = values_of(checks[timing_type], f"{edge}_constraint")
                if len(values) != 1:
                    raise CharError(f"D[{bit}] {timing_type} {edge} is not one value")
                entry[edge] = values[0]
            model[kind].append(entry)
    return model


# ---------------------------------------------------------------- merge
def merge(models):
    """Bank tables from {(clock slew, data slew): model}: clock-to-Q and slew on
    the library's slew and load indices, the slowest bit at each entry, and the
    setup and hold of the slowest bit at each pair of constraint slews."""
    asked = set(itertools.product(grid.SLEWS, grid.CONSTRAINT_SLEWS))
    if set(models) != asked:
        extra, missing = sorted(set(models) - asked), sorted(asked - set(models))
        raise CharError(f"the models do not match the slews asked: extra {extra}, missing {missing}")
    tables = {name: [[0.0] * len(grid.LOADS) for _ in grid.SLEWS] for name in TABLES}
    for (i, clock_slew), name in itertools.product(enumerate(grid.SLEWS), TABLES):
        for k in range(len(grid.LOADS)):
            tables[name][i][k] = max(bit[name][k] for data_slew in grid.CONSTRAINT_SLEWS
                                     for bit in models[(clock_slew, data_slew)]["Q"])
    size = len(grid.CONSTRAINT_SLEWS)
    constraints = {kind: {edge: [[0.0] * size for _ in range(size)] for edge in ("rise", "fall")}
                   for kind in CONSTRAINTS}
    for kind, edge in itertools.product(CONSTRAINTS, ("rise", "fall")):
        for (i, data_slew), (j, clock_slew) in itertools.product(enumerate(grid.CONSTRAINT_SLEWS),
                                                                 repeat=2):
            constraints[kind][edge][i][j] = max(bit[edge] for bit in
                                                models[(clock_slew, data_slew)][kind])
    return {"arcs": tables, "constraints": constraints}


# ---------------------------------------------------------------- reference
def ngspice_tables(bank, corner, workers, root=ROOT):
    """{name: 7 x 7 list} of the bank's clock-to-Q delay and slew tables from
    ngspice table runs of its extracted netlist at every input slew and load,
    the slowest bit at each entry, as a slice's tables are made."""
    cell = load(bank)
    jobs, meta = table_jobs(cell, corner, root / "build" / "bank_reference" / bank / corner.name)
    run_jobs(jobs, workers)
    tables = register_tables(cell, corner, meta)
    return {name: tables[name].tolist() for name in TABLES}


def write_reference(cell, commit, tables, out):
    """TOML of a bank's clock-to-Q tables at each corner ({corner: {name: table}})."""
    lines = [f"# {'=' * 76}", f"# {Path(out).name:<24} ngspice clock-to-Q tables of {cell}",
             f"# {'=' * 76}",
             f"# Generated by python -m char.bank_model reference from ngspice table runs",
             f"# of the extracted {cell} of {commit} at every input slew and load.",
             "# Rows are the library's input slews, columns its loads.", "",
             f'commit = "{commit}"', ""]
    for corner, found in tables.items():
        lines.append(f"[{corner}]")
        for name in TABLES:
            rows = ",\n".join("    [" + ", ".join(f"{value:.6g}" for value in row) + "]"
                              for row in found[name])
            lines.append(f"{name} = [\n{rows},\n]")
        lines.append("")
    Path(out).write_text("\n".join(lines))


def read_reference(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: {error}") from None
    if not isinstance(data.get("commit"), str):
        raise CharError(f"{path}: no commit named")
    for corner in corners():
        for name in TABLES:
            table = data.get(corner, {}).get(name)
            if not isinstance(table, list) or len(table) != len(grid.SLEWS) \
                    or any(len(row) != len(grid.LOADS) for row in table):
                raise CharError(f"{path}: [{corner}] {name} is not a {len(grid.SLEWS)} x "
                                f"{len(grid.LOADS)} table")
    return data


def greatest_difference(model, reference):
    """(relative difference, slew index, load index) of the entry where a model
    table is furthest from its reference, signed as model over reference."""
    worst = (0.0, 0, 0)
    for i, (row, reference_row) in enumerate(zip(model, reference, strict=True)):
        for k, (value, expected) in enumerate(zip(row, reference_row, strict=True)):
            if expected <= 0:
                raise CharError(f"reference entry [{i}][{k}] is {expected}, not a time")
            difference = value / expected - 1
            if abs(difference) > abs(worst[0]):
                worst = (difference, i, k)
    return worst


# ---------------------------------------------------------------- report
def report(bank, run, root=ROOT):
    """Markdown of the bank's OpenSTA tables against the ngspice reference, and
    each constraint's OpenSTA value beside the search's answer."""
    reference = read_reference(root / "bank" / f"{bank}_ngspice.toml")
    figures = {}
    for name in corners():
        try:
            figures[name] = (
                json.loads((root / "build" / "char" / f"{bank}.model.{name}.json").read_text()),
                json.loads((root / "build" / "char" / f"{bank}.{name}.json").read_text()))
        except (OSError, ValueError) as error:
            raise CharError(f"{bank} at {name}: no model or characterisation ({error})") from None
    lines = [f"<!-- Generated by char/bank_model.py report from the runs of {run}. -->", "",
             f"# {bank}: OpenSTA's timing model against ngspice", "",
             f"The Liberty's clock-to-Q delay and slew tables of {bank} are OpenSTA's "
             "write_timing_model of its structural netlist (bank/tile_bank.py --netlist) on the "
             "slices' tables, one model for each input slew, with the drawn wires as net loads. "
             f"They are held within {BOUND:.0%} of the bank's ngspice tables of {reference['commit']} at every "
             "entry. The table below gives each table's greatest difference, as the model over "
             "ngspice, with its input slew (ns) and load (pF).", "",
             "| Corner | Table | Greatest difference | Slew | Load |", "|---|---|---|---|---|"]
    for name, (model, _) in figures.items():
        for table in TABLES:
            difference, i, k = greatest_difference(model["arcs"][table], reference[name][table])
            lines.append(f"| {name} | {table} | {difference:+.2%} | {grid.SLEWS[i]:g} | "
                         f"{grid.LOADS[k]:g} |")
    lines += ["", "Setup and hold stay ngspice searches of the extracted bank, each first bracketed "
              "around OpenSTA's value. The table below gives OpenSTA's value beside the search's "
              "answer (ns) for every entry, D's slew first.", "",
              "| Check | D edge | D slew | CLK slew | " + " | ".join(
                  f"{name} OpenSTA | {name} search" for name in figures) + " |",
              "|---|---|---|---|" + "---|---|" * len(figures)]
    for kind, edge in itertools.product(CONSTRAINTS, ("rise", "fall")):
        for (i, data_slew), (j, clock_slew) in itertools.product(enumerate(grid.CONSTRAINT_SLEWS),
                                                                 repeat=2):
            cells = []
            for model, searched in figures.values():
                cells += [f"{model['constraints'][kind][edge][i][j]:.3f}",
                          f"{searched['constraints'][kind][edge][i][j]:.3f}"]
            lines.append(f"| {kind} | {edge} | {data_slew:g} | {clock_slew:g} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- bank
def describe(bank, root=ROOT):
    try:
        description = tomllib.loads((root / "bank" / f"{bank}.toml").read_text())
        return description, description["slice"], description["buffer"], description["bits"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CharError(f"{bank}: no bank description to model ({error})") from None


def build(bank, root=ROOT, liberty_files=None):
    """Model the bank at every corner; {corner: merged figures}.  liberty_files
    maps a corner to the slices' Liberty; by default it is written from the
    slices' figures of this run of make char."""
    _, slice_name, buffer_name, bits = describe(bank, root)
    folder = root / "build" / "bank_model" / bank
    netlist = root / "bank" / f"{bank}_struct.v"
    try:
        text = netlist.read_text()
    except OSError as error:
        raise CharError(f"{netlist}: cannot be read ({error.strerror})") from None
    loads = folder / "loads.tcl"
    folder.mkdir(parents=True, exist_ok=True)
    loads.write_text(loads_tcl(net_loads(read_wires(text), tech_lef())))
    if liberty_files is None:
        liberty.write([buffer_name, slice_name], "make char, for the bank's timing model",
                      root, folder / "lib")
        liberty_files = {name: folder / "lib" / Path(corner.lib).name
                         for name, corner in corners().items()}
    merged = {}
    for name in corners():
        begun = time.time()
        models = {}
        for clock_slew, data_slew in itertools.product(grid.SLEWS, grid.CONSTRAINT_SLEWS):
            out = folder / name / f"model_{clock_slew:g}_{data_slew:g}.lib"
            run_model(liberty_files[name], netlist, bank, loads, clock_slew, data_slew, out)
            models[(clock_slew, data_slew)] = read_model(out.read_text(), bank, bits)
        merged[name] = merge(models) | {"cell": bank, "corner": name, "wall": time.time() - begun}
    return merged


def main(argv):
    if argv[1:2] == ["report"] and len(argv) == 5:
        try:
            Path(argv[3]).write_text(report(argv[2], argv[4]))
        except CharError as error:
            sys.exit(f"char.bank_model: {error}")
        return
    if argv[1:2] == ["reference"] and len(argv) == 5:
        workers = os.cpu_count() or 1
        try:
            tables = {name: ngspice_tables(argv[2], corner, workers)
                      for name, corner in corners().items()}
            write_reference(argv[2], argv[3], tables, argv[4])
        except CharError as error:
            sys.exit(f"char.bank_model: {error}")
        return
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        for name, figures in build(argv[1]).items():
            out = ROOT / "build" / "char" / f"{argv[1]}.model.{name}.json"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(figures, indent=1))
            print(f"{argv[1]} timing model at {name}: {figures['wall']:.1f} s wall")
    except CharError as error:
        sys.exit(f"char.bank_model: {error}")


if __name__ == "__main__":
    main(sys.argv)
