# ============================================================================
# cells.py                  cell descriptions and extracted netlists
# ============================================================================

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import grid
from .spice import ROOT, CharError

SUPPLIES = ("VDD", "VSS")


@dataclass
class Cell:
    name: str
    description: dict
    netlist: Path
    ports: list

    @property
    def bits(self):
        """Bits of each bus pin, {name: width}; a plain pin has none."""
        widths = {}
        for pin in self.description["pin"]:
            width = pin.get("bus")
            if width is None:
                continue
            if isinstance(width, bool) or not isinstance(width, int) or width < 2:
                raise CharError(f"{self.name}: pin {pin['name']} has bus {width!r}, not a width of 2 or more")
            widths[pin["name"]] = width
        return widths

    def node(self, pin, bit=None):
        """Deck node of a pin or of one bit of a bus.  Every bit of a bus input
        is tied to the one node of its pin, so all bits move in the same runs;
        a bus output gets a node a bit, because ngspice's control language
        cannot name a node that holds brackets."""
        if bit is None:
            return pin.lower()
        return pin.lower() if pin in self.inputs else f"{pin.lower()}_{bit}"

    @property
    def output_nodes(self):
        """Deck nodes of every output bit, in bit order."""
        nodes = []
        for pin in self.outputs:
            width = self.bits.get(pin)
            nodes += [self.node(pin)] if width is None else [self.node(pin, bit) for bit in range(width)]
        return nodes

    def port_node(self, port):
        """Deck node of one port of the netlist (D[3] of a bus, or a plain pin)."""
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        if match and match.group(1) in self.bits:
            return self.node(match.group(1), int(match.group(2)))
        return port

    @property
    def pins(self):
        return {pin["name"]: pin for pin in self.description["pin"]}

    @property
    def inputs(self):
        return [pin["name"] for pin in self.description["pin"] if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [pin["name"] for pin in self.description["pin"] if pin["direction"] == "output"]

    @property
    def clock(self):
        clocks = [name for name, pin in self.pins.items() if pin.get("clock")]
        return clocks[0] if clocks else None

    @property
    def data(self):
        """The input of a flip-flop that is not its clock."""
        others = [name for name in self.inputs if name != self.clock]
        if len(others) != 1:
            raise CharError(f"{self.name}: a flip-flop needs one data input, not {others}")
        return others[0]

    @property
    def kind(self):
        if not self.outputs:
            return "passive"
        if self.clock:
            return "flipflop"
        return "combinational" if self.inputs else "tie"

    @property
    def capped_load(self):
        """The output max_capacitance (pF) that the description caps, or None.

        A cell whose internal path runs through its output states the cap,
        and its constraints are searched at it.
        """
        caps = [self.pins[name]["max_capacitance"] for name in self.outputs
                if "max_capacitance" in self.pins[name]]
        if not caps:
            return None
        if len(caps) != len(self.outputs):
            raise CharError(f"{self.name}: every output or none states max_capacitance")
        for cap in caps:
            if isinstance(cap, bool) or not isinstance(cap, (int, float)) \
                    or not grid.CONSTRAINT_LOAD < cap <= grid.LOADS[-1]:
                raise CharError(f"{self.name}: max_capacitance {cap!r} is not a load in pF "
                                f"over {grid.CONSTRAINT_LOAD} and at most {grid.LOADS[-1]}")
        if len(set(caps)) != 1:
            raise CharError(f"{self.name}: outputs state different max_capacitance {caps}")
        return float(caps[0])

    @property
    def constraint_loads(self):
        """Loads (pF) on the output at which setup, hold and pulse width are searched:
        the light load, and the cap where the description states one, so that the
        Liberty takes the greater of the two (design review DR-16)."""
        capped = self.capped_load
        return (grid.CONSTRAINT_LOAD,) if capped is None else (grid.CONSTRAINT_LOAD, capped)

    def function(self, output):
        """A Python callable of the output's Liberty-style function over the inputs."""
        text = self.pins[output].get("function")
        if not text:
            raise CharError(f"{self.name}: output {output} has no function")
        expression = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
        names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"not", "and", "or"}
        if not names <= set(self.inputs):
            raise CharError(f"{self.name}: function {text} names a pin that is no input")
        code = compile(expression.strip(), f"{self.name}.{output}", "eval")
        return lambda levels: int(bool(eval(code, {}, dict(levels))))

    def sensitising(self, pin, output):
        """Side-input levels under which the pin toggles the output, with the output's sense."""
        function = self.function(output)
        others = [name for name in self.inputs if name != pin]
        found = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = function({**side, pin: 0}), function({**side, pin: 1})
            if low != high:
                found.append((side, "positive" if high else "negative"))
        if not found:
            raise CharError(f"{self.name}: {pin} never moves {output}")
        return found


def folder_of(name, root=ROOT):
    """Folder of a cell's description and views: cells/NAME for a slice, bank/ for
    a tiled block."""
    folder = root / "cells" / name
    if (folder / f"{name}.toml").is_file() or not (root / "bank" / f"{name}.toml").is_file():
        return folder
    return root / "bank"


def port_names(description):
    """Ports of a description, a bus expanded to its bits as the netlist names them."""
    names = []
    for pin in description.get("pin", []):
        width = pin.get("bus")
        names += [pin["name"]] if width is None else [f"{pin['name']}[{bit}]" for bit in range(width)]
    return names


def load(name, root=ROOT):
    """The description and the extracted netlist of one cell."""
    folder = folder_of(name, root)
    try:
        description = tomllib.loads((folder / f"{name}.toml").read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{name}.toml: {error}") from None
    netlist = root / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist} is missing: run signoff extract first")
    ports = None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
    if ports is None:
        raise CharError(f"{netlist} has no subcircuit {name}")
    expected = port_names(description)
    if sorted(ports) != sorted(expected):
        raise CharError(f"{netlist}: ports {ports} are not the description's {expected}")
    cell = Cell(name, description, netlist, ports)
    if cell.bits and cell.kind != "flipflop":
        raise CharError(f"{name}: only a register bank may have bus pins")
    return cell
