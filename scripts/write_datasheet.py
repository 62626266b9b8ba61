# ============================================================================
# write_datasheet.py        one-page Markdown datasheet of a slice or bank
# ============================================================================
"""Usage: write_datasheet.py [--values VALUES.csv] [--lef CELL.lef ...] CELL.toml TYPICAL.lib SLOW.lib CELL.gds OUT.md [OUT.png]

The layout picture is written to OUT.png, by default CELL.png beside OUT.md.
A cell whose description lists [[figure]] rows takes their values at tt and
ss from VALUES.csv, the table that signoff sim leaves for its benches.

A bank (row = false) takes its size and its slice's from LEF SIZE, by
default in BANK.lef beside its description and cells/SLICE/SLICE.lef;
--lef, given once for each file, names the LEF files instead.
"""

import csv
import os
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "pcells"))
from hvslice.template import TemplateError, load                                  # noqa: E402
from report_area import AreaError, macro_sizes                                   # noqa: E402
from write_verilog import (CONSTRAINT_POINT, DELAY_POINT, LOAD, PULSE_POINT,   # noqa: E402
                           SLEW, UNITS, VerilogError, attribute, bus_range, entry,
                           function_names, larger_constraint, library_cell, liberty_pins,
                           output_functions, read_description, read_liberty, register,
                           register_outputs, signal_pins, timing)

ROOT = Path(__file__).resolve().parents[1]
LIBERTY_UNITS = {**UNITS, "leakage_power_unit": "1pW"}
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PICTURE_SCALE = 80
BANK_PICTURE_SCALE = 20
PICTURE_MARGIN = 0.2
SIDES = ("left", "right", "bottom", "top")
LOADS_SENTENCE = ("Capacitances are the Liberty's pin capacitance, and the largest load is an "
                  "output's max_capacitance, the same in both libraries.")
DELAY_TABLES = (("Delay {source} to {target}, rise", "cell_rise"),
                ("Delay {source} to {target}, fall", "cell_fall"),
                ("Transition {target} from {source}, rise", "rise_transition"),
                ("Transition {target} from {source}, fall", "fall_transition"))


class DatasheetError(RuntimeError):
    """A description, Liberty or layout the datasheet cannot be written from."""


class Corner(NamedTuple):
    name: str
    label: str
    library: str
    comment: str
    cell: object
    pins: dict


# ---------------------------------------------------------------- inputs
def read_corner(name, path, description):
    library = read_liberty(path, LIBERTY_UNITS)
    where = f"library {library.args[0]}"
    voltage, temperature, comment = (attribute(library, key, where)
                                     for key in ("nom_voltage", "nom_temperature", "comment"))
    if not isinstance(voltage, (int, float)) or not isinstance(temperature, (int, float)):
        raise DatasheetError(f"{path}: needs a numeric nom_voltage and nom_temperature")
    if comment is None:
        raise DatasheetError(f"{path}: has no comment naming the run that made it")
    cell = library_cell(library, description["name"])
    label = f"{name}, {voltage:.2f} V, {temperature:g} C"
    return Corner(name, label, library.args[0], str(comment), cell,
                  liberty_pins(description, cell, library))


