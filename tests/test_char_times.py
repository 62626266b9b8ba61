# ============================================================================
# test_char_times.py        CPU-time breakdown of the characteriser
# ============================================================================

import json

import pytest

from char.spice import CharError
from char.times import gather, table


def write(folder, cell, corner, cpu, wall=10.0, kind="flipflop"):
    figures = {"cell": cell, "corner": corner, "kind": kind, "cpu": cpu, "wall": wall}
    (folder / f"{cell}.{corner}.json").write_text(json.dumps(figures))


def test_shares_add_up_by_kind_and_corner(tmp_path):
    write(tmp_path, "a", "tt", {"tables": 60, "setup": 120})
    write(tmp_path, "a", "ss", {"tables": 90, "setup": 30, "leakage": 6})
    write(tmp_path, "b", "tt", {"tables": 30, "hold": 60}, wall=20)
    write(tmp_path, "b", "ss", {"pulse width": 240})
    text = table(*gather(["a", "b"], tmp_path))
    # by hand: tables 1.5 at tt and 1.5 at ss; a 3.0 at tt, 2.1 at ss
    assert "| tables | 1.50 | 1.50 | 3.00 |" in text
    assert "| setup | 2.00 | 0.50 | 2.50 |" in text
    assert "| a | 3.00 | 2.10 | 5.10 |" in text
    assert "| b | 1.50 | 4.00 | 5.50 |" in text
    assert "| **all kinds** | 4.50 | 6.10 | 10.60 |" in text
    assert "0.83 minutes" in text


def test_larger_cell_is_not_swapped_in_either_order(tmp_path):
    write(tmp_path, "a", "tt", {"tables": 600})
    write(tmp_path, "a", "ss", {"tables": 60})
    write(tmp_path, "b", "tt", {"tables": 60})
    write(tmp_path, "b", "ss", {"tables": 600})
    text = table(*gather(["a", "b"], tmp_path))
    assert "| a | 10.00 | 1.00 | 11.00 |" in text
    assert "| b | 1.00 | 10.00 | 11.00 |" in text


def test_passive_cell_is_left_out(tmp_path):
    write(tmp_path, "a", "tt", {"tables": 60})
    write(tmp_path, "a", "ss", {"tables": 60})
    for corner in ("tt", "ss"):
        (tmp_path / f"fill.{corner}.json").write_text(json.dumps({"kind": "passive"}))
    shares, _ = gather(["a", "fill"], tmp_path)
    assert set(shares) == {("a", "tt"), ("a", "ss")}


def test_missing_figures_fail(tmp_path):
    write(tmp_path, "a", "tt", {"tables": 60})
    with pytest.raises(CharError, match="a.ss.json"):
        gather(["a"], tmp_path)


def test_garbled_figures_fail(tmp_path):
    write(tmp_path, "a", "tt", {"tables": 60})
    (tmp_path / "a.ss.json").write_text('{"cpu": ')
    with pytest.raises(CharError):
        gather(["a"], tmp_path)


def test_run_without_cpu_time_fails(tmp_path):
    write(tmp_path, "a", "tt", {})
    write(tmp_path, "a", "ss", {"tables": 60})
    with pytest.raises(CharError, match="no CPU"):
        gather(["a"], tmp_path)


def test_unknown_kind_fails(tmp_path):
    write(tmp_path, "a", "tt", {"tables": 60, "warmup": 5})
    write(tmp_path, "a", "ss", {"tables": 60})
    with pytest.raises(CharError, match="warmup"):
        gather(["a"], tmp_path)
