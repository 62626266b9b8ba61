# ============================================================================
# def2gds.py                block GDS from its DEF and cell GDS
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
DESIGN = re.compile(r"^\s*DESIGN\s+(\S+)\s*;", re.M)
SECTION = re.compile(r"^\s*COMPONENTS\s+(\d+)\s*;\s*\n(.*?)^\s*END\s+COMPONENTS\b", re.M | re.S)
COMPONENT = re.compile(r"- (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED) "
                       r"\( -?\d+ -?\d+ \) (?:N|S|E|W|FN|FS|FE|FW) ;")
MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.M)
ROW = re.compile(r"ROW \S+ \S+ -?\d+ -?\d+ (?:N|S|E|W|FN|FS|FE|FW) DO \d+ BY \d+ "
                 r"(?:STEP -?\d+ -?\d+ )?;")


class BlockError(RuntimeError):
    """A DEF or cell layout that cannot give a whole block."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockError(f"{path}: cannot be read ({error.strerror})") from None


def components(path):
    """Design name and the macro of every component, each line checked."""
    text = read_text(path)
    design = DESIGN.search(text)
    section = SECTION.search(text)
    if design is None or section is None:
        raise BlockError(f"{path}: needs a DESIGN and a COMPONENTS section")

    # KLayout takes a row of unknown orientation without a word
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip().startswith("ROW ") and ROW.fullmatch(" ".join(line.split())) is None:
            raise BlockError(f"{path}:{number}: row line does not parse: {line.strip()}")

    # KLayout drops a component whose placement keyword is misspelt, so every
    # line is matched here before the reader sees it.
    first = text.count("\n", 0, section.start(2)) + 1
    macros = []
    for number, line in enumerate(section[2].splitlines(), first):
        if not line.strip():
            continue
        match = COMPONENT.fullmatch(" ".join(line.split()))
        if match is None:
            raise BlockError(f"{path}:{number}: component line does not parse: {line.strip()}")
        macros.append(match[2])
    if len(macros) != int(section[1]):
        raise BlockError(f"{path}: COMPONENTS {section[1]} announced, {len(macros)} found")
    return design[1], macros


def cell_boxes(paths):
    """{cell name: bounding box in um} of the top cells of the cell GDS."""
    boxes = {}
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise BlockError(f"{path}: cannot be read as GDS ({error})") from None
        for cell in layout.top_cells():
            boxes.setdefault(cell.name, cell.dbbox())
    return boxes


def block(def_path, lefs, gds, map_file):
    design, macros = components(def_path)
    for path in [*lefs, *gds, map_file]:
        if not Path(path).is_file():
            raise BlockError(f"{path}: no such file")

    # A macro missing from the LEF is placed as a dummy of no size, so a
    # flipped instance lands a whole row away from its site.
    boxes = cell_boxes(gds)
    abstracts = set()
    for path in lefs:
        abstracts.update(MACRO.findall(read_text(path)))
    for macro in sorted(set(macros)):
        if macro not in boxes:
            raise BlockError(f"no GDS given for cell {macro}")
        if macro not in abstracts:
            raise BlockError(f"no LEF given for cell {macro}")

    # reader setup, GDS for every macro
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds]
    config.macro_resolution_mode = 2
    config.map_file = str(Path(map_file).resolve())

    # The reader would otherwise also take every LEF beside the DEF.
    config.read_lef_with_def = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise BlockError(str(error)) from None

    # result checks
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [design]:
        raise BlockError(f"{def_path}: top cells {tops}, expected the DESIGN {design}")
    placed = 0
    for instance in layout.cell(design).each_inst():
        cell = instance.cell
        if cell.name not in boxes:
            continue
        if cell.dbbox().empty() or cell.dbbox() != boxes[cell.name]:
            raise BlockError(f"{cell.name}: placed cell does not hold its GDS layout")
        placed += 1
    if placed != len(macros):
        raise BlockError(f"{def_path}: {placed} cells placed of {len(macros)} components")
    return layout


def main(argv):
    parser = argparse.ArgumentParser(prog="def2gds.py")
    parser.add_argument("def_path", metavar="BLOCK.def")
    parser.add_argument("out", metavar="OUT.gds")
    parser.add_argument("--lef", action="append", required=True, metavar="LEF",
                        help="technology LEF first, then the site and cell LEF")
    parser.add_argument("--gds", action="append", required=True, metavar="CELL.gds")
    parser.add_argument("--map", metavar="LAYER.map",
                        help="layer map (default: the kit's, under $PDK_ROOT)")
    args = parser.parse_args(argv[1:])

    try:
        map_file = args.map
        if map_file is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise BlockError("PDK_ROOT is not set and no --map was given")
            map_file = Path(root) / KIT_MAP
        layout = block(args.def_path, args.lef, args.gds, map_file)

        # written beside the target first, so a failed write leaves no GDS
        out = Path(args.out)
        partial = out.with_name(out.name + ".part")
        save = db.SaveLayoutOptions()
        save.format = "GDS2"
        try:
            layout.write(str(partial), save)
        except RuntimeError as error:
            partial.unlink(missing_ok=True)
            raise BlockError(f"{out}: cannot be written ({error})") from None
        os.replace(partial, out)
    except BlockError as error:
        sys.exit(f"def2gds: {error}")


if __name__ == "__main__":
    main(sys.argv)
