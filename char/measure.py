# ============================================================================
# measure.py                crossings, slews, charge and searches
# ============================================================================

from pathlib import Path

import numpy as np

from . import grid
from .spice import CharError


def read_wrdata(path, names):
    """{name: array} of a wrdata file written with one scale and a header, the
    columns taken in the order of names (time first)."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CharError(f"{path}: cannot be read ({error.strerror})") from None
    header = lines[0].split()
    if len(header) != len(names) or not header or header[0] != "time":
        raise CharError(f"{path}: the header {header[:8]} does not hold {len(names)} vectors")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(names):
        raise CharError(f"{path}: {len(names)} columns expected in every row")
    if np.any(np.diff(data[:, 0]) < 0):
        raise CharError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_state(path):
    """{node: volts} at the last point of an ASCII raw file, for the circuit's own
    nodes (a device's inner nodes, named with '#', are left to the solver)."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CharError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split()[-1])
        first = lines.index("Variables:") + 1
        variables = [lines[first + k].split() for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(word) for word in words]
    except (StopIteration, ValueError, IndexError):
        raise CharError(f"{path}: not an ASCII raw file") from None
    if points < 1 or len(values) != points * (count + 1) or variables[0][1] != "time":
        raise CharError(f"{path}: {len(values)} numbers for {points} points of {count} vectors")
    last = values[-count:]
    state = {}
    for (_, name, kind, *_), volts in zip(variables, last):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            state[name[2:-1]] = volts
    if not state:
        raise CharError(f"{path}: no node voltage")
    return state


def crossing(time, values, level, edge, after=None):
    """Time of the first crossing of level in the sense of edge ('rise' or 'fall') after a time."""
    if edge not in ("rise", "fall"):
        raise CharError(f"edge must be rise or fall, not {edge!r}")
    start = 0 if after is None else int(np.searchsorted(time, after))
    below = values[start:] < level
    steps = np.flatnonzero(below[:-1] & ~below[1:]) if edge == "rise" else \
        np.flatnonzero(~below[:-1] & below[1:])
    if not len(steps):
        raise CharError(f"the waveform never {edge}s through {level:.4g}"
                        + ("" if after is None else f" after {after:.4g} s"))
    k = start + steps[0]
    t0, t1, v0, v1 = time[k], time[k + 1], values[k], values[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transition(time, values, low, high, edge, after=None):
    """20 to 80 % time of the first edge after a time, with low and high the rails."""
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    if edge == "rise":
        start = crossing(time, values, lower, "rise", after)
        return crossing(time, values, upper, "rise", start) - start
    start = crossing(time, values, upper, "fall", after)
    return crossing(time, values, lower, "fall", start) - start


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    slack = 1e-6 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise CharError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def settled(time, values, at, level, swing, share=0.1):
    """Raise unless the waveform is within share of the swing of level at a time."""
    value = float(np.interp(at, time, values))
    if abs(value - level) > share * swing:
        raise CharError(f"the output is {value:.3f} V at {at:.4g} s, not settled at {level:.3f} V")


def greatest(values):
    """The largest of several figures; an empty or unmeasured set is an error."""
    values = list(values)
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise CharError("a figure to pick from is missing")
    return max(values)


def least(values):
    """The smallest of several figures; an empty or unmeasured set is an error."""
    return -greatest(-value if value is not None else None for value in values)


# ---------------------------------------------------------------- searches
def bisect(passes, low, high, steps):
    """Least passing value between a failing low and a passing high end, in a fixed step count.

    Both ends are tried first, so a search whose bracket does not hold its
    answer fails instead of returning an end.
    """
    if not high > low or steps < 1:
        raise CharError(f"bracket {low} to {high} in {steps} steps is no search")
    if not passes(high):
        raise CharError(f"the search fails at its high end, {high:.4g}")
    if passes(low):
        raise CharError(f"the search passes at its low end, {low:.4g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def narrowed(prior, low, high, steps, width):
    """(a, b, width) of a bracket of 2**width steps of the full bisection's grid,
    aligned on it and centred on prior, inside low to high.

    A bisection of width steps from a to b ends on the same grid point as the
    full one of steps from low to high wherever the answer lies inside it and
    the pass is monotonic there.
    """
    if not 0 < width < steps or not high > low:
        raise CharError(f"a bracket of {width} of {steps} steps is no narrowing")
    step = (high - low) / 2 ** steps
    index = int(np.floor((prior - low) / step)) - 2 ** (width - 1)
    index = min(max(index, 0), 2 ** steps - 2 ** width)
    return low + index * step, low + (index + 2 ** width) * step, width


def replay(rows, low, high):
    """The bracket that the printed steps leave from low to high."""
    for value, passed in rows:
        middle = (low + high) / 2
        # ngspice prints six digits, and steps from the printed values
        if abs(value - middle) > 1e-5 * abs(middle) + 1e-3 * (high - low):
            raise CharError(f"step at {value:.6g} is not the middle of {low:.6g} to {high:.6g}")
        if passed:
            high = value
        else:
            low = value
    return high


def search_log(rows, steps, narrow=None, check=None):
    """Replay the 'value pass' rows an ngspice bisection printed; return its answer.

    rows: [(value, passed)], the high end first, then the low end, then each
    step.  The replay must narrow the bracket exactly as bisect() does.  With
    narrow (a, b, width), width steps from a to b follow the high end; where
    some of them passed and some failed the answer lies between, and otherwise
    the low end and the whole search follow.  With check, one trial at check
    follows the high end; where it passed, check is the answer, and otherwise
    the rest follows as without it.
    """
    if check is not None:
        if len(rows) < 2:
            raise CharError(f"the checked search printed {len(rows)} steps, not at least 2")
        if not rows[0][1]:
            raise CharError(f"the search fails at its high end, {rows[0][0]:.4g}")
        value, passed = rows[1]
        if abs(value - check) > 1e-5 * abs(check) + 1e-15:
            raise CharError(f"the check ran at {value:.6g}, not at {check:.6g}")
        if passed:
            if len(rows) != 2:
                raise CharError(f"the passed check printed {len(rows)} steps, not 2")
            return check
        rows = [rows[0]] + rows[2:]
    if narrow is not None:
        a, b, width = narrow
        if len(rows) < width + 1:
            raise CharError(f"the search printed {len(rows)} steps, not at least {width + 1}")
        if not rows[0][1]:
            raise CharError(f"the search fails at its high end, {rows[0][0]:.4g}")
        inside = rows[1:width + 1]
        answer = replay(inside, a, b)
        if 0 < sum(passed for _, passed in inside) < width:
            if len(rows) != width + 1:
                raise CharError(f"the narrowed search printed {len(rows)} steps, not {width + 1}")
            return answer
        rows = [rows[0]] + rows[width + 1:]
    if len(rows) != steps + 2:
        raise CharError(f"the search printed {len(rows)} steps, not {steps + 2}")
    (high, high_passed), (low, low_passed) = rows[0], rows[1]
    if not high_passed:
        raise CharError(f"the search fails at its high end, {high:.4g}")
    if low_passed:
        raise CharError(f"the search passes at its low end, {low:.4g}")
    return replay(rows[2:], low, high)


def refine_log(rows, found, high, unit, inward=True, moves=grid.REFINE_MOVES):
    """Replay the 'value pass' rows of refine_block(); return the least passing
    gap one unit over a failing one, both at the fine step.

    rows: the high end, then found (the answer at the coarse step), then the
    moves from found by 1, 2, 4 ... units, out where found failed and in where
    it passed and inward is set, then the halvings down to one unit.  Without
    inward a passing found is the answer.
    """
    rows = list(rows)

    def take(expected, what):
        if not rows:
            raise CharError(f"the refine printed no row for {what} at {expected:.6g}")
        value, passed = rows.pop(0)
        if abs(value - expected) > 1e-5 * abs(expected) + 1e-3 * unit:
            raise CharError(f"the refine ran {what} at {value:.6g}, not at {expected:.6g}")
        return passed

    if not unit > 0:
        raise CharError(f"a refine on a grid of {unit}")
    if not take(high, "its high end"):
        raise CharError(f"the search fails at its high end, {high:.4g}, at the fine step")
    top = bottom = found
    span, moved = unit, 0
    if take(found, "the coarse answer"):
        settled = not inward
        while not settled and moved < moves:
            gap = top - span
            if take(gap, "a move in"):
                top, span = gap, 2 * span
            else:
                bottom, settled = gap, True
            moved += 1
    else:
        settled = False
        while not settled and moved < moves:
            gap = bottom + span
            if take(gap, "a move out"):
                top, settled = gap, True
            else:
                bottom, span = gap, 2 * span
            moved += 1
    if not settled:
        raise CharError(f"the refine moved {moves} times from {found:.6g} and found no "
                        "passing gap beside a failing one")
    while top - bottom > 1.5 * unit:
        middle = (bottom + top) / 2
        if take(middle, "a halving"):
            top = middle
        else:
            bottom = middle
    if rows:
        raise CharError(f"the refine printed {len(rows)} rows past its answer")
    return top
