# ============================================================================
# write_verilog.py          Verilog model of a slice or bank with timing
# ============================================================================
"""Usage: write_verilog.py CELL.toml TYPICAL.lib OUT.v

Every specify value is an entry of the typical Liberty's tables at the
reference point, 0.463 ns input slew and 2.2 fF load.  A table without a
grid point there is refused rather than interpolated.

A bus pin (bus = N in the description) is a Liberty bus whose one set of
tables serves every bit, so its specify lines name the whole vector.  Icarus
takes no bit-select in a module path under -gspecify.
"""

import itertools
import re
import sys
import textwrap
import tomllib
from pathlib import Path
from typing import NamedTuple

from liberty.parser import LibertyParserError, parse_liberty

SLEW = 0.463
LOAD = 0.0022
DELAY_POINT = (SLEW, LOAD)
CONSTRAINT_POINT = (SLEW, SLEW)
PULSE_POINT = (SLEW,)

UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1pf"}
SIGNALS = ("input", "output")
SUPPLIES = ("power", "ground")
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01!&|^()]))")
OPERATORS = "|&^"


class VerilogError(RuntimeError):
    """A description or Liberty that gives no true model of the cell."""


class Register(NamedTuple):
    state: str
    inverted: str
    clock: str
    data: str
    width: int = 1


# ---------------------------------------------------------------- description
def read_description(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise VerilogError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise VerilogError(f"{path}: garbled TOML ({error})") from None
    pins = data.get("pin")
    if not isinstance(data.get("name"), str) or not isinstance(pins, list) or not pins:
        raise VerilogError(f"{path}: needs a name and at least one [[pin]]")
    for pin in pins:
        if not isinstance(pin.get("name"), str) or pin.get("direction") not in SIGNALS + SUPPLIES:
            raise VerilogError(f"{path}: pin {pin.get('name')!r} needs a name and a direction "
                               f"of {', '.join(SIGNALS + SUPPLIES)}")
        width = pin.get("bus")
        if "bus" in pin and (pin["direction"] not in SIGNALS or type(width) is not int
                             or width < 2):
            raise VerilogError(f"{path}: pin {pin['name']} has bus = {width!r}, and a bus must "
                               "be a signal pin of 2 bits or more")
    return data


def signal_pins(description):
    return [pin for pin in description["pin"] if pin["direction"] in SIGNALS]


def bus_range(pin):
    """The Verilog range of a description pin, "[7:0]" for bus = 8, else empty."""
    return f"[{pin['bus'] - 1}:0]" if "bus" in pin else ""


# ---------------------------------------------------------------- Liberty
def plain(value):
    """A Liberty value without its quotes."""
    return getattr(value, "value", value)


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where}: {key} is given {len(values)} times")
    return plain(values[0]) if values else None


