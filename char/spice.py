# ============================================================================
# spice.py                  ngspice decks, runs and their output
# ============================================================================

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hvslice.limits.toml"


class CharError(RuntimeError):
    """A run or a measurement that gave no trustworthy figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def corners(path=LIMITS):
    """The corners of the locked limits, which the Liberty files follow."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]), entry["lib"][0])
        except (KeyError, IndexError, TypeError, ValueError):
            raise CharError(f"{path}: a [[corner]] lacks name, process, vdd, temp or lib") from None
    if not found:
        raise CharError(f"{path}: no [[corner]]")
    return found


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOShv.lib").is_file():
        raise CharError(f"no ngspice models under {folder}")
    return folder


def header(corner):
    """Model sections, temperature and supply of a corner, as the sign-off loads them."""
    models = kit_models() / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"),
                ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".temp {corner.temp}",
              f".param vdd={corner.vdd}"]
    return "\n".join(lines)


def write_spiceinit(folder):
    """One thread and the kit's compiled device models."""
    osdi = sorted((kit_models() / "osdi").glob("*.osdi"))
    if not osdi:
        raise CharError("the kit has no compiled OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- output
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such (command|vector|variable)|could not find|unable to open|"
                   r"too (few|many) parameters", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|meas\w*\s+\w+\s+(\w+)\s.*failed!)", re.I)


def check_log(text, may_fail=(), recovered=()):
    """Raise on any ngspice error but a failed measure that the caller expects, or
    a line of recovered, which the caller has counted against its own retries."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in recovered):
            continue
        failed = FAILED_MEASURE.match(line)
        if failed and (failed[1] or failed[2]).lower() in may_fail:
            continue
        if FATAL.search(line) and not line.lower().startswith("error: measure"):
            raise CharError(f"ngspice: {line.strip()}")
        if failed:
            raise CharError(f"ngspice: measure {(failed[1] or failed[2])} failed")


def results(text, tag):
    """Rows printed as 'tag word value ...' by a deck's echo lines."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            rows.append(words[1:])
    return rows


def run(deck, folder, name, may_fail=(), recovered=()):
    """Run one deck in its own folder, in batch mode; return ngspice's output."""
    return run_timed(deck, folder, name, may_fail, recovered)[0]


def run_timed(deck, folder, name, may_fail=(), recovered=()):
    """(output, CPU seconds of the ngspice process) of one deck run in batch mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2",
                   "OMP_NUM_THREADS": "1"}
    log, errors = folder / f"{name}.out", folder / f"{name}.err"

    # wait4 gives this child's own CPU time, which RUSAGE_CHILDREN cannot
    # tell apart while other threads run ngspice too
    try:
        with open(log, "w") as out, open(errors, "w") as err:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                       env=environment, stdin=subprocess.DEVNULL,
                                       stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    text = log.read_text() + errors.read_text()
    log.write_text(text)
    errors.unlink()
    if process.returncode != 0:
        raise CharError(f"ngspice exited {process.returncode} on {folder / name}.sp")
    check_log(text, may_fail, recovered)
    return text, usage.ru_utime + usage.ru_stime
