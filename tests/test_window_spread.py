# ============================================================================
# test_window_spread.py     write window at full load against light load
# ============================================================================

import subprocess
import sys
import tomllib

import pytest

from window_spread import WindowError, spread, windows

from char.spice import ROOT

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "window_spread.py"


def row_limit():
    rows = tomllib.loads((ROOT / "signoff" / "hvslice.toml").read_text())["spec"]
    row, = [row for row in rows if row["name"] == "dfrff_write_window_load"]
    assert row["figure"] == "dfrff_window.window_load_spread"
    return row["max"]


def log(heavy, light):
    return f"driven = 1.2e-08\nwindow_ns = {heavy}\nwindow_light_ns = {light}\n"


# ---------------------------------------------------------------- figure
def test_bench_log_against_a_hand_calculation():
    # (1.83891 - 1.83658) / 1.83891, the ss run of signoff sim dfrff_window
    heavy, light = windows((CASES / "window_run_ss.txt").read_text())
    assert (heavy, light) == (1.83658, 1.83891)
    assert spread(heavy, light) == pytest.approx(0.00233 / 1.83891, rel=1e-9)


def test_spread_just_past_five_percent_breaks_the_row():
    limit = row_limit()
    assert spread(*windows(log(1.0501 * 1.8, 1.8))) > limit
    assert spread(*windows(log(1.0499 * 1.8, 1.8))) <= limit


@pytest.mark.parametrize("heavy, light", [(1.90, 1.80), (1.80, 1.90)])
def test_spread_counts_either_window_longer(heavy, light):
    assert spread(heavy, light) == pytest.approx(abs(heavy - light) / light)
    assert spread(heavy, light) > 0.05


def test_spread_is_over_the_light_window_not_the_heavy_one():
    assert spread(2.0, 1.0) == pytest.approx(1.0)
    assert spread(1.0, 2.0) == pytest.approx(0.5)


# ---------------------------------------------------------------- bad logs
@pytest.mark.parametrize("text, message", [
    ("window_ns = 1.8\n", "no window_light_ns"),
    ("window_light_ns = 1.8\n", "no window_ns"),
    (log("1.8", "1.8e"), "is not a number"),
    (log(1.8, 1.8) + "window_ns = 1.9\n", "printed twice"),
    (log(1000.0, 1.8), "no window in ns"),
    (log(1.8, -1.8), "no window in ns"),
    ("", "no window_ns"),
])
def test_garbled_or_failed_log_is_refused(text, message):
    with pytest.raises(WindowError, match=message):
        windows(text)


@pytest.mark.parametrize("case", ["window_run_garbled.txt", "window_run_no_light.txt",
                                  "window_run_missing.txt"])
def test_script_fails_on_a_bad_or_missing_log(case):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("window_spread: ")


def test_script_prints_the_figure_signoff_reads():
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "window_run_ss.txt")],
                          capture_output=True, text=True, check=True)
    name, value = done.stdout.strip().split(" = ")
    assert name == "window_load_spread" and float(value) == pytest.approx(0.00126705, rel=1e-4)
