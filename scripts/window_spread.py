# ============================================================================
# window_spread.py          write window at full load against light load
# ============================================================================
"""Usage: window_spread.py [RUN.log]

Run by signoff after each run of the DFRFF's window bench, on the run.log in
$SIGNOFF_DIR unless a log is named.  The bench prints window_ns (Q at its
max_capacitance) and window_light_ns (Q at 0.5 fF), each once; this prints
how far the first lies from the second, as a share of the second.
"""

import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(window_ns|window_light_ns)\s*=\s*(\S+)\s*$")
# the bench's mark for a run in which Q did not take the new D
FAILED = 1e3


class WindowError(RuntimeError):
    """A bench log that does not give both windows once as numbers."""


def windows(text):
    """(heavy, light) windows in ns from a bench log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise WindowError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise WindowError(f"{name} = {value} is not a number") from None
    for name in ("window_ns", "window_light_ns"):
        if name not in found:
            raise WindowError(f"the log prints no {name}")
        if not 0 < found[name] < FAILED:
            raise WindowError(f"{name} = {found[name]:g} is no window in ns")
    return found["window_ns"], found["window_light_ns"]


def spread(heavy, light):
    """Distance of the heavy-load window from the light-load one, over the latter."""
    return abs(heavy - light) / light


def main(argv):
    if len(argv) > 2:
        raise SystemExit(__doc__)
    if len(argv) == 2:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WindowError("$SIGNOFF_DIR is not set: run under signoff or name a log")
        path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise WindowError(f"{path}: cannot be read ({error.strerror})") from None
    print(f"window_load_spread = {spread(*windows(text)):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except WindowError as error:
        sys.exit(f"window_spread: {error}")
