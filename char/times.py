# ============================================================================
# times.py                  CPU time of make char by kind and corner
# ============================================================================

import json
import sys
from pathlib import Path

from .spice import ROOT, CharError, corners

KINDS = ("tables", "setup", "hold", "pulse width", "histories", "leakage")


def gather(cells, folder):
    """{(cell, corner): {kind: CPU seconds}} and {(cell, corner): wall seconds}."""
    shares, walls = {}, {}
    for cell in cells:
        for corner in corners():
            path = Path(folder) / f"{cell}.{corner}.json"
            try:
                figures = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise CharError(f"{path}: {error}") from None
            if figures.get("kind") == "passive":
                continue
            cpu, wall = figures.get("cpu"), figures.get("wall")
            if not isinstance(cpu, dict) or not cpu or not isinstance(wall, (int, float)):
                raise CharError(f"{path}: no CPU or wall time of its runs")
            unknown = set(cpu) - set(KINDS)
            if unknown:
                raise CharError(f"{path}: unknown kinds of run {sorted(unknown)}")
            shares[(cell, corner)] = {kind: float(cpu.get(kind, 0.0)) for kind in KINDS}
            walls[(cell, corner)] = float(wall)
    if not shares:
        raise CharError("no characterised cell to time")
    return shares, walls


def table(shares, walls):
    """Markdown rows: CPU-minutes of each kind at each corner, then each cell."""
    names = sorted({corner for _, corner in shares}, key=list(corners()).index)
    lines = ["| Kind of run | " + " | ".join(names) + " | Both |",
             "|---|" + "---|" * (len(names) + 1)]

    def row(label, pick):
        values = [sum(pick(key) for key in shares if key[1] == name) / 60 for name in names]
        lines.append(f"| {label} | " + " | ".join(f"{value:.2f}" for value in values)
                     + f" | {sum(values):.2f} |")

    for kind in KINDS:
        row(kind, lambda key, kind=kind: shares[key][kind])
    row("**all kinds**", lambda key: sum(shares[key].values()))
    for cell in dict.fromkeys(cell for cell, _ in shares):
        row(cell, lambda key, cell=cell: sum(shares[key].values()) if key[0] == cell else 0)
    wall = sum(walls.values())
    lines.append("")
    lines.append(f"Wall time of the characterisation runs: {wall / 60:.2f} minutes.")
    return "\n".join(lines)


def main(argv):
    """python -m char.times CELL [CELL ...]: CPU-minutes of build/char by kind and corner."""
    if len(argv) < 2:
        sys.exit(main.__doc__)
    try:
        print(table(*gather(argv[1:], ROOT / "build" / "char")))
    except CharError as error:
        sys.exit(f"char.times: {error}")


if __name__ == "__main__":
    main(sys.argv)
