"""Tests of the uneven-aging readings on synthetic run logs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kwmeas  # noqa: E402
import post_uneven  # noqa: E402

# k = 0.5 and a 3 % fall for the 30 mV step give 0.05 %/mV, so 1 % of frequency reads as 20 mV
CONSTANTS = {"k_cal": 0.5, "supply_low_v": 1.08, "supply_low_ratio": 1.25,
             "supply_high_v": 1.32, "supply_high_ratio": 0.9}
FREQUENCIES = {"fresh": 100.0, "uniform": 97.5, "one": 99.5, "quarter": 98.5, "half": 97.0, "spread": 97.25, "cv": 97.0}
SHIFTS = {"fresh": (0, 0), "uniform": (50, 50), "one": (6.25, 100), "quarter": (25, 100), "half": (50, 100),
          "spread": (50, 100), "cv": (0, 0)}


def log_text(frequencies=FREQUENCIES, shifts=SHIFTS, flips=16, temp=27, vdda=1.2):
    lines = [f"vdda_run_v = {vdda}", f"temp_run_c = {temp}", "dv_cal_mv = 30"]
    for tag, frequency in frequencies.items():
        mean, largest = shifts[tag]
        lines += [f"mean_shift_{tag}_mv = {mean}", f"max_shift_{tag}_mv = {largest}",
                  f"f_{tag}_mhz = {frequency}", f"flips_{tag} = {flips}"]
    return "\n".join(lines) + "\n"


def test_known_readings():
    sensitivity, results = post_uneven.readings(post_uneven.check_run(log_text()), CONSTANTS)
    assert sensitivity == pytest.approx(0.05)
    want = {"fresh": 0.0, "uniform": 50.0, "one": 10.0, "quarter": 30.0, "half": 60.0, "spread": 55.0}
    for tag, reading in want.items():
        assert results[tag]["reading_mv"] == pytest.approx(reading, abs=1e-9)
    assert results["one"]["ratio"] == pytest.approx(1.6)
    assert results["spread"]["ratio"] == pytest.approx(1.1)
    assert results["fresh"]["ratio"] is None


def test_run_off_1v20_fails():
    with pytest.raises(kwmeas.MeasureError, match="calibration base"):
        post_uneven.check_run(log_text(vdda=1.08))


def test_run_off_27c_fails():
    with pytest.raises(kwmeas.MeasureError, match="calibration base"):
        post_uneven.check_run(log_text(temp=85))


def test_unflipped_row_fails():
    with pytest.raises(kwmeas.MeasureError, match="flipped 15 of 16"):
        post_uneven.readings(post_uneven.check_run(log_text(flips=15)), CONSTANTS)


def test_wrong_applied_shift_fails():
    shifts = dict(SHIFTS, quarter=(100, 25))
    with pytest.raises(kwmeas.MeasureError, match="quarter"):
        post_uneven.readings(post_uneven.check_run(log_text(shifts=shifts)), CONSTANTS)


def test_missing_case_fails():
    frequencies = {tag: f for tag, f in FREQUENCIES.items() if tag != "cv"}
    with pytest.raises(kwmeas.MeasureError, match="cv"):
        post_uneven.readings(post_uneven.check_run(log_text(frequencies=frequencies)), CONSTANTS)


def test_voided_run_fails():
    with pytest.raises(kwmeas.MeasureError, match="voided"):
        post_uneven.check_run("doAnalyses: TRAN:  Timestep too small; time = 1.26e-06\n" + log_text())


def test_whole_log_reads(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text())
    assert post_uneven.main([str(log)]) == 0
    assert "reading_half_mv = " in capsys.readouterr().out


def test_missing_log_fails(tmp_path):
    assert post_uneven.main([str(tmp_path / "run.log")]) == 1


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text().replace("f_half_mhz = 97.0", "f_half_mhz = 97.0.1"))
    assert post_uneven.main([str(log)]) == 1
