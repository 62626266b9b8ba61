# ============================================================================
# tile_bank.py              layout of the eight-bit register bank
# ============================================================================
"""Usage: tile_bank.py [--gds DIR] OUT.gds
       tile_bank.py --netlist OUT.v

Places the slices' GDS from DIR (default build/gds) by the template and the
slices' committed LEF files, and draws the clock bridge and the Metal3 pins.
With --netlist it writes the structural netlist of the same placement, with
the drawn layer, length and width of each top-level wire, for OpenSTA.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "pcells"))
from hvslice.layers import LAYERS                      # noqa: E402
from hvslice.rules import GRID, rule, snap             # noqa: E402
from hvslice.template import TemplateError, load       # noqa: E402

DESCRIPTION = ROOT / "bank" / "regbank8_dfrff.toml"
GDS_FOLDER = ROOT / "build" / "gds"
FILL = "slice_fill"


class BankError(RuntimeError):
    """A slice view or description that the bank cannot be tiled from."""


# ---------------------------------------------------------------- slice abstracts
@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)  # name: [(layer, (left, bottom, right, top))]

    def rect(self, pin, layer="Metal2"):
        """The one rectangle of pin on layer."""
        found = [box for on, box in self.pins.get(pin, []) if on == layer]
        if len(found) != 1:
            raise BankError(f"{self.name}: PIN {pin} needs exactly one {layer} RECT, "
                            f"the LEF has {len(found)}")
        return found[0]


def read_lef(path, name):
    """SIZE and pin rectangles of MACRO name in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BankError(f"{path}: cannot be read ({error.strerror})") from None
    body = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                     text, re.M | re.S)
    if body is None:
        raise BankError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body[1], re.M)
    if size is None:
        raise BankError(f"{path}: MACRO {name} has no SIZE")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise BankError(f"{path}: cannot read '{size[0].strip()}'") from None

    macro = Macro(name, width, height)
    for pin, block in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body[1], re.M | re.S):
        shapes, layer = [], None
        for line in block.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                try:
                    shapes.append((layer, tuple(float(word) for word in words[1:5])))
                except ValueError:
                    raise BankError(f"{path}: cannot read '{line.strip()}' of PIN {pin}") from None
        macro.pins[pin] = shapes
    return macro


# ---------------------------------------------------------------- plan
@dataclass
class Placed:
    cell: str
    left: float
    bottom: float
    width: float
    flip_x: bool            # mirrored left-right
    flip_y: bool            # mirrored top-bottom


@dataclass
class Stub:
    net: str
    left: float
    right: float
    y: float
    via_x: float


@dataclass
class Plan:
    name: str
    width: float
    height: float
    row_height: float
    placed: list
    stubs: list
    bridge: tuple           # (left, bottom, right, top) on the CLK track
    rails: list             # (net, y)
    stub_width: float


def centre_x(box):
    return round((box[0] + box[2]) / 2, 6)


def flipped(row):
    """Odd rows are mirrored so that neighbours share a rail."""
    return row % 2 == 1


def pin_in_bank(box, placed, row_height):
    """A LEF rectangle of a placed slice, in the bank's coordinates."""
    left, bottom, right, top = box
    if placed.flip_x:
        left, right = placed.width - right, placed.width - left
    if placed.flip_y:
        bottom, top = row_height - top, row_height - bottom
    return (round(placed.left + left, 6), round(placed.bottom + bottom, 6),
            round(placed.left + right, 6), round(placed.bottom + top, 6))


def check_via(net, box, x, y):
    """The Via2 at (x, y) must sit on the pin's Metal2 with the kit's enclosures."""
    cut = rule("V2.a") / 2
    side, end = cut + rule("V2.c"), cut + rule("V2.c1")
    inside = (box[0] - (x - side), (x + side) - box[2], box[1] - (y - end), (y + end) - box[3])
    if max(inside) > 1e-6:
        raise BankError(f"the Via2 of {net} at ({x:g}, {y:g}) does not fit on its Metal2 "
                        f"pin {box} (V2.c, V2.c1)")