def timing_rows(description, corner):
    """[(figure, ns)] of one corner at the reference point."""
    name = description["name"]
    pins = corner.pins
    flop = register(corner.cell, pins, name)
    shown = {pin["name"]: pin["name"] + bus_range(pin) for pin in signal_pins(description)}
    rows = []
    if flop is None:
        inputs = [pin["name"] for pin in signal_pins(description) if pin["direction"] == "input"]
        for output, tree in output_functions(description, pins, inputs):
            where = f"{name} pin {output}"
            for source in function_names(tree):
                arc = timing(pins[output], source, "combinational", where)
                rows += [(label.format(source=source, target=output),
                          entry(arc, table, DELAY_POINT, where)) for label, table in DELAY_TABLES]
        return rows

    for output, _ in register_outputs(description, pins, flop):
        where = f"{name} pin {output}"
        arc = timing(pins[output], flop.clock, "rising_edge", where)
        rows += [(label.format(source=flop.clock, target=shown[output]),
                  entry(arc, table, DELAY_POINT, where)) for label, table in DELAY_TABLES[:2]]
    for pin in signal_pins(description):
        if pin["direction"] != "input" or pin["name"] == flop.clock:
            continue
        where = f"{name} pin {pin['name']}"
        for label, kind in ((f"Setup {shown[pin['name']]} to {flop.clock}", "setup_rising"),
                            (f"Hold {shown[pin['name']]} from {flop.clock}", "hold_rising")):
            arc = timing(pins[pin["name"]], flop.clock, kind, where)
            rows.append((label, larger_constraint(arc, where)))
    where = f"{name} pin {flop.clock}"
    pulse = timing(pins[flop.clock], flop.clock, "min_pulse_width", where)
    for level, table in (("high", "rise_constraint"), ("low", "fall_constraint")):
        rows.append((f"Minimum pulse width {flop.clock}, {level}",
                     entry(pulse, table, PULSE_POINT, where)))
    return rows


