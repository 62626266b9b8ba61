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
        return "flipflop" if self.clock else "combinational"

    @property
    def capped_load(self):
        """The output max_capacitance (pF) that the description caps, or None.

        A cell whose internal path runs through its output (the DFRFF's qd
        follows Q) states the cap, and its constraints are searched at it.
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


def load(name, root=ROOT):
    """The description and the extracted netlist of one cell."""
    folder = root / "cells" / name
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
    expected = [pin["name"] for pin in description.get("pin", [])]
    if sorted(ports) != sorted(expected):
        raise CharError(f"{netlist}: ports {ports} are not the description's {expected}")
    return Cell(name, description, netlist, ports)
