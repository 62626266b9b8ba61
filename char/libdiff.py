# ============================================================================
# libdiff.py                Liberty files compared table by table
# ============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

# Every kind and its bound: a change passes if it is within the share of the
# old value, or within the absolute bound (ns) where one is given.
BOUNDS = {
    "delay":       (0.01, 0.002),
    "slew":        (0.01, 0.002),
    "setup":       (0.01, 0.002),
    "hold":        (0.01, 0.002),
    "pulse width": (0.01, 0.002),
    "capacitance": (0.01, None),
    "leakage":     (0.01, None),
    "energy":      (0.01, None),
}
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew",
          "fall_transition": "slew", "rise_power": "energy", "fall_power": "energy"}
CONSTRAINTS = {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "pulse width"}
PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")
FIXED = ("area", "max_capacitance")


class LibdiffError(RuntimeError):
    """Two files that cannot be compared value by value."""


@dataclass
class Change:
    kind: str
    where: str
    old: float
    new: float

    @property
    def difference(self):
        return abs(self.new - self.old)

    @property
    def relative(self):
        if self.old == 0:
            return 0.0 if self.new == 0 else float("inf")
        return self.difference / abs(self.old)

    @property
    def share(self):
        """The change over its bound; at most 1 passes."""
        relative, absolute = BOUNDS[self.kind]
        allowed = relative * abs(self.old)
        if absolute is not None:
            allowed = max(allowed, absolute)
        if allowed == 0:
            return 0.0 if self.difference == 0 else float("inf")
        return self.difference / allowed