def read_description(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BankError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BankError(f"{path}: garbled TOML ({error})") from None
    for key, kind in (("name", str), ("slice", str), ("buffer", str), ("bits", int),
                      ("rows", int), ("sites", int)):
        if not isinstance(data.get(key), kind):
            raise BankError(f"{path}: {key} must be {kind.__name__}")
    return data


def plan(description=DESCRIPTION, lefs=None, template=None):
    """Rows, pins and wiring of the bank from the template and the slices' LEF."""
    template = template or load()
    desc = read_description(description)
    slice_name, buffer_name, bits = desc["slice"], desc["buffer"], desc["bits"]
    lefs = {name: ROOT / "cells" / name / f"{name}.lef" for name in (slice_name, buffer_name, FILL)} \
        | (lefs or {})
    macros = {name: read_lef(path, name) for name, path in lefs.items()}
    height = template.height
    for macro in macros.values():
        if abs(macro.height - height) > 1e-6:
            raise BankError(f"{macro.name}: height {macro.height} um is not the template's {height} um")
        try:
            template.sites(macro.width)
        except TemplateError as error:
            raise BankError(f"{macro.name}: {error}") from None

    # bank outline
    bit, buffer, fill = macros[slice_name], macros[buffer_name], macros[FILL]
    width, site = bit.width, template.site_width
    if template.sites(width) != desc["sites"] or bits + 1 != desc["rows"]:
        raise BankError(f"{description}: {desc['rows']} rows of {desc['sites']} sites, but the "
                        f"LEF and bits give {bits + 1} rows of {template.sites(width)}")
    rows = bits + 1

    # the slice's tracks, from its LEF
    d_box, clk_box, q_box = (bit.rect(pin) for pin in ("D", "CLK", "Q"))
    clk_x = centre_x(clk_box)
    for pin, box, track in (("D", d_box, "metal2.d_track"), ("CLK", clk_box, "metal2.clk_track"),
                            ("Q", q_box, "metal2.q_track")):
        index = template[track] if pin != "Q" else -1 - template[track]
        if abs(centre_x(box) - template.metal2_track(index, width)) > 1e-6:
            raise BankError(f"{slice_name}: PIN {pin} is not on the template's {track}")

    # buffer mirrored left-right, X onto the CLK track
    a_box, x_box = buffer.rect("A"), buffer.rect("X")
    buffer_left = round(clk_x + centre_x(x_box) - buffer.width, 6)
    buffer_sites = buffer_left / site
    if buffer_left < 0 or buffer_left + buffer.width > width + 1e-6 \
            or abs(buffer_sites - round(buffer_sites)) > 1e-6:
        raise BankError(f"{buffer_name}: mirrored, X lands on the CLK track only at "
                        f"x = {buffer_left:g} um, which is no site of the bank")

    placed = [Placed(FILL, round(k * fill.width, 6), 0.0, fill.width, False, False)
              for k in range(round(buffer_left / fill.width))]
    buffer_at = Placed(buffer_name, buffer_left, 0.0, buffer.width, True, False)
    placed.append(buffer_at)
    right = round(buffer_left + buffer.width, 6)
    placed += [Placed(FILL, round(right + k * fill.width, 6), 0.0, fill.width, False, False)
               for k in range(round((width - right) / fill.width))]
    placed += [Placed(slice_name, 0.0, round(row * height, 6), width, False, flipped(row))
               for row in range(1, rows)]

    # Metal3 pins on the track just below the middle of each row
    pitch = template["site.track_pitch"]
    stub_y = [round(row * height + template["site.tracks"] // 2 * pitch, 6) for row in range(rows)]
    cut, grow = rule("V2.a") / 2, rule("M3.c1")
    wire = max(rule("M3.a"), rule("V2.a") + 2 * rule("M3.c"))
    least = math.ceil(rule("M3.d") / wire / GRID - 1e-6) * GRID    # M3.d
    stubs = []
    a_x = centre_x(pin_in_bank(a_box, buffer_at, height))
    stubs.append(Stub("CLK", 0.0, max(least, a_x + cut + grow), stub_y[0], a_x))
    check_via("CLK", pin_in_bank(a_box, buffer_at, height), a_x, stub_y[0])
    for index, one in enumerate(place for place in placed if place.cell == slice_name):
        row = index + 1
        d_x, q_x = centre_x(d_box), centre_x(q_box)
        stubs.append(Stub(f"D[{index}]", 0.0, max(least, d_x + cut + grow), stub_y[row], d_x))
        stubs.append(Stub(f"Q[{index}]", min(width - least, q_x - cut - grow), width, stub_y[row], q_x))
        check_via(f"D[{index}]", pin_in_bank(d_box, one, height), d_x, stub_y[row])
        check_via(f"Q[{index}]", pin_in_bank(q_box, one, height), q_x, stub_y[row])

    # CLK track from the buffer's X to the top row
    inset = template["metal2.pin_inset"]
    x_bank = pin_in_bank(x_box, buffer_at, height)
    if abs(centre_x(x_bank) - clk_x) > 1e-6:
        raise BankError(f"{buffer_name}: X lands at x = {centre_x(x_bank):g}, not on CLK at {clk_x:g}")
    bridge = (clk_box[0], inset, clk_box[2], round(rows * height - inset, 6))

    # rails alternate from VSS at the bottom
    rails = [("VSS" if k % 2 == 0 else "VDD", round(k * height, 6)) for k in range(rows + 1)]
    order = [*(f"D[{k}]" for k in range(bits)), "CLK", *(f"Q[{k}]" for k in range(bits))]
    stubs.sort(key=lambda stub: order.index(stub.net))
    return Plan(desc["name"], width, round(rows * height, 6), height, placed, stubs, bridge, rails,
                wire)


# ---------------------------------------------------------------- netlist
BRIDGE_NET = "clkb"


@dataclass
class Wire:
    net: str
    layer: str
    length: float
    width: float
    part: str


def wires(bank):
    """Top-level wires of a Plan: the clock bridge, split at the top of the
    buffer's row, and each Metal3 pin stub."""
    left, bottom, right, top = bank.bridge
    split = bank.row_height
    width = round(right - left, 6)
    found = [Wire(BRIDGE_NET, "Metal2", round(split - bottom, 6), width, "bridge, buffer row"),
             Wire(BRIDGE_NET, "Metal2", round(top - split, 6), width, "bridge, bit rows")]
    found += [Wire(stub.net, "Metal3", round(stub.right - stub.left, 6), bank.stub_width, "pin stub")
              for stub in bank.stubs]
    return found


def netlist(bank, description=DESCRIPTION):
    """Verilog of the placement: the buffer and the bits, and a comment line
    for each top-level wire that OpenSTA's loads are read from."""
    desc = read_description(description)
    slice_name, buffer_name, bits = desc["slice"], desc["buffer"], desc["bits"]
    placed = [one for one in bank.placed if one.cell == slice_name]
    if len(placed) != bits or sum(one.cell == buffer_name for one in bank.placed) != 1:
        raise BankError(f"{bank.name}: the placement holds {len(placed)} of {bits} bits")
    top = bits - 1
    rule_line = "// " + "=" * 76
    lines = [
        rule_line,
        f"// {bank.name + '_struct.v':<24} structural netlist of the register bank",
        rule_line,
        "// Generated by bank/tile_bank.py --netlist from the placement that it",
        "// draws.  Each wire line gives a top-level wire's drawn layer, length and",
        "// width in um, from which OpenSTA's net loads are taken.",
        "//",
        "// wire NET LAYER LENGTH_UM WIDTH_UM PART",
        *(f"// wire {w.net} {w.layer} {w.length:.3f} {w.width:.3f} {w.part}" for w in wires(bank)),
        "",
        f"module {bank.name} (",
        f"    input  [{top}:0] D,",
        "    input        CLK,",
        f"    output [{top}:0] Q",
        ");",
        "",
        f"    wire {BRIDGE_NET};",
        "",
        f"    {buffer_name} xbuf (.A(CLK), .X({BRIDGE_NET}));",
        *(f"    {slice_name} xbit{k} (.D(D[{k}]), .CLK({BRIDGE_NET}), .Q(Q[{k}]));"
          for k in range(bits)),
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- layout
def read_cells(layout, names, folder):
    """Copy each slice's GDS into layout: {name: cell}."""
    masters = {}
    for name in names:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise BankError(f"{path} is missing; build the slices first (make cells)")
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise BankError(f"{path}: cannot be read as GDS ({error})") from None
        if not source.has_cell(name):
            raise BankError(f"{path}: no cell {name}")
        masters[name] = layout.create_cell(name)
        masters[name].copy_tree(source.cell(name))
    return masters


def draw(bank, folder=GDS_FOLDER):
    """The bank's layout from a Plan."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(bank.name)
    masters = read_cells(layout, sorted({one.cell for one in bank.placed}), folder)

    def nm(value):
        return round(value / layout.dbu)

    def box(layer, left, bottom, right, top_y):
        top.shapes(layout.layer(*LAYERS[layer])).insert(
            db.Box(nm(left), nm(bottom), nm(right), nm(top_y)))

    def label(layer, text, x, y):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # slices
    for one in bank.placed:
        master = masters[one.cell]
        turn = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[one.flip_x, one.flip_y]
        shift = db.Vector(nm(one.left + one.width * one.flip_x),
                          nm(one.bottom + bank.row_height * one.flip_y))
        top.insert(db.CellInstArray(master.cell_index(), db.Trans(shift) * db.Trans(turn)))

    # clock bridge
    box("Metal2", *bank.bridge)

    # Metal3 pins with their vias
    cut, wire = rule("V2.a") / 2, bank.stub_width / 2
    for stub in bank.stubs:
        for layer in ("Metal3", "Metal3.pin"):
            box(layer, stub.left, stub.y - wire, stub.right, stub.y + wire)
        box("Via2", stub.via_x - cut, stub.y - cut, stub.via_x + cut, stub.y + cut)
        label("Metal3.text", stub.net, snap((stub.left + stub.right) / 2), stub.y)

    # rail labels
    for net, y in bank.rails:
        label("Metal1.text", net, bank.width / 2, y)
    return layout, top


def tile(out, folder=GDS_FOLDER, description=DESCRIPTION, lefs=None):
    """Plan, draw and write the bank; returns the Plan."""
    bank = plan(description, lefs)
    layout, _ = draw(bank, folder)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return bank


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tile regbank8_dfrff from the slices' GDS.")
    parser.add_argument("out", nargs="?", help="GDS file to write")
    parser.add_argument("--gds", default=str(GDS_FOLDER), help="folder of the slices' GDS")
    parser.add_argument("--netlist", help="structural Verilog to write instead of the GDS")
    args = parser.parse_args(argv)
    if (args.out is None) == (args.netlist is None):
        parser.error("give either OUT.gds or --netlist OUT.v")
    try:
        if args.netlist:
            Path(args.netlist).write_text(netlist(plan()))
        else:
            tile(args.out, args.gds)
    except (BankError, TemplateError) as error:
        sys.exit(f"tile_bank: {error}")


if __name__ == "__main__":
    main()
