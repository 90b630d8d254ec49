"""Tests of the c4 table on synthetic run logs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import post_c4  # noqa: E402

GOOD = """f_p0_mhz = 138.0
cells_flipped_p0 = 16
temp_p0_c = 27
f_p20_mhz = 133.5
cells_flipped_p20 = 16
temp_p20_c = 27
f_n0_mhz = 137.5
cells_flipped_n0 = 16
temp_n0_c = 27
mismatch_moved_mv = 0
s_die_pct_per_mv = 0.163
pattern_pct = 0.364
false_shift_mv = -2.23
"""


def write_runs(root, logs, status="0"):
    root.mkdir(parents=True, exist_ok=True)
    (root / "sim.rc").write_text(status + "\n")
    for name, text in logs.items():
        folder = root / "sim" / "spec" / "c4" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def test_every_run_read(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": GOOD, "tt_temp_27_sample_1": GOOD})
    assert post_c4.main(["--root", str(tmp_path), "--samples", "1"]) == 0
    assert "rms 2.23 mV" in (tmp_path / "table.txt").read_text()


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": GOOD})
    assert post_c4.main(["--root", str(tmp_path), "--samples", "1"]) == 1


def test_voided_run_fails(tmp_path):
    voided = "doAnalyses: TRAN:  Timestep too small; time = 1.26e-06\n" + GOOD
    with pytest.raises(post_c4.RunError, match="voided"):
        write_runs(tmp_path, {"tt_temp_27": voided})
        post_c4.read_run(tmp_path / "sim" / "spec" / "c4" / "tt_temp_27" / "run.log")


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": GOOD.replace("false_shift_mv = -2.23\n", "")})
    with pytest.raises(post_c4.RunError, match="false_shift_mv"):
        post_c4.read_run(tmp_path / "sim" / "spec" / "c4" / "tt_temp_27" / "run.log")


def test_row_not_flipped_fails(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": GOOD.replace("cells_flipped_n0 = 16", "cells_flipped_n0 = 0")})
    with pytest.raises(post_c4.RunError, match="n0"):
        post_c4.read_run(tmp_path / "sim" / "spec" / "c4" / "tt_temp_27" / "run.log")


def test_failed_sim_fails(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": GOOD}, status="1")
    assert post_c4.main(["--root", str(tmp_path), "--samples", "0"]) == 1
