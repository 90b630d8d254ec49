"""Tests of the cost table on synthetic run folders"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cost_table  # noqa: E402


def make_run(folder, stops, seconds, name="run.log"):
    folder.mkdir(parents=True)
    command = folder / f"{name}.cmd"
    command.write_text("ngspice -b run.sp\n")
    lines = [f"cost: transient to {stop} s" for stop in stops]
    log = folder / name
    log.write_text("\n".join(["f_s0_mhz = 100"] + lines) + "\n")
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_sums_and_longest_in_both_orders(tmp_path):
    print("cost_table: two runs, the longer one first and then last")
    make_run(tmp_path / "chan" / "a", [2e-6, 3e-6], 300.0)
    make_run(tmp_path / "chan" / "b", [2.5e-6], 100.0)
    make_run(tmp_path / "read" / "a", [1e-6], 50.0)
    make_run(tmp_path / "read" / "b", [1e-6, 1e-6], 80.0, name="command.log")
    rows = cost_table.bench_costs(tmp_path, ["chan", "read"])
    assert rows[0]["runs"] == 2 and rows[0]["transients"] == 3
    assert rows[0]["simulated_us"] == pytest.approx(7.5)
    assert rows[0]["wall_s"] == pytest.approx(400.0)
    assert rows[0]["longest_s"] == pytest.approx(300.0)
    assert rows[1]["longest_s"] == pytest.approx(80.0)
    assert "| chan | 2 | 3 | 7.5 | 400 | 300 |" in cost_table.table(rows)


def test_missing_folder_fails(tmp_path):
    print("cost_table: a bench with no runs must fail")
    with pytest.raises(ValueError):
        cost_table.bench_costs(tmp_path, ["chan"])


def test_missing_log_fails(tmp_path):
    print("cost_table: a run without its log must fail")
    (tmp_path / "chan" / "a").mkdir(parents=True)
    with pytest.raises(ValueError):
        cost_table.bench_costs(tmp_path, ["chan"])


def test_garbled_stop_fails(tmp_path):
    print("cost_table: a cost line without a number must fail")
    make_run(tmp_path / "chan" / "a", ["2e-6"], 10.0)
    log = tmp_path / "chan" / "a" / "run.log"
    log.write_text("cost: transient to 2x-6 s\n")
    with pytest.raises(ValueError):
        cost_table.bench_costs(tmp_path, ["chan"])


def test_no_transient_fails(tmp_path):
    print("cost_table: a bench whose runs print no cost line must fail")
    make_run(tmp_path / "chan" / "a", [], 10.0)
    with pytest.raises(ValueError):
        cost_table.bench_costs(tmp_path, ["chan"])