# ---------------------------------------------------------------- layout picture
def draw_picture(gds, name, out, scale=PICTURE_SCALE):
    """Write a PNG of the cell at every hierarchy level, scale pixels to the um."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the kit's layer properties cannot be read")
    properties = Path(root) / LAYER_PROPERTIES
    if not properties.is_file():
        raise DatasheetError(f"the kit has no layer properties at $PDK_ROOT/{LAYER_PROPERTIES}")

    # The kit's colours are meant for a dark background; its Metal2 is nearly white.
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: cannot be read as GDS ({error})") from None
    cellview = view.active_cellview()
    cell = cellview.layout().cell(name)
    if cell is None:
        raise DatasheetError(f"{gds}: no cell {name}")
    cellview.cell = cell
    view.load_layer_props(str(properties))
    view.max_hier()

    box = cell.dbbox().enlarged(PICTURE_MARGIN, PICTURE_MARGIN)
    width, height = round(scale * box.width()), round(scale * box.height())
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)


# ---------------------------------------------------------------- sections
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def pin_loads(pin, corners, where):
    """Table cells of a signal pin: its capacitance at each corner and its largest load, in fF."""
    capacitances = [attribute(corner.pins[pin["name"]], "capacitance", where)
                    for corner in corners]
    if pin["direction"] == "input" and not all(isinstance(value, (int, float))
                                               for value in capacitances):
        raise DatasheetError(f"{where}: an input needs a capacitance in both libraries")
    loads = [attribute(corner.pins[pin["name"]], "max_capacitance", where)
             for corner in corners]
    if pin["direction"] == "output" and pin.get("function") in ("0", "1"):
        if any(value is not None for value in loads):
            raise DatasheetError(f"{where}: a tie output has no max_capacitance")
        return ["" if value is None else f"{value * 1000:.2f}" for value in capacitances] + [""]
    if pin["direction"] == "output" and not all(isinstance(value, (int, float))
                                                for value in loads):
        raise DatasheetError(f"{where}: an output needs a max_capacitance in both libraries")
    if pin["direction"] == "output" and loads[0] != loads[1]:
        raise DatasheetError(f"{where}: the libraries give max_capacitance {loads}")
    return (["" if value is None else f"{value * 1000:.2f}" for value in capacitances]
            + [f"{loads[0] * 1000:g}" if pin["direction"] == "output" else ""])


def pin_header(first, corners):
    return (first + [f"Capacitance at {corner.name} (fF)" for corner in corners]
            + ["Largest load (fF)"])


def pin_section(description, corners, sites):
    rows = []
    for pin in description["pin"]:
        where = f"{description['name']} pin {pin['name']}"
        if pin["direction"] not in ("input", "output"):
            rows.append([pin["name"], pin["direction"], "Metal1 rail", "", "", ""])
            continue
        track = pin.get("track")
        if not isinstance(track, int) or not -sites <= track < sites:
            raise DatasheetError(f"{where}: needs a Metal2 track within the cell's {sites} sites")
        rows.append([pin["name"], pin["direction"], str(track % sites)]
                    + pin_loads(pin, corners, where))
    return [
        "Signal pins are Metal2 tracks over the cell's height, counted from 0 at the left edge, "
        "and the supplies are the Metal1 rails. " + LOADS_SENTENCE,
        "",
        *table(pin_header(["Pin", "Direction", "Metal2 track"], corners), rows),
    ]


def check_area(name, corners, width, height):
    """Hold each library's area to the layout's width times height."""
    for corner in corners:
        area = attribute(corner.cell, "area", name)
        if not isinstance(area, (int, float)) or abs(area - width * height) > 0.005:
            raise DatasheetError(f"{name}: library {corner.library} gives an area of {area} um2, "
                                 f"not {width:.2f} x {height:.2f} um")
    return attribute(corners[0].cell, "area", name)


def area_section(name, corners, sites, width, height):
    area = check_area(name, corners, width, height)
    return [
        "The size follows the site grid of the slice template, and the area is the Liberty's.",
        "",
        *table(["Sites", "Width (um)", "Height (um)", "Area (um2)"],
               [[str(sites), f"{width:.2f}", f"{height:.2f}", f"{area:.2f}"]]),
    ]


def bank_pin_section(description, corners):
    rows = []
    for pin in description["pin"]:
        where = f"{description['name']} pin {pin['name']}"
        if pin["direction"] not in ("input", "output"):
            rows.append([pin["name"], pin["direction"], "Metal1 rails", "", "", ""])
            continue
        if pin.get("side") not in SIDES:
            raise DatasheetError(f"{where}: needs a side of {', '.join(SIDES)}")
        rows.append([pin["name"] + bus_range(pin), pin["direction"], f"{pin['side']} edge"]
                    + pin_loads(pin, corners, where))
    return [
        "Signal pins are brought to an edge of the block, one pin for each bit of a bus, and "
        "the supplies are the Metal1 rails of the rows, which the level above must join. "
        "Each bit of a bus has the capacitance and load given for the bus. " + LOADS_SENTENCE,
        "",
        *table(pin_header(["Pin", "Direction", "Place"], corners), rows),
    ]


def bank_area_section(description, corners, size, slice_size):
    name, bits, slice_name = description["name"], description["bits"], description["slice"]
    area = check_area(name, corners, *size)
    slice_width, slice_height = slice_size
    stack = (slice_width, bits * slice_height)
    stack_area = stack[0] * stack[1]
    rows = [[layout, f"{width:.2f}", f"{height:.2f}", f"{total:.2f}", f"{total / bits:.2f}"]
            for layout, (width, height), total in ((name, size, area),
                                                   (f"{bits} x {slice_name}", stack, stack_area))]
    return [
        f"The size is the LEF's and the area the Liberty's. The second row stacks {bits} "
        f"{slice_name} in a column, sized from the slice's own LEF, which is the bank without "
        "its buffer row.",
        "",
        *table(["Layout", "Width (um)", "Height (um)", "Area (um2)", "Area per bit (um2)"], rows),
        "",
        f"The bank takes {area / stack_area:.3f} times the area of its {bits} slices.",
    ]


def read_values(path):
    """{(row, corner): value} of a signoff spec table (row, where, value, unit, netlist)."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    values = {}
    for number, record in enumerate(records, 2):
        try:
            key, value = (record["row"], record["where"]), float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path} line {number}: no row, where and number") from None
        values[key] = (value, record.get("unit"), number)
    return values


def figure_rows(description, corners, values_path):
    """[(label, (tt, ss))] of the description's [[figure]] rows, from signoff's values."""
    figures = description.get("figure", [])
    if not figures:
        return []
    if values_path is None:
        raise DatasheetError(f"{description['name']}: its [[figure]] rows need --values")
    values = read_values(values_path)
    rows = []
    for figure in figures:
        if not isinstance(figure.get("row"), str) or not isinstance(figure.get("label"), str):
            raise DatasheetError(f"{description['name']}: a [[figure]] needs a row and a label")
        found = []
        for corner in corners:
            key = (figure["row"], corner.name)
            if key not in values:
                raise DatasheetError(f"{values_path}: no value of {key[0]} at {key[1]}")
            value, unit, number = values[key]
            if unit != "ns":
                raise DatasheetError(f"{values_path} line {number}: {key[0]} is not in ns")
            found.append(value)
        rows.append((figure["label"], found))
    return rows


