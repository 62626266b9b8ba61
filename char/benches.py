# ============================================================================
# benches.py                ngspice decks of the characteriser
# ============================================================================
"""Each function returns the text of one deck, or for a search the two decks of
a Search.  Times are in ns unless the name says otherwise, and every deck runs
from its own folder."""

from collections.abc import Callable
from dataclasses import dataclass

from . import grid
from .spice import CharError, header


def ramp(slew):
    """Full 0 to 100 % time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / (grid.UPPER - grid.LOWER)


def step_limit(slew):
    """Largest time step (ns): a tenth of the ramp, kept between 2 and 50 ps."""
    return min(max(ramp(slew) / 10, 0.002), 0.05)


def fine_limit(limit):
    """Step limit (ns) of a search's history runs and of the trials that take its answer."""
    return min(limit, grid.FINE_STEP)


def at_share(deck, share):
    """The deck with every run at the fine step limit moved to share of it."""
    fine = f"{grid.FINE_STEP:.6g}n"
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] == "tran" and words[-1] == fine:
            line = " ".join(words[:-1] + [f"{grid.FINE_STEP * share:.6g}n"])
        lines.append(line)
    return "\n".join(lines) + ("\n" if deck.endswith("\n") else "")


def pwl(events, vdd, start=0):
    """PWL text of a digital wave: events are (time of the ramp's start, level, ramp)."""
    points = [(0.0, start * vdd)]
    level = start
    for time, new, full in events:
        if new == level:
            continue
        points += [(time, level * vdd), (time + full, new * vdd)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def instance(cell):
    return f"xdut {' '.join(cell.port_node(port) for port in cell.ports)} {cell.name}"


def preamble(cell, corner, title):
    return "\n".join([
        f"* {cell.name} {title} at {corner.name}",
        header(corner),
        f".include {cell.netlist}",
        # gear integration, because trapezoidal steps ring on the supply current;
        # KLU factors a bank's matrix about a tenth faster than Sparse 1.3
        ".option method=gear klu" if cell.bits else ".option method=gear",
        f"vdd VDD 0 {corner.vdd}",
        "vss VSS 0 0",
        instance(cell),
    ])


def probes(cell, inputs):
    nodes = [f"v({pin.lower()})" for pin in cell.inputs] + [f"v({node})" for node in cell.output_nodes]
    return " ".join(nodes + ["i(vdd)"] + [f"i(v{pin.lower()})" for pin in inputs])


def vector_names(cell, inputs):
    return (["time"] + [pin.lower() for pin in cell.inputs] + cell.output_nodes + ["ivdd"]
            + [f"i{pin.lower()}" for pin in inputs])


def suffixes(cell):
    """Name endings of the load capacitors and search references, one per output bit."""
    nodes = cell.output_nodes
    return [""] if len(nodes) == 1 else [f"_{bit}" for bit in range(len(nodes))]


def load_lines(cell, value):
    """A capacitor of value (text with its unit) on every output bit."""
    return [f"cl{suffix} {node} 0 {value}" for suffix, node in zip(suffixes(cell), cell.output_nodes)]


def alter_lines(cell, value):
    return [f"alter cl{suffix} = {value}" for suffix in suffixes(cell)]


# ---------------------------------------------------------------- combinational
def combinational(cell, corner, pin, side, slew, settle):
    """One input rising then falling, at one slew, for every load of the grid."""
    full = ramp(slew)
    half = round(full + settle, 3)
    first, second = 0.5, 0.5 + half
    stop = second + half
    lines = [preamble(cell, corner, f"{pin} arcs at slew {slew} ns")]
    lines.append(f"v{pin.lower()} {pin} 0 {pwl([(first, 1, full), (second, 0, full)], corner.vdd)}")
    for other, level in side.items():
        lines.append(f"v{other.lower()} {other} 0 {level * corner.vdd}")
    output = cell.outputs[0]
    lines += [f"cl {output} 0 {grid.LOADS[0]}p", ".control"]
    # a gate's own edge at light load is far quicker than its input ramp
    limit = min(step_limit(slew), grid.GATE_STEP)
    for k, load in enumerate(grid.LOADS):
        lines += [f"alter cl = {load}p", f"tran 1p {stop:.9g}n 0 {limit:.6g}n",
                  f"wrdata point{k} {probes(cell, [pin])}"]
    lines += [".endc", ".end", ""]
    times = {"first": first, "second": second, "stop": stop}
    return "\n".join(lines), times


# ---------------------------------------------------------------- flip-flop
def register_sequence(windows, full, data_full):
    """(D events, CLK events, start of each window) of a table run of a flip-flop.

    The windows (ns) hold, in order: a pulse that stores 0, D rising, the edge
    that moves Q up, the clock falling, D falling and the edge that moves Q
    down; a full run then adds a pulse with no change of Q, whose clock edges
    give the clock pin's energy, with D rising and falling while the clock is
    high, which give the D pin's energy at CLK = 1.
    """
    start = [0.5]
    for length in windows[:-1]:
        start.append(start[-1] + length)
    clock = [(start[0], 1, full), (start[1], 0, full), (start[3], 1, full), (start[4], 0, full),
             (start[6], 1, full)]
    data = [(start[2], 1, data_full), (start[5], 0, data_full)]
    if len(windows) == 12:
        clock += [(start[7], 0, full), (start[8], 1, full), (start[11], 0, full)]
        data += [(start[9], 1, data_full), (start[10], 0, data_full)]
    elif len(windows) != 7:
        raise CharError(f"a table run has 7 or 12 windows, not {len(windows)}")
    return data, clock, start


def register_windows(half, full, full_run):
    """Window lengths of a table run.  Only the windows measured at every load (the
    two edges of Q) and the first, in which Q may swing a whole rail, need half;
    the clock and D pins are measured at the first load only, in the full run."""
    if full_run:
        return [half] * 12
    short = round(full + grid.LEAD, 3)
    return [half, short, short, half, short, short, half]


def register_table(cell, corner, slew, settle, loads, full_run):
    """Clock and data edges at one slew, for each load index given."""
    data_pin, clock_pin = cell.data, cell.clock
    full = ramp(slew)
    half = round(full + settle, 3)
    windows = register_windows(half, full, full_run)
    data, clock, start = register_sequence(windows, full, full)
    stop = start[-1] + windows[-1]
    lines = [preamble(cell, corner, f"clock and data edges at slew {slew} ns"),
             f".option reltol={grid.TABLE_RELTOL:g}",
             f"v{data_pin.lower()} {data_pin} 0 {pwl(data, corner.vdd)}",
             f"v{clock_pin.lower()} {clock_pin} 0 {pwl(clock, corner.vdd)}",
             *load_lines(cell, f"{grid.LOADS[loads[0]]}p"), ".control"]
    # Q's edge at light load is far quicker than the clock ramp, so its steps
    # are set by the truncation tolerance rather than by the step limit
    limit = step_limit(slew)
    for k in loads:
        lines += [*alter_lines(cell, f"{grid.LOADS[k]}p"), f"tran 1p {stop:.9g}n 0 {limit:.6g}n",
                  f"wrdata point{k} {probes(cell, [data_pin, clock_pin])}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), {"start": start, "stop": stop, "half": half, "loads": list(loads),
                              "full_run": full_run}


# ---------------------------------------------------------------- searches
def search_block(test, fine, steps, low, high, narrow=None, references=("",), check=None):
    """Control lines of a bisection on the parameter gap (ns at the ends); each
    trial prints 'search gap pass delay', the high end first.  Without narrow the
    low end follows, then steps halvings.  With narrow (a, b, width) width
    halvings from a to b follow the high end, and where every one of them passed
    or every one failed, the answer may lie outside, so the low end and the
    whole search follow.  With check (ns), one trial at check follows the high
    end, and the rest runs only where it fails.  references name the delay of
    each output bit that the high end sets as its reference.  The answer is then
    taken again with the trial lines fine, as refine_block() gives.

    The state lives in control variables, because each tran makes a new
    current plot in which vectors of the last one are no longer seen.
    """
    report = 'echo "search $gap $pass $delay"'

    def halvings(count):
        return [
            "set count = 0", f"while $count < {count}",
            "let middle = ($low + $high) / 2", 'set gap = "$&middle"', *test, report,
            "if $pass = 1", "set high = $gap", "let more = $passes + 1", 'set passes = "$&more"',
            "else", "set low = $gap", "end",
            "let next = $count + 1", 'set count = "$&next"', "end"]

    lines = [f"set high = {high}e-9",
             *(f"set reference{suffix} = 0" for suffix in references),
             "set gap = $high", *test, report, "if $pass = 1",
             *(f"set reference{suffix} = $delay{suffix}" for suffix in references), "end",
             "set passes = 0"]
    whole = [f"set low = {low}e-9", f"set high = {high}e-9", "set gap = $low", *test, report,
             *halvings(steps)]
    if narrow is None:
        rest = whole
    else:
        a, b, width = narrow
        rest = [f"set low = {a:.9g}e-9", f"set high = {b:.9g}e-9", *halvings(width),
                "set whole = 0", "if $passes = 0", "set whole = 1", "end",
                f"if $passes = {width}", "set whole = 1", "end",
                "if $whole = 1", *whole, "end"]
    unit = (high - low) / 2 ** steps
    if check is None:
        return lines + rest + ["set found = $high", "set inward = 1"] + \
            refine_block(fine, unit, high, references)
    return lines + [f"set gap = {check:.9g}e-9", *test, report, "set checked = $pass",
                    "set found = $gap", "set inward = 0",
                    "if $checked = 0", *rest, "set found = $high", "set inward = 1", "end"] + \
        refine_block(fine, unit, high, references)


def refine_block(fine, unit, high, references=("",)):
    """Control lines that take a search's answer $found again with the trial
    lines fine, on the grid of unit (ns); each trial prints 'refine gap pass
    delay'.  The high end runs first and sets the references.  Where $found
    fails, the gap moves out by 1, 2, 4 ... units until it passes; where it
    passes and $inward is 1, it moves in until it fails.  Halvings between the
    last failing and the first passing gap then end one unit apart.  Each move
    counts, and the moves stop at grid.REFINE_MOVES."""
    report = 'echo "refine $gap $pass $delay"'

    def moves(step, passing, failing):
        return [
            "while $moving = 1", f"let next = {step}", 'set gap = "$&next"', *fine, report,
            "if $pass = 1", *passing, "else", *failing, "end",
            "let more = $moves + 1", 'set moves = "$&more"',
            f"if $moves = {grid.REFINE_MOVES}", "set moving = 0", "end",
            "end"]

    doubled = ["let twice = $span * 2", 'set span = "$&twice"']
    return [
        f"set gap = {high}e-9", *fine, report, "if $pass = 1",
        *(f"set reference{suffix} = $delay{suffix}" for suffix in references), "end",
        "set gap = $found", *fine, report,
        "set top = $found", "set bottom = $found", f'set span = "{unit:.9g}e-9"',
        "set moves = 0", "set moving = 1",
        "if $pass = 1",
        "set moving = $inward",
        *moves("$top - $span", ["set top = $gap", *doubled], ["set bottom = $gap", "set moving = 0"]),
        "else",
        *moves("$bottom + $span", ["set top = $gap", "set moving = 0"], ["set bottom = $gap", *doubled]),
        "end",
        "let apart = $top - $bottom",
        f"while apart > {1.5 * unit:.9g}e-9",
        "let middle = ($bottom + $top) / 2", 'set gap = "$&middle"', *fine, report,
        "if $pass = 1", "set top = $gap", "else", "set bottom = $gap", "end",
        "let apart = $top - $bottom",
        "end"]


def judged(corner, node, edge, suffix):
    """Lines that judge one output node of a trial and leave ok and delay."""
    vdd, wave = corner.vdd, f"v({node})"
    final = f"qend > {0.9 * vdd:.6g}" if edge == "rise" else f"qend < {0.1 * vdd:.6g}"
    # qback is measured from the crossing itself, where Q is at half the swing,
    # so a swing back must pass it by a margin to count
    margin = grid.BACK_MARGIN * vdd
    back = (f"qback > {vdd / 2 - margin:.6g}" if edge == "rise"
            else f"qback < {vdd / 2 + margin:.6g}")
    extreme = "min" if edge == "rise" else "max"
    return [
        "let crossed = -1", "let qback = -1", "let ok = 0",
        f"meas tran crossed when {wave}={vdd / 2:.6g} {edge}=1 td=$&start",
        "let delay = crossed - start",
        f"let qend = {wave}[length({wave}) - 1]",
        f"let reference = $reference{suffix}",
        "if crossed > 0",
        f"meas tran qback {extreme} {wave} from=$&crossed to=$&endtime",
        "let within = 1",
        "if reference > 0",
        f"if delay > {1 + grid.PUSH_OUT} * reference",
        "let within = 0",
        "end",
        "end",
        f"if (within = 1) & ({final}) & ({back})",
        "let ok = 1",
        "end",
        "end",
    ]


def trial(corner, outputs, edge, clock_time, stop, limit):
    """One run of a search.  Every output node must cross half the swing in the
    sense of edge after clock_time, within the push-out of its own reference
    delay, end within 10 % of its new rail and never swing back before stop; the
    delay printed is the slowest node's.  Both times are expressions in seconds
    that may hold gap, so the run can end sooner for a shorter gap.  outputs is
    one pin's name or a list of deck nodes."""
    nodes = [outputs.lower()] if isinstance(outputs, str) else list(outputs)
    lines = [
        "alterparam gap = $gap", "reset",
        f"let endtime = {stop.replace('gap', '($gap)')}",
        f"tran 1p $&endtime 0 {limit:.6g}n",
        f"let start = {clock_time.replace('gap', '($gap)')}",
    ]
    if len(nodes) == 1:
        return lines + judged(corner, nodes[0], edge, "") + [
            'set pass = "$&ok"', 'set delay = "$&delay"']
    lines += ["let pass = 1", "let slowest = -1"]
    for bit, node in enumerate(nodes):
        lines += judged(corner, node, edge, f"_{bit}") + [
            "if ok = 0", "let pass = 0", "end",
            "if delay > slowest", "let slowest = delay", "end",
            f'set delay_{bit} = "$&delay"']
    return lines + ['set pass = "$&pass"', 'set delay = "$&slowest"']


@dataclass
class Search:
    """A bisection run in two parts.  The history run takes the cell from power-up
    to split (ns), the last time at which every trial of the bisection is still
    the same; trials(state) is the deck of the trials, each of which starts from
    the history's node voltages (.ic) with its stimulus shifted by split.  levels
    are the clock, data and stored Q levels (0 or 1) at split, where every node
    has settled but inner nodes that charge through leakage alone."""
    history: str
    split: float
    trials: Callable[[dict], str]
    levels: tuple


def state_history(cell, corner, levels, settle):
    """History deck that leaves the cell settled at levels (clock, data, stored Q):
    a clock edge at t0 stores Q with the data at it, the clock falls a phase later
    where it ends low, the data moves to its level a phase after that, and the
    run ends two phases later.  Edges have the slew grid.STATE_SLEW."""
    clock_level, data_level, stored = levels
    if any(level not in (0, 1) for level in levels):
        raise CharError(f"a state history needs levels of 0 or 1, not {levels}")
    full = ramp(grid.STATE_SLEW)
    half = full + settle + grid.MARGIN
    t0 = 0.5
    clock = [(t0, 1, full)] + ([(t0 + half, 0, full)] if clock_level == 0 else [])
    data = [(t0 + 2 * half, data_level, full)]
    vdd = corner.vdd
    lines = [preamble(cell, corner, f"history to clock {clock_level}, data {data_level}, "
                                    f"stored Q {stored}"),
             f"v{cell.data.lower()} {cell.data} 0 {pwl(data, vdd, start=stored)}",
             f"v{cell.clock.lower()} {cell.clock} 0 {pwl(clock, vdd)}",
             *load_lines(cell, f"{cell.constraint_loads[0]:.6g}p")]
    return history_deck(lines, t0 + 4 * half, fine_limit(step_limit(grid.STATE_SLEW)))


def state_matches(state, cell, levels, vdd):
    """Raise unless a history's state holds the clock, data and every output bit
    within a tenth of the supply of levels (clock, data, stored Q)."""
    clock_level, data_level, stored = levels
    wanted = {cell.clock.lower(): clock_level, cell.data.lower(): data_level,
              **{node.lower(): stored for node in cell.output_nodes}}
    for node, level in wanted.items():
        if node not in state:
            raise CharError(f"the state history left no voltage on {node}")
        if abs(state[node] - level * vdd) > 0.1 * vdd:
            raise CharError(f"the state history left {node} at {state[node]:.3f} V, "
                            f"not at level {level}")


def history_deck(lines, split, limit):
    """Control lines that run the history and write its last point as ASCII."""
    return "\n".join(lines + [
        ".control",
        f"tran 1p {split:.9g}n {split - grid.HISTORY_SAVED:.9g}n {limit:.6g}n",
        "set filetype=ascii", "write history.raw", ".endc", ".end", ""])


def initial_conditions(state, driven):
    """.ic line of every node of the history's state but the driven ones."""
    skipped = {name.lower() for name in driven}
    pairs = [f"v({node})={volts:.9g}" for node, volts in sorted(state.items())
             if node.lower() not in skipped]
    if not pairs:
        raise CharError("the history left no node to start the trials from")
    return ".ic " + " ".join(pairs)


def shifted(points, origin, vdd, late=None):
    """pwl(...) text of (time ns or expression in s, level) points seen from origin
    (ns); points before it are dropped, the wave holding its level there.  late,
    if given, is a pair: an expression in s of each trial's own later origin,
    and the latest it can be (ns), which no kept point may come before."""
    level, kept = points[0][1], []
    for time, new in points:
        if isinstance(time, str):
            seen = f"({late[0]})" if late else f"{origin * 1e-9:.9g}"
            kept.append((f"{{{time} - {seen}}}", new))
        elif time < origin:
            level = new
        elif not kept and time > origin and new != level:
            raise CharError(f"the wave moves across the split at {origin} ns")
        elif late:
            if time < late[1]:
                raise CharError(f"the point at {time} ns comes before a trial's own start")
            kept.append((f"{{{time * 1e-9:.9g} - ({late[0]})}}", new))
        else:
            kept.append((f"{time - origin:.6g}n", new))
    words = [f"0 {level * vdd:.6g}"] + [f"{time} {new * vdd:.6g}" for time, new in kept]
    return "pwl(" + " ".join(words) + ")"


def constraint(cell, corner, kind, edge, data_slew, clock_slew, settle, load, narrow=None,
               late=False):
    """Setup or hold search for a data edge ('rise' or 'fall') with load (pF) on the
    output.  The gap runs from the data's 50 % point to the clock's (setup) or from
    the clock's to the data's (hold).  narrow, if given, is the bracket that
    search_block() tries first.  With late, each trial starts from the history's
    state just before its own first edge rather than before the bracket's."""
    data_pin, clock_pin = cell.data, cell.clock
    vdd = corner.vdd
    clock_full, data_full = ramp(clock_slew), ramp(data_slew)
    low, high = grid.SETUP_BRACKET if kind == "setup" else grid.HOLD_BRACKET
    half = max(clock_full, data_full) + settle + grid.MARGIN
    new = 1 if edge == "rise" else 0
    old = 1 - new
    ns = 1e-9
    t0 = 0.5
    capture = t0 + 3 * half + clock_full / 2
    clock = [(t0, 0), (t0 + clock_full, 1), (t0 + half, 1), (t0 + half + clock_full, 0),
             (capture - clock_full / 2, 0), (capture + clock_full / 2, 1)]

    # setup: the first pulse stores the old level, the edge under test the new one;
    # hold: the first pulse stores the new level, the old one is loaded and must
    # be kept although D returns to the new level just after the clock.  The
    # history ends just before the capture edge or the earliest data move of the
    # bracket, whichever comes first.
    if kind == "setup":
        middle = f"{capture * ns:.9g} - gap"
        data = [(0.0, old)]
        first_move = capture - high - data_full / 2
        shown, after = new, f"{capture * ns:.9g} + max(-gap, 0)"
    else:
        middle = f"{capture * ns:.9g} + gap"
        loaded = t0 + half + clock_full
        data = [(0.0, new), (loaded, new), (loaded + data_full, old)]
        first_move = capture + low - data_full / 2
        shown, after = old, f"{capture * ns:.9g} + max(gap, 0)"
    split = min(first_move, capture - clock_full / 2) - grid.HISTORY_LEAD
    data += [(f"{middle} - {data_full / 2 * ns:.6g}", old),
             (f"{middle} + {data_full / 2 * ns:.6g}", new)]
    stop = f"{after} + {(max(clock_full, data_full) + grid.WATCH * settle) * ns:.9g}"
    limit = step_limit(min(clock_slew, data_slew))
    title = f"{kind} search, data {edge}"
    gap_at_split = high if kind == "setup" else low

    # the state at split holds until a trial's own first edge, so a late trial
    # starts a lead before the earlier of its data edge and the capture edge
    latest = capture - clock_full / 2 - grid.HISTORY_LEAD
    own = (f"min({middle} - {data_full / 2 * ns:.6g}, {(capture - clock_full / 2) * ns:.9g})"
           f" - {grid.HISTORY_LEAD * ns:.9g}")
    moved = (own, latest) if late else None

    def deck(origin, late=None):
        return [preamble(cell, corner, title), f".param gap={gap_at_split}e-9",
                f"v{data_pin.lower()} {data_pin} 0 {shifted(data, origin, vdd, late)}",
                f"v{clock_pin.lower()} {clock_pin} 0 {shifted(clock, origin, vdd, late)}",
                *load_lines(cell, f"{load:.6g}p")]

    def trials(state):
        if late:
            origin = f" - ({own})"
            clock_time = f"{(capture - clock_full / 2) * ns:.9g}{origin}"
        else:
            origin = f" - {split * ns:.9g}"
            clock_time = f"{(capture - clock_full / 2 - split) * ns:.9g}"
        test, fine = (trial(corner, cell.output_nodes, "rise" if shown else "fall", clock_time,
                            stop + origin, step) for step in (limit, fine_limit(limit)))
        lines = deck(split, moved) + [initial_conditions(state, (data_pin, clock_pin)),
                                      ".control"]
        return "\n".join(lines + search_block(test, fine, grid.STEPS, low, high, narrow,
                                               suffixes(cell))
                         + [".endc", ".end", ""])

    levels = (0, old, old if kind == "setup" else new)
    return Search(history_deck(deck(0.0), split, fine_limit(limit)), split, trials, levels)


def pulse(start, width, full):
    """B-source term of a clock pulse: its ramp starts at start (s), and its 50 % width
    (an expression, s) may be shorter than the ramp, which leaves a triangle."""
    return (f"max(0, min(1, min((time - {start:.9g}) / {full:.6g}, "
            f"({start:.9g} + {width} + {full:.6g} - time) / {full:.6g})))")


def pulse_width(cell, corner, level, edge, clock_slew, settle, load, narrow=None, check=None):
    """Search of the least clock pulse at level (1 high, 0 low) that moves Q with edge,
    with load (pF) on the output.  narrow, if given, is the bracket that
    search_block() tries first, and check a width it tries before that."""
    data_pin, clock_pin = cell.data, cell.clock
    vdd = corner.vdd
    full = ramp(clock_slew)
    half = full + settle + grid.MARGIN
    new = 1 if edge == "rise" else 0
    t0 = 0.5
    test_start = t0 + 3 * half
    loaded = t0 + half + full
    data_full = ramp(grid.CONSTRAINT_SLEWS[0])
    data = [(0.0, 1 - new), (loaded, 1 - new), (loaded + data_full, new)]
    full_s, t0_s, test_s = full * 1e-9, t0 * 1e-9, test_start * 1e-9
    if level:
        clock = f"{vdd} * ({pulse(t0_s, f'{half * 1e-9:.6g}', full_s)} + {pulse(test_s, '{gap}', full_s)})"
        clock_time = test_s
    else:
        rise = f"max(0, min(1, (time - {t0_s:.9g}) / {full_s:.6g}))"
        clock = f"{vdd} * ({rise} - {pulse(test_s, '{gap}', full_s)})"
        clock_time = f"{test_s:.9g} + gap"
    split = test_start - grid.HISTORY_LEAD
    stop = f"{test_s:.9g} + gap + {(2 * full + grid.WATCH * settle) * 1e-9:.9g}"
    limit = step_limit(clock_slew)
    title = f"{'high' if level else 'low'} pulse search, Q {edge}"

    # the clock is a B-source, so it is seen from the split by its own time
    def deck(origin):
        seen = clock.replace("time", f"(time + {origin * 1e-9:.9g})")
        return [preamble(cell, corner, title), ".param gap=0",
                f"v{data_pin.lower()} {data_pin} 0 {shifted(data, origin, vdd)}",
                f"b{clock_pin.lower()} {clock_pin} 0 V = {seen}",
                *load_lines(cell, f"{load:.6g}p")]

    def trials(state):
        origin = f" - {split * 1e-9:.9g}"
        start = (f"{clock_time - split * 1e-9:.9g}" if level
                 else f"{test_s - split * 1e-9:.9g} + gap")
        test, fine = (trial(corner, cell.output_nodes, edge, start, stop + origin, step)
                      for step in (limit, fine_limit(limit)))
        lines = deck(split) + [initial_conditions(state, (data_pin, clock_pin)), ".control"]
        return "\n".join(lines + search_block(test, fine, grid.STEPS, *grid.PULSE_BRACKET, narrow,
                                               suffixes(cell), check)
                         + [".endc", ".end", ""])

    levels = (0 if level else 1, new, 1 - new)
    return Search(history_deck(deck(0.0), split, fine_limit(limit)), split, trials, levels)


# ---------------------------------------------------------------- leakage
def leakage(cell, corner, states):
    """Each state of the inputs (and of the stored Q of a flip-flop) held for a long
    wait; prints 'leak number current q-level', with a level for each bit of a bus.

    The wait is a millisecond, because a node between two off devices (the
    inner node of a guard-gate stack) charges through leakage alone, and its
    current has not died away after tens of nanoseconds.
    """
    vdd, wait = corner.vdd, grid.LEAKAGE_WAIT
    lines = [preamble(cell, corner, "leakage"), f".option abstol={grid.LEAKAGE_ABSTOL:g}"]
    # gear took minutes of CPU a state on a bank; its wait has no edge to ring
    if cell.bits:
        lines.append(".option method=trap")
    names = cell.inputs
    lines += [f".param {pin.lower()}_level=0" for pin in names] + [".param stored=0"]
    if cell.kind == "flipflop":
        data_pin, clock_pin = cell.data, cell.clock
        # store Q, then set the clock, then the data while the master is closed or
        # the slave holds
        lines.append(f"v{data_pin.lower()} {data_pin} 0 pwl(0 {{stored*{vdd}}} 7n {{stored*{vdd}}} "
                     f"7.1n {{{data_pin.lower()}_level*{vdd}}})")
        lines.append(f"v{clock_pin.lower()} {clock_pin} 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 "
                     f"5n 0 5.1n {{{clock_pin.lower()}_level*{vdd}}})")
    else:
        lines += [f"v{pin.lower()} {pin} 0 {{{pin.lower()}_level*{vdd}}}" for pin in names]
    nodes = cell.output_nodes if cell.outputs else []
    lines.append(".control")
    for number, state in enumerate(states):
        lines += [f"alterparam {pin.lower()}_level = {state[pin]}" for pin in names]
        lines += [f"alterparam stored = {state.get('Q', 0)}", "reset",
                  f"tran 10p {wait}n 0 {wait / 1000:.6g}n",
                  f"meas tran current avg i(vdd) from={0.9 * wait:.6g}n to={wait}n"]
        if len(nodes) > 1:
            lines += [f"let qlevel_{bit} = v({node})[length(v({node})) - 1]"
                      for bit, node in enumerate(nodes)]
            levels = " ".join(f"$&qlevel_{bit}" for bit in range(len(nodes)))
            lines.append(f'echo "leak {number} $&current {levels}"')
            continue
        level = f"v({nodes[0]})[length(v({nodes[0]})) - 1]" if nodes else "0"
        lines += [f"let qlevel = {level}", f'echo "leak {number} $&current $&qlevel"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