def read_liberty(path, units=UNITS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VerilogError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise VerilogError(f"{path}: garbled Liberty ({error})") from None
    if library.group_name != "library" or len(library.args) != 1:
        raise VerilogError(f"{path}: holds no library group")

    for key, wanted in units.items():
        values = library.get_attributes(key)
        have = unit(values[0]) if len(values) == 1 else f"given {len(values)} times"
        if have.lower() != wanted.lower():
            raise VerilogError(f"{path}: {key} must be {wanted}, not {have}")
    return library


def unit(value):
    """A unit attribute as text: "1ns" or, from capacitive_load_unit (1,pf), 1pf."""
    if isinstance(value, list):
        return "".join(f"{part:g}" if isinstance(part, (int, float)) else str(part)
                       for part in value)
    return str(value).strip('"')


def library_cell(library, name):
    cells = library.get_groups("cell", name)
    if len(cells) != 1:
        count = "no" if not cells else "more than one"
        raise VerilogError(f"library {library.args[0]}: {count} cell {name}")
    return cells[0]


def bus_width(library, cell, group, where):
    """Bit count of a bus group, whose type must count down to bit 0."""
    if group.get_groups("pin"):
        raise VerilogError(f"{where}: pin groups inside a bus are not modelled")
    kind = attribute(group, "bus_type", where)
    types = cell.get_groups("type", kind) + library.get_groups("type", kind)
    if kind is None or len(types) != 1:
        raise VerilogError(f"{where}: bus_type {kind} is not one type group of the library")
    width, first, last = (attribute(types[0], key, where)
                          for key in ("bit_width", "bit_from", "bit_to"))
    if type(width) is not int or (first, last) != (width - 1, 0):
        raise VerilogError(f"{where}: bus_type {kind} must count from bit_width - 1 down to 0, "
                           f"not bit_width {width}, bit_from {first}, bit_to {last}")
    return width


def liberty_pins(description, cell, library):
    """{name: pin or bus group} of the cell, checked against the description's signal pins."""
    name = description["name"]
    pins = {}
    for group in cell.get_groups("pin") + cell.get_groups("bus"):
        pin = str(plain(group.args[0])) if len(group.args) == 1 else None
        if pin is None or pin in pins:
            raise VerilogError(f"{name}: Liberty {group.group_name} group {group.args} is "
                               "unnamed or repeated")
        pins[pin] = group

    for pin in signal_pins(description):
        where = f"{name} pin {pin['name']}"
        group = pins.get(pin["name"])
        if group is None:
            raise VerilogError(f"{where}: missing from the Liberty")
        kind = "bus" if "bus" in pin else "pin"
        if group.group_name != kind:
            raise VerilogError(f"{where}: the description makes it a {kind}, the Liberty a "
                               f"{group.group_name}")
        if kind == "bus" and bus_width(library, cell, group, where) != pin["bus"]:
            raise VerilogError(f"{where}: the Liberty's bus is not the description's "
                               f"{pin['bus']} bits")
        direction = attribute(group, "direction", where)
        if direction != pin["direction"]:
            raise VerilogError(f"{where}: the Liberty's direction {direction} is not the "
                               f"description's {pin['direction']}")
        if (str(attribute(group, "clock", where)) == "true") != bool(pin.get("clock")):
            raise VerilogError(f"{where}: the Liberty and the description disagree on the clock")
    extra = set(pins) - {pin["name"] for pin in signal_pins(description)}
    if extra:
        raise VerilogError(f"{name}: Liberty pin {sorted(extra)[0]} is not in the description")
    return pins


def timing(pin_group, related, kind, where):
    """The one timing group of a pin from a related pin, of one timing_type."""
    found = [group for group in pin_group.get_groups("timing")
             if attribute(group, "related_pin", where) == related
             and (attribute(group, "timing_type", where) or "combinational") == kind]
    if len(found) != 1:
        count = "no" if not found else "more than one"
        raise VerilogError(f"{where}: {count} {kind} timing from {related}")
    return found[0]


def entry(timing_group, table, point, where):
    """Value of a timing table at a grid point, with no interpolation."""
    groups = timing_group.get_groups(table)
    if len(groups) != 1:
        raise VerilogError(f"{where}: {'no' if not groups else 'more than one'} {table} table")
    group = groups[0]
    if f"index_{len(point) + 1}" in group:
        raise VerilogError(f"{where}: {table} has more axes than the {len(point)} expected")
    try:
        values = group.get_array("values")
        axes = [group.get_array(f"index_{axis}")[0] for axis in range(1, len(point) + 1)]
    except (TypeError, ValueError, IndexError) as error:
        raise VerilogError(f"{where}: {table} is garbled ({error})") from None
    shape = tuple(len(axis) for axis in axes)
    if values.shape != (shape if len(shape) == 2 else (1,) + shape):
        raise VerilogError(f"{where}: {table} values are {values.shape}, not {shape}")

    position = [] if len(point) == 2 else [0]
    for axis, (grid, wanted) in enumerate(zip(axes, point), 1):
        hits = [place for place, value in enumerate(grid) if abs(value - wanted) <= 1e-9]
        if not hits:
            raise VerilogError(f"{where}: {table} index_{axis} has no grid point at {wanted:g}, "
                               "and tables are not interpolated")
        position.append(hits[0])
    return float(values[tuple(position)])


def larger_constraint(timing_group, where):
    return max(entry(timing_group, table, CONSTRAINT_POINT, where)
               for table in ("rise_constraint", "fall_constraint"))


# ---------------------------------------------------------------- functions
def parse_function(text, names, where):
    """A Liberty function as a tree: a name, '0', '1', ('!', tree) or (operator, tree, tree)."""
    tokens, position = [], 0
    text = str(text).rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise VerilogError(f"{where}: cannot read function {text!r} at {text[position:]!r}")
        tokens.append(match[1] or match[2])
        position = match.end()

    def take():
        if not tokens:
            raise VerilogError(f"{where}: function {text!r} ends too soon")
        return tokens.pop(0)

    def binary(level):
        if level == len(OPERATORS):
            return unary()
        tree = binary(level + 1)
        while tokens and tokens[0] == OPERATORS[level]:
            tokens.pop(0)
            tree = (OPERATORS[level], tree, binary(level + 1))
        return tree

    def unary():
        token = take()
        if token == "!":
            return ("!", unary())
        if token == "(":
            tree = binary(0)
            if take() != ")":
                raise VerilogError(f"{where}: function {text!r} has an unclosed parenthesis")
            return tree
        if token in ("0", "1") or token in names:
            return token
        raise VerilogError(f"{where}: function {text!r} names {token}, "
                           f"which is not one of {', '.join(names)}")

    tree = binary(0)
    if tokens:
        raise VerilogError(f"{where}: function {text!r} has {tokens[0]!r} left over")
    return tree


def function_names(tree):
    if isinstance(tree, str):
        return [] if tree in ("0", "1") else [tree]
    return list(dict.fromkeys(itertools.chain.from_iterable(map(function_names, tree[1:]))))


def evaluate(tree, values):
    if isinstance(tree, str):
        return tree == "1" if tree in ("0", "1") else values[tree]
    if tree[0] == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[tree[0]]


def verilog_expression(tree):
    if isinstance(tree, str):
        return {"0": "1'b0", "1": "1'b1"}.get(tree, tree)
    if tree[0] == "!":
        return "~" + operand(tree[1])
    return f" {tree[0]} ".join(operand(part) for part in tree[1:])


def operand(tree):
    text = verilog_expression(tree)
    return text if isinstance(tree, str) or tree[0] == "!" else f"({text})"


def output_functions(description, pins, names):
    """[(output, function tree)], the Liberty's function checked against the description's."""
    found = []
    for pin in signal_pins(description):
        if pin["direction"] != "output":
            continue
        where = f"{description['name']} pin {pin['name']}"
        texts = [attribute(pins[pin["name"]], "function", where), pin.get("function")]
        texts = [text for text in texts if text is not None]
        if not texts:
            raise VerilogError(f"{where}: no function in the Liberty or the description")
        trees = [parse_function(text, names, where) for text in texts]
        inputs = list(dict.fromkeys(function_names(trees[0]) + function_names(trees[-1])))
        for values in itertools.product((False, True), repeat=len(inputs)):
            if len({evaluate(tree, dict(zip(inputs, values))) for tree in trees}) > 1:
                raise VerilogError(f"{where}: the Liberty function {texts[0]!r} is not the "
                                   f"description's {texts[1]!r}")
        found.append((pin["name"], trees[0]))
    return found


# ---------------------------------------------------------------- flip-flops
def register(cell, pins, name):
    """The cell's ff or ff_bank group as a Register, or None for a combinational cell."""
    groups = cell.get_groups("ff") + cell.get_groups("ff_bank")
    buses = [pin for pin, group in pins.items() if group.group_name == "bus"]
    if not groups:
        if buses:
            raise VerilogError(f"{name}: bus {buses[0]} is modelled only on an ff_bank")
        return None
    group = groups[0]
    bank = group.group_name == "ff_bank"
    if len(groups) > 1 or len(group.args) != 2 + bank:
        raise VerilogError(f"{name}: only one ff group with two state names, or ff_bank with "
                           "a bit count as well, is modelled")
    width = plain(group.args[2]) if bank else 1
    if type(width) is not int or width < 1:
        raise VerilogError(f"{name}: ff_bank bit count {width!r} is not a whole number")
    where = f"{name} {group.group_name} group"
    for key in ("clear", "preset"):
        if key in group:
            raise VerilogError(f"{where}: {key} is not modelled")

    inputs = [pin for pin, pin_group in pins.items()
              if attribute(pin_group, "direction", where) == "input"]
    texts = [attribute(group, key, where) for key in ("clocked_on", "next_state")]
    if None in texts:
        raise VerilogError(f"{where}: needs clocked_on and next_state")
    clock, data = (parse_function(text, inputs, where) for text in texts)
    if not isinstance(clock, str) or not isinstance(data, str):
        raise VerilogError(f"{where}: clocked_on and next_state must each name one input pin")
    if attribute(pins[clock], "clock", where) != "true":
        raise VerilogError(f"{where}: clocked_on pin {clock} is not a clock pin")
    if pins[clock].group_name != "pin" or (pins[data].group_name == "bus") != bank:
        raise VerilogError(f"{where}: the clock must be one pin, and the data a bus exactly "
                           "when the group is an ff_bank")
    state, inverted = (str(plain(arg)) for arg in group.args[:2])
    return Register(state, inverted, clock, data, width)


def register_outputs(description, pins, flop):
    """[(output, inverted)] of a flip-flop, each output taken straight from the state."""
    widths = {pin["name"]: pin.get("bus", 1) for pin in signal_pins(description)}
    found = []
    for output, tree in output_functions(description, pins, [flop.state, flop.inverted]):
        where = f"{description['name']} pin {output}"
        if not isinstance(tree, str):
            raise VerilogError(f"{where}: a flip-flop output must be {flop.state} or "
                               f"{flop.inverted}")
        if {widths[output], widths[flop.data]} != {flop.width}:
            raise VerilogError(f"{where}: the output and the data {flop.data} must have the "
                               f"register's {flop.width} bits")
        found.append((output, tree == flop.inverted))
    return found


# ---------------------------------------------------------------- model text
def number(value):
    return repr(float(value))


def combinational_body(description, pins):
    name = description["name"]
    inputs = [pin["name"] for pin in signal_pins(description) if pin["direction"] == "input"]
    statements, paths = [], []
    for output, tree in output_functions(description, pins, inputs):
        statements.append(f"assign {output} = {verilog_expression(tree)};")
        where = f"{name} pin {output}"
        for source in function_names(tree):
            arc = timing(pins[output], source, "combinational", where)
            rise, fall = (entry(arc, table, DELAY_POINT, where)
                          for table in ("cell_rise", "cell_fall"))
            paths.append(f"({source} => {output}) = ({number(rise)}, {number(fall)});")
    return statements, paths


def register_body(description, pins, flop):
    name = description["name"]
    vector = f"[{flop.width - 1}:0] " if flop.width > 1 else ""
    statements = [f"reg {vector}{flop.state};", "",
                  f"always @(posedge {flop.clock}) {flop.state} <= {flop.data};", ""]
    paths = []
    # A one-bit clock reaches a bus only by a full connection (*>).
    connection = "*>" if flop.width > 1 else "=>"
    for output, inverted in register_outputs(description, pins, flop):
        where = f"{name} pin {output}"
        statements.append(f"assign {output} = {'~' if inverted else ''}{flop.state};")
        arc = timing(pins[output], flop.clock, "rising_edge", where)
        rise, fall = (entry(arc, table, DELAY_POINT, where) for table in ("cell_rise", "cell_fall"))
        polarity = "-" if inverted else "+"
        paths.append(f"(posedge {flop.clock} {connection} ({output} {polarity}: {flop.data})) "
                     f"= ({number(rise)}, {number(fall)});")

    for pin in signal_pins(description):
        if pin["direction"] != "input" or pin["name"] == flop.clock:
            continue
        where = f"{name} pin {pin['name']}"
        setup, hold = (larger_constraint(timing(pins[pin["name"]], flop.clock, kind, where), where)
                       for kind in ("setup_rising", "hold_rising"))
        paths.append(f"$setup({pin['name']}, posedge {flop.clock}, {number(setup)});")
        paths.append(f"$hold(posedge {flop.clock}, {pin['name']}, {number(hold)});")

    where = f"{name} pin {flop.clock}"
    pulse = timing(pins[flop.clock], flop.clock, "min_pulse_width", where)
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        width = entry(pulse, table, PULSE_POINT, where)
        paths.append(f"$width({edge} {flop.clock}, {number(width)});")
    return statements, paths


def model(description_path, liberty_path):
    """Verilog text of one cell."""
    description = read_description(description_path)
    library = read_liberty(liberty_path)
    name = description["name"]
    cell = library_cell(library, name)
    pins = liberty_pins(description, cell, library)
    flop = register(cell, pins, name)
    kind = "slice" if flop is None or flop.width == 1 else "register bank"

    signals = signal_pins(description)
    origin = (f"Generated by scripts/write_verilog.py from {Path(description_path).name} and the "
              f"typical Liberty, library {library.args[0]} ({Path(liberty_path).name}).")
    if flop is not None or any(pin["direction"] == "input" for pin in signals):
        origin += (f"  Specify values are its table entries at {SLEW:g} ns input slew and "
                   f"{LOAD * 1000:g} fF load.")
    lines = [
        "// " + "=" * 76,
        f"// {name}.v".ljust(28) + f"Verilog model of the {kind}",
        "// " + "=" * 76,
        *textwrap.wrap(origin, 76, initial_indent="// ", subsequent_indent="// "),
        "",
        "`timescale 1ns/1ps",
        "",
    ]
    if not signals:
        return "\n".join(lines + [f"module {name};", "endmodule", ""])

    if flop is None:
        statements, paths = combinational_body(description, pins)
    else:
        statements, paths = register_body(description, pins, flop)
    ranges = [bus_range(pin) for pin in signals]
    column = max(map(len, ranges)) + 1 if any(ranges) else 0
    ports = [f"    {pin['direction']:<6} {bits:<{column}}{pin['name']}"
             for pin, bits in zip(signals, ranges)]
    lines += [f"module {name} (", ",\n".join(ports), ");", ""]
    lines += [f"    {line}".rstrip() for line in statements]
    # a tie has no path to time
    if paths:
        lines += ["", "    specify"] + [f"        {path}" for path in paths] + ["    endspecify"]
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__.strip())
    try:
        text = model(argv[1], argv[2])
    except VerilogError as error:
        sys.exit(f"write_verilog: {error}")
    Path(argv[3]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