def timing_section(description, corners, values_path=None):
    name = description["name"]
    typical_rows, slow_rows = (timing_rows(description, corner) for corner in corners)
    if [label for label, _ in typical_rows] != [label for label, _ in slow_rows]:
        raise DatasheetError(f"{name}: the typical and slow libraries have different arcs")
    rows = [[label, f"{typical_value:.3f}", f"{slow_value:.3f}"]
            for (label, typical_value), (_, slow_value) in zip(typical_rows, slow_rows)]
    intro = (f"The figures below are the Liberty's table entries at an input slew of {SLEW:g} ns "
             f"and a load of {LOAD * 1000:g} fF.")
    if register(corners[0].cell, corners[0].pins, name) is not None:
        intro += (" Setup and hold take the larger of the rising and falling data edge, with "
                  f"{CONSTRAINT_POINT[0]:g} ns on both pins.")
    benched = figure_rows(description, corners, values_path)
    if benched:
        names = " and ".join(figure["row"] for figure in description["figure"])
        intro += (" The last rows are not Liberty's. signoff sim prints them from the cell's "
                  f"own benches on the extracted netlist, as the spec rows {names}.")
        rows += [[label, f"{typical:.3f}", f"{slow:.3f}"] for label, (typical, slow) in benched]
    return [intro, "", *table(["Figure"] + [f"{corner.label} (ns)" for corner in corners], rows)]


def leakage_section(name, corners):
    rows = []
    for corner in corners:
        leakage = attribute(corner.cell, "cell_leakage_power", name)
        if not isinstance(leakage, (int, float)):
            raise DatasheetError(f"{name}: library {corner.library} gives no cell_leakage_power")
        # a tie's bound is far under a hundredth of a pW
        rows.append([corner.label, f"{leakage:.2f}" if leakage >= 0.01 else f"{leakage:.2g}"])
    return ["The leakage below is the Liberty's cell leakage power.", "",
            *table(["Corner", "Leakage (pW)"], rows)]


def run_lines(typical, slow):
    """The run named in each library's comment, quoted as the library gives it."""
    if typical.comment == slow.comment:
        return [f"The typical library {typical.library} and the slow library {slow.library} "
                "name the run that made their figures in the same comment:", "",
                f"> {typical.comment}"]
    return [f"The typical library {typical.library} names the run that made its figures thus:",
            "", f"> {typical.comment}", "",
            f"The slow library {slow.library} names its run thus:", "", f"> {slow.comment}"]


# ---------------------------------------------------------------- sheet
def datasheet(description_path, typical_path, slow_path, gds, markdown_path, picture_path=None,
              values_path=None, lef_paths=()):
    """Markdown text of one cell's datasheet; the layout picture is written as well."""
    # The Liberty and LEF readers are other scripts', which raise their own error classes.
    try:
        description = read_description(description_path)
        paths = (description_path, typical_path, slow_path, gds, markdown_path, picture_path)
        if description.get("row", True) is False:
            return compose_bank(description, *paths, lef_paths)
        return compose(description, *paths, values_path)
    except (VerilogError, TemplateError, AreaError) as error:
        raise DatasheetError(str(error)) from None


def read_corners(description, typical_path, slow_path):
    return [read_corner("tt", typical_path, description),
            read_corner("ss", slow_path, description)]


def layout_section(gds, name, markdown_path, picture_path, width, scale=PICTURE_SCALE):
    picture_path = picture_path or Path(markdown_path).parent / f"{name}.png"
    draw_picture(gds, name, picture_path, scale)
    link = Path(os.path.relpath(picture_path, Path(markdown_path).parent)).as_posix()
    return ("Layout", [
        f"The layout is drawn at every hierarchy level in the kit's layer colours, "
        f"{width:.2f} um wide.",
        "",
        f"![layout]({link})",
    ])


