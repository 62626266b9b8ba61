# ============================================================================
# count_devices.py          transistor count of the hand-written schematics
# ============================================================================
"""Usage: count_devices.py OUT.md CELL [CELL ...]

Counts the sg13_hv_nmos and sg13_hv_pmos devices of cells/CELL/CELL.spice
and sets them beside the counts in the cell description, where the
flip-flops also carry the count of the feedback recovery FF paper (Table I).
"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_CELL = "sg13g2_dfrbpq_1"
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


class NetlistError(RuntimeError):
    """A schematic or description that cannot be counted."""


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def count(path, models=MODELS):
    """{subcircuit: {model: devices}} of a SPICE or CDL file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from None
    return count_text(text, path, models)


def count_text(text, path, models):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .SUBCKT {words[1:2]} inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}: a .SUBCKT line has no name")
            current = words[1]
            found[current] = dict.fromkeys(models, 0)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ENDS with no .SUBCKT")
            current = None
        elif keyword[0] in "mx":
            if current is None:
                raise NetlistError(f"{path}: device {words[0]} outside a subcircuit")
            if len(words) < 6:
                raise NetlistError(f"{path}: {words[0]} has too few fields for a MOSFET")
            model = words[5]
            if model not in models:
                raise NetlistError(f"{path}: {words[0]} is a {model}, not one of {', '.join(models)}")
            found[current][model] += 1
        elif keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"{path}: cannot read '{line[:40]}'")
    if current is not None:
        raise NetlistError(f"{path}: {current} has no .ENDS")
    if not found:
        raise NetlistError(f"{path}: no .SUBCKT")
    return found


def kit_count(path, cell):
    """Transistors of one subcircuit of the kit's CDL, which holds other devices too."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from None
    block, inside = [], False
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            block.append(line)
            if words and words[0].lower() == ".ends":
                break
    if not block:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return sum(count_text("\n".join(block) + "\n", f"{path} {cell}", KIT_MODELS)[cell].values())


def cell_counts(cell, root=ROOT):
    """(schematic count, description count, paper count or None) of one cell."""
    drawn, described, paper, _ = counts_and_reason(cell, root)
    return drawn, described, paper


def counts_and_reason(cell, root=ROOT):
    """cell_counts and the description's reason for a count off the paper's, or None."""
    folder = root / "cells" / cell
    subcircuits = count(folder / f"{cell}.spice")
    if cell not in subcircuits:
        raise NetlistError(f"{cell}.spice has no subcircuit {cell}")
    try:
        description = tomllib.loads((folder / f"{cell}.toml").read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"{cell}.toml: {error}") from None
    if not isinstance(description.get("transistors"), int):
        raise NetlistError(f"{cell}.toml: transistors must be a whole number")
    reason = description.get("paper_count_reason")
    if reason is not None and (not isinstance(reason, str) or not reason.strip()):
        raise NetlistError(f"{cell}.toml: paper_count_reason must be a sentence")
    return (sum(subcircuits[cell].values()), description["transistors"],
            description.get("paper_count"), reason)


def report(cells, root=ROOT, kit=None):
    """Table rows and mismatches; flip-flops are set beside kit, the kit cell's count.
    A count off the paper's is a mismatch unless the description gives the reason,
    and then it is listed in reasons."""
    rows = ["| Cell | Schematic | Description | Paper | To " + KIT_CELL + " |",
            "|---|---|---|---|---|"]
    wrong, reasons = [], []
    for cell in cells:
        drawn, described, paper, reason = counts_and_reason(cell, root)
        off_paper = paper is not None and drawn != paper
        if reason is not None and not off_paper:
            wrong.append(f"{cell}: a reason is given, but the schematic holds the paper's {paper}")
        if drawn != described or (off_paper and reason is None):
            wrong.append(f"{cell}: schematic {drawn}, description {described}, paper {paper}")
        if off_paper and reason is not None:
            reasons.append(f"{cell} holds {drawn} against the paper's {paper}. {reason.strip()}")
        ratio = "" if paper is None or kit is None else f"{drawn / kit:.2f}"
        rows.append(f"| {cell} | {drawn} | {described} | {'' if paper is None else paper} "
                    f"| {ratio} |")
    return rows, wrong, reasons


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__.strip())
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("count_devices: PDK_ROOT is not set, so the kit's CDL cannot be read")
    try:
        kit = kit_count(Path(pdk) / KIT_CDL, KIT_CELL)
        rows, wrong, reasons = report(argv[2:], kit=kit)
    except NetlistError as error:
        sys.exit(f"count_devices: {error}")
    if wrong:
        sys.exit("count_devices: counts differ\n  " + "\n  ".join(wrong))
    text = [
        "<!-- Generated by scripts/count_devices.py from the schematics (make reports). -->",
        "",
        "# Transistor count",
        "",
        "The table counts the sg13_hv_nmos and sg13_hv_pmos devices of each hand-written",
        "schematic. The paper column is Table I of the feedback recovery FF paper",
        "(Radiation-hardened flip-flops with small area and delay overheads in a 65 nm",
        f"FDSOI process). The flip-flops are also set beside the kit's {KIT_CELL}, a 1.2 V",
        f"flip-flop with reset, which holds {kit} sg13_lv_nmos and sg13_lv_pmos devices in",
        "the kit's CDL. Counts were made by `make reports`.",
        "",
        *rows,
        "",
    ]
    if reasons:
        text += ["Counts that differ from the paper's are given below with their reasons.", ""]
        text += [f"- {reason}" for reason in reasons] + [""]
    Path(argv[1]).write_text("\n".join(text))


if __name__ == "__main__":
    main(sys.argv)