# ---------------------------------------------------------------- reading
def read(path):
    """The library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibdiffError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise LibdiffError(f"{path}: not Liberty ({str(error).splitlines()[0][:120]})") from None
    if library.group_name != "library":
        raise LibdiffError(f"{path}: the top group is {library.group_name}, not library")
    unit = str(attribute(library, "time_unit")).strip('"')
    if unit != "1ns":
        raise LibdiffError(f"{path}: time_unit is {unit}, not 1ns")
    return library


def number(value, where):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibdiffError(f"{where}: {value!r} is not a number") from None


def array(group, where):
    try:
        values = np.array(group.get_array("values"), dtype=float)
        indices = [np.array(group.get_array(f"index_{k}"), dtype=float).ravel()
                   for k in (1, 2) if group.get(f"index_{k}") is not None]
    except (TypeError, ValueError, AttributeError) as error:
        raise LibdiffError(f"{where}: the table cannot be read ({error})") from None
    if not indices:
        raise LibdiffError(f"{where}: the table has no index_1")
    shape = tuple(len(index) for index in indices)
    if values.size != int(np.prod(shape)):
        raise LibdiffError(f"{where}: {values.size} values for indices of {shape}")
    return values.reshape(shape), indices


def attribute(group, name):
    for item in group.attributes:
        if item.name == name:
            return item.value
    return None


def timing_label(group):
    parts = [f"{name}={str(attribute(group, name)).strip(chr(34))}"
             for name in ("related_pin", "timing_type", "when") if attribute(group, name)]
    return ",".join(parts) or "-"


def figures(library):
    """{(kind, place): (value array, indices)} of every compared figure, and
    {place: value} of the figures that must not move at all."""
    found, fixed = {}, {}

    def add(kind, place, values, indices=()):
        if place in found:
            raise LibdiffError(f"{place} appears twice")
        found[place] = (kind, values, indices)

    for cell in library.get_groups("cell"):
        name = cell.args[0] if cell.args else "?"
        for key in FIXED:
            if attribute(cell, key) is not None:
                fixed[f"{name}/{key}"] = number(attribute(cell, key), f"{name}/{key}")
        if attribute(cell, "cell_leakage_power") is not None:
            add("leakage", f"{name}/cell_leakage_power",
                np.array([number(attribute(cell, "cell_leakage_power"), name)]))
        for group in cell.get_groups("leakage_power"):
            when = str(attribute(group, "when")).strip('"')
            add("leakage", f"{name}/leakage_power[{when}]",
                np.array([number(attribute(group, "value"), f"{name} leakage {when}")]))
        # a bank's buses carry their own timing and power, as pins do
        for pin in [*cell.get_groups("pin"), *cell.get_groups("bus")]:
            place = f"{name}/{pin.args[0]}"
            for key in PIN_FIGURES:
                if attribute(pin, key) is not None:
                    add("capacitance", f"{place}/{key}",
                        np.array([number(attribute(pin, key), f"{place}/{key}")]))
            if attribute(pin, "max_capacitance") is not None:
                fixed[f"{place}/max_capacitance"] = number(attribute(pin, "max_capacitance"), place)
            for timing in pin.get_groups("timing"):
                label = f"{place}/timing[{timing_label(timing)}]"
                kind_of = CONSTRAINTS.get(str(attribute(timing, "timing_type")))
                for table in timing.groups:
                    where = f"{label}/{table.group_name}"
                    if table.group_name in ("rise_constraint", "fall_constraint") and kind_of:
                        add(kind_of, where, *array(table, where))
                    elif table.group_name in TABLES:
                        add(TABLES[table.group_name], where, *array(table, where))
                    else:
                        raise LibdiffError(f"{where}: a table of no known kind")
            for power in pin.get_groups("internal_power"):
                label = f"{place}/internal_power[{timing_label(power)}]"
                for table in power.groups:
                    where = f"{label}/{table.group_name}"
                    if TABLES.get(table.group_name) != "energy":
                        raise LibdiffError(f"{where}: a power table of no known kind")
                    add("energy", where, *array(table, where))
    if not found:
        raise LibdiffError("the library holds no figure to compare")
    return found, fixed


# ---------------------------------------------------------------- comparing
def compare(old_library, new_library):
    """[Change] of every compared value; raises where the files differ in shape."""
    old, old_fixed = figures(old_library)
    new, new_fixed = figures(new_library)
    for place in sorted(set(old) ^ set(new)):
        side = "new" if place in old else "old"
        raise LibdiffError(f"{place} is missing from the {side} file")
    for place in sorted(set(old_fixed) | set(new_fixed)):
        if old_fixed.get(place) != new_fixed.get(place):
            raise LibdiffError(f"{place} is {old_fixed.get(place)} in the old file and "
                               f"{new_fixed.get(place)} in the new one")
    changes = []
    for place in sorted(old):
        kind, old_values, old_indices = old[place]
        _, new_values, new_indices = new[place]
        if old_values.shape != new_values.shape or any(
                not np.array_equal(a, b) for a, b in zip(old_indices, new_indices)):
            raise LibdiffError(f"{place}: the tables have other indices")
        for position in np.ndindex(old_values.shape):
            at = place + ("" if old_values.size == 1 else str(list(position)))
            changes.append(Change(kind, at, float(old_values[position]),
                                  float(new_values[position])))
    return changes


def summary(changes):
    """{kind: (count, largest difference, largest relative, worst share, [out of bound])}."""
    result = {}
    for kind in BOUNDS:
        mine = [change for change in changes if change.kind == kind]
        if not mine:
            continue
        result[kind] = (len(mine), max(mine, key=lambda change: change.difference),
                        max(mine, key=lambda change: change.relative),
                        max(mine, key=lambda change: change.share),
                        [change for change in mine if change.share > 1])
    return result


def bound_text(kind):
    relative, absolute = BOUNDS[kind]
    return f"{relative:.0%}" + ("" if absolute is None else f" or {absolute * 1000:g} ps")


def difference_text(change):
    if BOUNDS[change.kind][1] is None:
        return f"{change.relative:.3%}"
    return f"{change.difference * 1000:.2f} ps ({change.relative:.2%})"


def report(changes, old_name, new_name):
    lines = [f"Old file {old_name}, new file {new_name}.", "",
             "| Kind | Values | Bound | Largest change | Largest relative change | "
             "Worst share of bound | Out of bound |",
             "|---|---|---|---|---|---|---|"]
    missed = []
    for kind, (count, largest, relative, worst, out) in summary(changes).items():
        lines.append(f"| {kind} | {count} | {bound_text(kind)} | {difference_text(largest)} | "
                     f"{relative.relative:.3%} | {worst.share:.2f} | {len(out)} |")
        missed += out
    lines.append("")
    for kind, (_, largest, relative, worst, _) in summary(changes).items():
        lines.append(f"- {kind}: largest change at {largest.where} ({largest.old:.6g} to "
                     f"{largest.new:.6g}), worst share at {worst.where}")
    for change in missed:
        lines.append(f"- OUT OF BOUND {change.kind} at {change.where}: {change.old:.6g} to "
                     f"{change.new:.6g}, {difference_text(change)}")
    return "\n".join(lines), missed


def main(argv):
    """python -m char.libdiff OLD.lib NEW.lib: exit 0 when every value is within its
    bound, 1 when some is not, 2 when the files cannot be compared."""
    if len(argv) != 3:
        print(main.__doc__, file=sys.stderr)
        return 2
    try:
        changes = compare(read(argv[1]), read(argv[2]))
    except LibdiffError as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 2
    text, missed = report(changes, argv[1], argv[2])
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
