# ============================================================================
# benches.py                ngspice decks of the characteriser
# ============================================================================
"""Each function returns the text of one deck.  Times are in ns unless the
name says otherwise, and every deck runs from its own folder."""

from . import grid
from .spice import header


def ramp(slew):
    """Full 0 to 100 % time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / (grid.UPPER - grid.LOWER)


def step_limit(slew):
    """Largest time step (ns): a tenth of the ramp, kept between 2 and 50 ps."""
    return min(max(ramp(slew) / 10, 0.002), 0.05)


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
    return f"xdut {' '.join(cell.ports)} {cell.name}"


def preamble(cell, corner, title):
    return "\n".join([
        f"* {cell.name} {title} at {corner.name}",
        header(corner),
        f".include {cell.netlist}",
        # gear integration, because trapezoidal steps ring on the supply current
        ".option method=gear",
        f"vdd VDD 0 {corner.vdd}",
        "vss VSS 0 0",
        instance(cell),
    ])


def probes(cell, inputs):
    nodes = [f"v({pin.lower()})" for pin in cell.inputs + cell.outputs]
    return " ".join(nodes + ["i(vdd)"] + [f"i(v{pin.lower()})" for pin in inputs])


def vector_names(cell, inputs):
    return (["time"] + [pin.lower() for pin in cell.inputs + cell.outputs] + ["ivdd"]
            + [f"i{pin.lower()}" for pin in inputs])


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
def register_sequence(half, full, data_full):
    """(D events, CLK events, named event times) of the table run of a flip-flop."""
    start = [0.5 + k * half for k in range(10)]
    clock = [(start[0], 1, full), (start[1], 0, full), (start[3], 1, full), (start[4], 0, full),
             (start[6], 1, full), (start[7], 0, full), (start[8], 1, full), (start[9], 0, full)]
    data = [(start[2], 1, data_full), (start[5], 0, data_full)]
    return data, clock, start


def register_table(cell, corner, slew, settle):
    """Clock and data edges at one slew, for every load of the grid."""
    data_pin, clock_pin, output = cell.data, cell.clock, cell.outputs[0]
    full = ramp(slew)
    half = round(full + settle, 3)
    data, clock, start = register_sequence(half, full, full)
    stop = start[-1] + half
    lines = [preamble(cell, corner, f"clock and data edges at slew {slew} ns"),
             f"v{data_pin.lower()} {data_pin} 0 {pwl(data, corner.vdd)}",
             f"v{clock_pin.lower()} {clock_pin} 0 {pwl(clock, corner.vdd)}",
             f"cl {output} 0 {grid.LOADS[0]}p", ".control"]
    # Q's edge at light load is far quicker than the clock ramp
    limit = min(step_limit(slew), grid.REGISTER_STEP)
    for k, load in enumerate(grid.LOADS):
        lines += [f"alter cl = {load}p", f"tran 1p {stop:.9g}n 0 {limit:.6g}n",
                  f"wrdata point{k} {probes(cell, [data_pin, clock_pin])}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), {"start": start, "stop": stop, "half": half}


# ---------------------------------------------------------------- searches
def search_block(test, steps, low, high):
    """Control lines of a bisection on the parameter gap (ns at the ends); each
    trial prints 'search gap pass delay', the high end first, then the low end.

    The state lives in control variables, because each tran makes a new
    current plot in which vectors of the last one are no longer seen.
    """
    report = 'echo "search $gap $pass $delay"'
    return [f"set low = {low}e-9", f"set high = {high}e-9", "set reference = 0",
            "set gap = $high", *test, report, "if $pass = 1", "set reference = $delay", "end",
            "set gap = $low", *test, report,
            "set count = 0", f"while $count < {steps}",
            "let middle = ($low + $high) / 2", 'set gap = "$&middle"', *test, report,
            "if $pass = 1", "set high = $gap", "else", "set low = $gap", "end",
            "let next = $count + 1", 'set count = "$&next"', "end"]


def trial(corner, output, edge, clock_time, stop, limit):
    """One run of a search.  Q must cross half the swing in the sense of edge after
    clock_time (seconds, an expression that may hold gap), within the push-out of
    the reference delay, end within 10 % of its new rail and never swing back."""
    vdd, node = corner.vdd, f"v({output.lower()})"
    final = f"qend > {0.9 * vdd:.6g}" if edge == "rise" else f"qend < {0.1 * vdd:.6g}"
    back = f"qback > {vdd / 2:.6g}" if edge == "rise" else f"qback < {vdd / 2:.6g}"
    extreme = "min" if edge == "rise" else "max"
    return [
        "alterparam gap = $gap", "reset",
        f"tran 1p {stop:.6g}n 0 {limit:.6g}n",
        f"let start = {clock_time.replace('gap', '$gap')}",
        "let crossed = -1", "let qback = -1", "let pass = 0",
        f"meas tran crossed when {node}={vdd / 2:.6g} {edge}=1 td=$&start",
        "let delay = crossed - start",
        f"let qend = {node}[length({node}) - 1]",
        "let reference = $reference",
        "if crossed > 0",
        f"meas tran qback {extreme} {node} from=$&crossed to={stop:.6g}n",
        "let within = 1",
        "if reference > 0",
        f"if delay > {1 + grid.PUSH_OUT} * reference",
        "let within = 0",
        "end",
        "end",
        f"if (within = 1) & ({final}) & ({back})",
        "let pass = 1",
        "end",
        "end",
        'set pass = "$&pass"', 'set delay = "$&delay"',
    ]


def constraint(cell, corner, kind, edge, data_slew, clock_slew, settle, load):
    """Setup or hold search for a data edge ('rise' or 'fall') with load (pF) on the
    output.  The gap runs from the data's 50 % point to the clock's (setup) or from
    the clock's to the data's (hold)."""
    data_pin, clock_pin, output = cell.data, cell.clock, cell.outputs[0]
    vdd = corner.vdd
    clock_full, data_full = ramp(clock_slew), ramp(data_slew)
    half = max(clock_full, data_full) + settle + 4.0
    new = 1 if edge == "rise" else 0
    t0 = 0.5
    capture = t0 + 3 * half + clock_full / 2
    clock = [(t0, 1, clock_full), (t0 + half, 0, clock_full), (capture - clock_full / 2, 1, clock_full)]
    sign = "-" if kind == "setup" else "+"
    middle = f"{capture * 1e-9:.9g} {sign} gap"
    moved = (f"{{{middle} - {data_full / 2 * 1e-9:.6g}}} {{level}} "
             f"{{{middle} + {data_full / 2 * 1e-9:.6g}}} {new * vdd}")

    # setup: the first pulse stores the old level, the edge under test the new one;
    # hold: the first pulse stores the new level, the old one is loaded and must
    # be kept although D returns to the new level just after the clock
    if kind == "setup":
        old = 1 - new
        wave = f"pwl(0 {old * vdd} " + moved.replace("{level}", str(old * vdd)) + ")"
        shown = new
    else:
        old = 1 - new
        loaded = t0 + half + clock_full
        wave = (f"pwl(0 {new * vdd} {loaded:.6g}n {new * vdd} {loaded + data_full:.6g}n {old * vdd} "
                + moved.replace("{level}", str(old * vdd)) + ")")
        shown = old
    stop = capture + half + 4.0
    q_edge = "rise" if shown else "fall"
    lines = [preamble(cell, corner, f"{kind} search, data {edge}"), ".param gap=0",
             f"v{data_pin.lower()} {data_pin} 0 {wave}",
             f"v{clock_pin.lower()} {clock_pin} 0 {pwl(clock, vdd)}",
             f"cl {output} 0 {load:.6g}p", ".control"]
    test = trial(corner, output, q_edge, f"{(capture - clock_full / 2) * 1e-9:.9g}", stop,
                 step_limit(min(clock_slew, data_slew)))
    bracket = grid.SETUP_BRACKET if kind == "setup" else grid.HOLD_BRACKET
    lines += search_block(test, grid.STEPS, *bracket) + [".endc", ".end", ""]
    return "\n".join(lines)


def pulse(start, width, full):
    """B-source term of a clock pulse: its ramp starts at start (s), and its 50 % width
    (an expression, s) may be shorter than the ramp, which leaves a triangle."""
    return (f"max(0, min(1, min((time - {start:.9g}) / {full:.6g}, "
            f"({start:.9g} + {width} + {full:.6g} - time) / {full:.6g})))")


def pulse_width(cell, corner, level, edge, clock_slew, settle, load):
    """Search of the least clock pulse at level (1 high, 0 low) that moves Q with edge,
    with load (pF) on the output."""
    data_pin, clock_pin, output = cell.data, cell.clock, cell.outputs[0]
    vdd = corner.vdd
    full = ramp(clock_slew)
    half = full + settle + 4.0
    new = 1 if edge == "rise" else 0
    t0 = 0.5
    test_start = t0 + 3 * half
    loaded = t0 + half + full
    data = pwl([(loaded, new, ramp(grid.CONSTRAINT_SLEWS[0]))], vdd, start=1 - new)
    full_s, t0_s, test_s = full * 1e-9, t0 * 1e-9, test_start * 1e-9
    if level:
        clock = f"{vdd} * ({pulse(t0_s, f'{half * 1e-9:.6g}', full_s)} + {pulse(test_s, '{gap}', full_s)})"
        clock_time = f"{test_s:.9g}"
    else:
        rise = f"max(0, min(1, (time - {t0_s:.9g}) / {full_s:.6g}))"
        clock = f"{vdd} * ({rise} - {pulse(test_s, '{gap}', full_s)})"
        clock_time = f"{test_s:.9g} + gap"
    stop = test_start + half + grid.PULSE_BRACKET[1] + 4.0
    lines = [preamble(cell, corner, f"{'high' if level else 'low'} pulse search, Q {edge}"),
             ".param gap=0",
             f"v{data_pin.lower()} {data_pin} 0 {data}",
             f"b{clock_pin.lower()} {clock_pin} 0 V = {clock}",
             f"cl {output} 0 {load:.6g}p", ".control"]
    test = trial(corner, output, edge, clock_time, stop, step_limit(clock_slew))
    lines += search_block(test, grid.STEPS, *grid.PULSE_BRACKET) + [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- leakage
def leakage(cell, corner, states):
    """Each state of the inputs (and of the stored Q of a flip-flop) held for a long
    wait; prints 'leak number current q-level'.

    The wait is a millisecond, because a node between two off devices (the
    inner node of a guard-gate stack) charges through leakage alone, and its
    current has not died away after tens of nanoseconds.
    """
    vdd, wait = corner.vdd, grid.LEAKAGE_WAIT
    lines = [preamble(cell, corner, "leakage"), ".option abstol=1e-16"]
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
    output = cell.outputs[0] if cell.outputs else None
    lines.append(".control")
    for number, state in enumerate(states):
        lines += [f"alterparam {pin.lower()}_level = {state[pin]}" for pin in names]
        lines += [f"alterparam stored = {state.get('Q', 0)}", "reset",
                  f"tran 10p {wait}n 0 {wait / 1000:.6g}n",
                  f"meas tran current avg i(vdd) from={0.9 * wait:.6g}n to={wait}n"]
        level = f"v({output.lower()})[length(v({output.lower()})) - 1]" if output else "0"
        lines += [f"let qlevel = {level}", f'echo "leak {number} $&current $&qlevel"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
