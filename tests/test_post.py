"""Tests of the read, ripple and calibration post scripts on synthetic runs"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kwmeas  # noqa: E402
import post_cal  # noqa: E402
import post_read  # noqa: E402
import post_ripple  # noqa: E402

CONSTANTS = {"k_cal": 0.5, "supply_low_v": 1.08, "supply_low_ratio": 1.2,
             "supply_high_v": 1.32, "supply_high_ratio": 0.8}


def read_figures(temp=27.0, vdda=1.2, base_is_fresh=1):
    # 2 %/mV of supply step and k = 0.5 give 1 %/mV of shift; 50 mV then reads 50
    figures = {"f_r0_mhz": 100.0, "f_r50_mhz": 50.0, "dv_cal_mv": 30.0, "vdda_run_v": vdda,
               "cal_base_is_fresh": base_is_fresh, "f_cv_mhz": 40.0, "temp_run_c": temp}
    if abs(temp - 27.0) < 0.5:
        figures["f_r5_mhz"] = 95.0
    return figures


def test_read_of_known_die():
    result = post_read.readings(read_figures(), CONSTANTS)
    assert result["s_die_pct_per_mv"] == pytest.approx(1.0)
    assert result["reading50_mv"] == pytest.approx(50.0)
    assert result["reading5_mv"] == pytest.approx(5.0)


def test_read_uses_its_own_calibration_base():
    figures = read_figures(temp=85.0, base_is_fresh=0)
    figures["f_c0_mhz"] = 80.0
    figures["f_cv_mhz"] = 32.0
    result = post_read.readings(figures, CONSTANTS)
    assert result["s_die_pct_per_mv"] == pytest.approx(1.0)
    assert "reading5_mv" not in result


def test_read_applies_the_supply_correction_both_ways():
    low = post_read.readings(read_figures(temp=-20.0, vdda=1.08), CONSTANTS)
    high = post_read.readings(read_figures(temp=-20.0, vdda=1.32), CONSTANTS)
    assert low["s_die_pct_per_mv"] == pytest.approx(1.2)
    assert high["s_die_pct_per_mv"] == pytest.approx(0.8)
    assert low["reading50_mv"] == pytest.approx(50.0 / 1.2)


def test_read_at_27_c_needs_the_5_mv_run():
    figures = read_figures()
    del figures["f_r5_mhz"]
    with pytest.raises(kwmeas.MeasureError):
        post_read.readings(figures, CONSTANTS)


def test_read_without_its_calibration_base_fails():
    with pytest.raises(kwmeas.MeasureError):
        post_read.readings(read_figures(temp=85.0, base_is_fresh=0), CONSTANTS)


def test_read_outside_the_calibrated_supply_fails():
    with pytest.raises(kwmeas.MeasureError):
        post_read.readings(read_figures(vdda=1.40), CONSTANTS)


def write_ring(path, freq, start=0.0, stop=400e-9, step=20e-12):
    # a sine crosses mid-supply almost linearly, so the interpolated edges land within femtoseconds
    times = np.arange(start, stop, step)
    values = 0.6 + 0.6 * np.sin(2 * np.pi * freq * times)
    np.savetxt(path, np.column_stack([times, values]))


def run_post(script, folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script)], env=env,
                          capture_output=True, text=True)


def ripple_log(flips=None, bias=None):
    lines = ["vddm_v = 1.2", "t_win_s = 1e-07", "ripple_shift_mv = 20"]
    for tag in post_ripple.run_tags():
        lines.append(f"flips_{tag} = {(flips or {}).get(tag, 16)}")
        lines.append(f"ibias_{tag}_ua = {(bias or {}).get(tag, 4.68)}")
    return "\n".join(lines) + "\n"


def write_ripple_run(folder, rippled, zeroed, log=None):
    # 20 mV of shift moves f by 2 MHz, so 0.1 MHz is 1 mV
    (folder / "run.log").write_text(ripple_log() if log is None else log)
    write_ring(folder / "quiet.txt", 100e6)
    write_ring(folder / "shifted.txt", 98e6)
    for phase, freq in zip(post_ripple.PHASES, rippled):
        write_ring(folder / f"ripple{phase}.txt", freq)
    write_ring(folder / f"zero{post_ripple.FLOOR_PHASE}.txt", zeroed)


RIPPLED = (100.05e6, 100.0e6, 99.9e6, 100.0e6)
ZEROED = 99.97e6


def test_ripple_equivalent_picks_the_worst_phase_in_either_order():
    # 1 unit of frequency for the 20 mV reference: 0.3 is 6 mV
    assert post_ripple.ripple_equivalent_mv(100.0, [100.1, 99.7, 100.0, 100.2], 99.0, 20.0) == pytest.approx(6.0)
    assert post_ripple.ripple_equivalent_mv(100.0, [100.2, 100.0, 99.7, 100.1], 99.0, 20.0) == pytest.approx(6.0)


def test_ripple_with_no_shift_response_fails():
    with pytest.raises(kwmeas.MeasureError):
        post_ripple.ripple_equivalent_mv(100.0, [100.1], 100.0, 20.0)


def test_ripple_post_prints_the_figure_and_its_floor(tmp_path):
    write_ripple_run(tmp_path, RIPPLED, ZEROED)
    result = run_post("post_ripple.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = kwmeas.parse_figures(result.stdout)
    assert figures["equiv_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["floor_mv"] == pytest.approx(0.3, rel=0.01)
    assert figures["f_per_5mv_mhz"] == pytest.approx(0.5, rel=0.01)
    assert figures["ripple_mean_offset_mhz"] == pytest.approx(-0.0125, abs=1e-4)


def test_ripple_post_prints_a_floor_above_the_figure(tmp_path):
    write_ripple_run(tmp_path, (100.0e6, 100.02e6, 99.97e6, 100.0e6), 99.9e6)
    result = run_post("post_ripple.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = kwmeas.parse_figures(result.stdout)
    assert figures["equiv_mv"] == pytest.approx(0.3, rel=0.01)
    assert figures["floor_mv"] == pytest.approx(1.0, rel=0.01)
    assert "not told from numerics" in result.stdout


@pytest.mark.parametrize("tag", ["quiet", "zero90", "ripple90", "shifted"])
def test_ripple_post_with_a_cell_not_flipped_gives_no_figure(tmp_path, tag):
    write_ripple_run(tmp_path, RIPPLED, ZEROED, log=ripple_log(flips={tag: 15}))
    result = run_post("post_ripple.py", tmp_path)
    assert result.returncode != 0
    assert "equiv_mv" not in result.stdout
    assert tag in result.stderr


@pytest.mark.parametrize("current", [0.0, 2.34, 9.36])
def test_ripple_post_with_a_stray_bias_gives_no_figure(tmp_path, current):
    write_ripple_run(tmp_path, RIPPLED, ZEROED, log=ripple_log(bias={"ripple270": current}))
    result = run_post("post_ripple.py", tmp_path)
    assert result.returncode != 0
    assert "equiv_mv" not in result.stdout


def test_ripple_post_with_a_missing_flip_count_fails(tmp_path):
    log = ripple_log().replace("flips_zero90 = 16\n", "")
    write_ripple_run(tmp_path, RIPPLED, ZEROED, log=log)
    assert run_post("post_ripple.py", tmp_path).returncode != 0


def test_ripple_post_with_a_garbled_log_fails(tmp_path):
    log = ripple_log().replace("ibias_quiet_ua = 4.68", "ibias_quiet_ua = four")
    write_ripple_run(tmp_path, RIPPLED, ZEROED, log=log)
    assert run_post("post_ripple.py", tmp_path).returncode != 0


def test_ripple_post_with_no_log_fails(tmp_path):
    write_ripple_run(tmp_path, RIPPLED, ZEROED)
    (tmp_path / "run.log").unlink()
    assert run_post("post_ripple.py", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["quiet.txt", "zero90.txt", "ripple0.txt", "shifted.txt"])
def test_ripple_post_with_a_missing_run_fails(tmp_path, name):
    write_ripple_run(tmp_path, RIPPLED, ZEROED)
    (tmp_path / name).unlink()
    assert run_post("post_ripple.py", tmp_path).returncode != 0


def test_ripple_post_with_a_garbled_table_fails(tmp_path):
    write_ripple_run(tmp_path, RIPPLED, ZEROED)
    (tmp_path / "zero90.txt").write_text("time value\nnot numbers\n")
    assert run_post("post_ripple.py", tmp_path).returncode != 0


def test_ripple_post_with_a_run_ended_short_fails(tmp_path):
    write_ripple_run(tmp_path, RIPPLED, ZEROED)
    # the span is one 100 ns ripple period from the window's open at 100 ns
    write_ring(tmp_path / "ripple180.txt", 99.9e6, stop=190e-9)
    assert run_post("post_ripple.py", tmp_path).returncode != 0


def cal_figures():
    # supply step of 30 mV moves f by 6 %, 50 mV of shift by 5 %: k = 0.1 / 0.2 = 0.5
    return {"f_c0_mhz": 100.0, "f_c50_mhz": 95.0, "f_cv_mhz": 94.0, "dv_cal_mv": 30.0,
            "shift_cal_mv": 50.0, "f_low0_mhz": 80.0, "f_low50_mhz": 75.2, "f_high0_mhz": 120.0,
            "f_high50_mhz": 115.2, "v_low_v": 1.08, "v_high_v": 1.32}


def test_cal_constants_of_known_chain():
    constants = post_cal.constants_from_run(cal_figures())
    assert constants["k_cal"] == pytest.approx(0.5)
    assert constants["supply_low_ratio"] == pytest.approx(1.2)
    assert constants["supply_high_ratio"] == pytest.approx(0.8)


def test_cal_with_a_missing_run_fails():
    figures = cal_figures()
    del figures["f_cv_mhz"]
    with pytest.raises(kwmeas.MeasureError):
        post_cal.constants_from_run(figures)


def test_read_post_with_a_garbled_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("f_r0_mhz = 100.0\nf_r50_mhz = fifty\n")
    assert run_post("post_read.py", tmp_path).returncode != 0


def test_read_post_with_no_log_fails(tmp_path):
    assert run_post("post_read.py", tmp_path).returncode != 0


def test_calibration_file_must_hold_every_constant():
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.read_calibration(".param k_cal = 0.5\n")
    text = "\n".join(f".param {name} = {value}" for name, value in CONSTANTS.items())
    assert kwmeas.read_calibration(text) == CONSTANTS