def page(description, sources, gds, corners, sections):
    """The sheet's text from its numbered sections."""
    function = description.get("function")
    text = [
        f"<!-- Generated by scripts/write_datasheet.py from "
        f"{', '.join(Path(path).name for path in sources)} and {Path(gds).name}. -->",
        "",
        f"# {description['name']}",
        "",
        f"{description['description']}. "
        + (f"Its function is `{function}`." if function else "It has no logic function."),
        "",
        *run_lines(*corners),
        "",
    ]
    for number, (title, lines) in enumerate(sections, 1):
        text += [f"## {number} {title}", "", *lines, ""]
    return "\n".join(text)


def compose(description, description_path, typical_path, slow_path, gds, markdown_path,
            picture_path, values_path):
    name = description["name"]
    summary, sites = description.get("description"), description.get("sites")
    if not isinstance(summary, str) or not isinstance(sites, int) or sites < 1:
        raise DatasheetError(f"{description_path}: needs a description and a whole number of sites")
    corners = read_corners(description, typical_path, slow_path)
    template = load()
    width, height = sites * template.site_width, template.height

    sections = [("Pins", pin_section(description, corners, sites)),
                ("Area", area_section(name, corners, sites, width, height))]
    inputs = [pin for pin in signal_pins(description) if pin["direction"] == "input"]
    if inputs:
        sections.append(("Timing", timing_section(description, corners, values_path)))
    if signal_pins(description):
        sections.append(("Leakage", leakage_section(name, corners)))
    sections.append(layout_section(gds, name, markdown_path, picture_path, width))
    return page(description, (description_path, typical_path, slow_path), gds, corners, sections)


def compose_bank(description, description_path, typical_path, slow_path, gds, markdown_path,
                 picture_path, lef_paths):
    name = description["name"]
    summary, bits, slice_name = (description.get(key) for key in ("description", "bits", "slice"))
    if not isinstance(summary, str) or type(bits) is not int or bits < 1 \
            or not isinstance(slice_name, str):
        raise DatasheetError(f"{description_path}: a bank needs a description, a whole number "
                             "of bits and the name of its slice")
    corners = read_corners(description, typical_path, slow_path)
    flop = register(corners[0].cell, corners[0].pins, name)
    if flop is None or flop.width != bits:
        raise DatasheetError(f"{name}: the typical library holds no register of the "
                             f"description's {bits} bits")

    lef_paths = list(lef_paths) or [Path(description_path).with_suffix(".lef"),
                                    ROOT / "cells" / slice_name / f"{slice_name}.lef"]
    sizes = {}
    for path in lef_paths:
        sizes |= macro_sizes(path)
    for macro in (name, slice_name):
        if macro not in sizes:
            raise DatasheetError(f"no MACRO {macro} in {', '.join(map(str, lef_paths))}")

    sections = [("Pins", bank_pin_section(description, corners)),
                ("Area", bank_area_section(description, corners, sizes[name], sizes[slice_name])),
                ("Timing", timing_section(description, corners)),
                ("Leakage", leakage_section(name, corners)),
                layout_section(gds, name, markdown_path, picture_path, sizes[name][0],
                               BANK_PICTURE_SCALE)]
    sources = (description_path, typical_path, slow_path, *lef_paths)
    return page(description, sources, gds, corners, sections)


def main(argv):
    options, arguments = {"--values": [], "--lef": []}, argv[1:]
    while len(arguments) > 1 and arguments[0] in options:
        options[arguments[0]].append(arguments[1])
        arguments = arguments[2:]
    if len(arguments) not in (5, 6) or len(options["--values"]) > 1:
        sys.exit(__doc__.strip())
    try:
        text = datasheet(*arguments[:5], arguments[5] if len(arguments) == 6 else None,
                         (options["--values"] or [None])[0], options["--lef"])
    except DatasheetError as error:
        sys.exit(f"write_datasheet: {error}")
    Path(arguments[4]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
