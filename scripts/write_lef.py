# ============================================================================
# write_lef.py              LEF abstract of a slice from its GDS
# ============================================================================
"""Usage: write_lef.py CELL.gds CELL.toml OUT.lef

Pins come from the text labels of the cell description's pins, each taking
the whole metal shape that it labels.  Every other metal shape becomes an
obstruction.  A description with row = false is a block: CLASS BLOCK, no
SITE, and supply pins on the rails alone.
"""

import sys
import tomllib
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "pcells"))
from hvslice.layers import LAYERS                      # noqa: E402
from hvslice.template import load                      # noqa: E402

METALS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}
USES = {"input": "SIGNAL", "output": "SIGNAL", "inout": "SIGNAL",
        "power": "POWER", "ground": "GROUND"}
CLASSES = ("CORE", "CORE WELLTAP")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT",
              "power": "INOUT", "ground": "INOUT"}


class LefError(RuntimeError):
    """A layout or description the writer cannot turn into a true abstract."""


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def read_description(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LefError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{path}: garbled TOML ({error})") from None
    pins = data.get("pin")
    if not isinstance(data.get("name"), str) or not isinstance(pins, list) or not pins:
        raise LefError(f"{path}: needs a name and at least one [[pin]]")
    for pin in pins:
        if pin.get("direction") not in DIRECTIONS or not isinstance(pin.get("name"), str):
            raise LefError(f"{path}: pin {pin.get('name')!r} needs a name and a direction "
                           f"of {', '.join(DIRECTIONS)}")
        bus = pin.get("bus", 1)
        if not isinstance(bus, int) or isinstance(bus, bool) or bus < 1:
            raise LefError(f"{path}: pin {pin['name']} has bus = {bus!r}, not a whole number of bits")
    if not isinstance(data.get("row", True), bool):
        raise LefError(f"{path}: row must be true or false")
    if data.get("lef_class", "CORE") not in CLASSES:
        raise LefError(f"{path}: lef_class {data['lef_class']!r} is none of {', '.join(CLASSES)}")
    return data


def pin_names(pin):
    """The pin's name, or its bits NAME[0] upwards for a bus."""
    if "bus" not in pin:
        return [pin["name"]]
    return [f"{pin['name']}[{bit}]" for bit in range(pin["bus"])]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, layer):
    """Texts of the top cell alone: a placed slice's own pin names are no
    ports of a block that holds it."""
    index = layout.find_layer(*LAYERS[layer])
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    return found


def rectangles(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LefError("a metal shape is not Manhattan")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def by_layer(ports):
    """One merged piece per layer, in the order the layers were met."""
    pieces = {}
    for layer, piece in ports:
        pieces[layer] = pieces.get(layer, db.Region()) + piece
    return [(layer, piece.merged()) for layer, piece in pieces.items()]


def abstract(gds, description, template=None):
    """LEF text of one cell."""
    template = template or load()
    desc = read_description(description)
    name = desc["name"]
    block = desc.get("row", True) is False
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: cannot be read as GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")
    unit = layout.dbu

    boundary = flat_region(layout, cell, "prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{name}: no prBoundary")
    width, height = boundary.width() * unit, boundary.height() * unit
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{name}: prBoundary must start at the origin")
    if block:
        rows = height / template.height
        if abs(rows - round(rows)) > 1e-6 or round(rows) < 1:
            raise LefError(f"{name}: height {height} um is no whole number of "
                           f"{template.height} um rows")
    elif abs(height - template.height) > 1e-6:
        raise LefError(f"{name}: height {height} um is not the template's {template.height} um")
    template.sites(width)

    metal = {layer: flat_region(layout, cell, layer) for layer in METALS}
    texts = {layer: labels(layout, cell, text) for layer, text in METALS.items()}
    used = {layer: db.Region() for layer in METALS}
    rail = round(template["rails.width"] / 2 / unit)
    pins = []
    for pin in desc["pin"]:
        supply = pin["direction"] in ("power", "ground")
        for pin_name in pin_names(pin):
            ports = []
            for layer in METALS:
                for point in texts[layer].get(pin_name, []):
                    piece = metal[layer].interacting(db.Region(db.Box(point, point).enlarged(1)))
                    if piece.is_empty():
                        raise LefError(f"{name}: label {pin_name} on {layer} lies on no {layer}")
                    if block and supply:
                        piece &= db.Region(db.Box(boundary.left, point.y - rail,
                                                  boundary.right, point.y + rail))
                        if piece.is_empty():
                            raise LefError(f"{name}: label {pin_name} lies on no rail")
                    ports.append((layer, piece))
                    used[layer] += piece
            if not ports:
                raise LefError(f"{name}: pin {pin_name} has no label on {', '.join(METALS)}")
            pins.append((pin_name, pin, by_layer(ports)))

    lines = [
        "# " + "=" * 76,
        f"# {name}.lef".ljust(28) + ("LEF abstract of the block" if block else "LEF abstract of the slice"),
        "# " + "=" * 76,
        f"# Generated by scripts/write_lef.py from the GDS and template/slice.toml.",
        "",
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;" if block else f"  CLASS {desc.get('lef_class', 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
    ]
    # a block is only flipped, so that its Metal1 rails stay on the rows
    lines.append("  SYMMETRY X Y ;")
    if not block:
        lines.append(f"  SITE {template['site.name']} ;")
    for pin_name, pin, ports in pins:
        lines += [f"  PIN {pin_name}",
                  f"    DIRECTION {DIRECTIONS[pin['direction']]} ;",
                  f"    USE {USES[pin['direction']]} ;"]
        if pin["direction"] in ("power", "ground") and not block:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, piece in ports:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {number(b.left * unit)} {number(b.bottom * unit)} "
                      f"{number(b.right * unit)} {number(b.top * unit)} ;" for b in rectangles(piece)]
        lines += ["    END", f"  END {pin_name}"]
    obstruction = []
    for layer in METALS:
        rest = metal[layer] - used[layer]
        if not rest.is_empty():
            obstruction.append(f"    LAYER {layer} ;")
            obstruction += [f"      RECT {number(b.left * unit)} {number(b.bottom * unit)} "
                            f"{number(b.right * unit)} {number(b.top * unit)} ;"
                            for b in rectangles(rest)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__.strip())
    try:
        text = abstract(argv[1], argv[2])
    except (LefError, ValueError) as error:
        sys.exit(f"write_lef: {error}")
    Path(argv[3]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
