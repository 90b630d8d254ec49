"""Tests of the reading-noise post script"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kwmeas  # noqa: E402
import post_noise  # noqa: E402


def noise_figures(capture=500.0, capture_75n=400.0, count=100.0):
    return {"capture_uv": capture, "capture_75n_uv": capture_75n, "count_uv": count,
            "ktc_uv": 60.0, "loop_bw_mhz": 40.0}


def test_sensitivities_of_a_known_chain():
    # 100 mV on HOLD - VZ, f from 100 to 80 MHz over 100 mV: 0.2 mV and 0.2 MHz per mV
    hold, freq = post_noise.sensitivities(100.0, 100.0, 80.0, 100.0)
    assert hold == pytest.approx(0.2)
    assert freq == pytest.approx(0.2)


def test_sensitivities_need_a_falling_frequency():
    with pytest.raises(kwmeas.MeasureError):
        post_noise.sensitivities(100.0, 80.0, 100.0, 100.0)


def test_terms_add_in_rms_and_quantisation_stays_apart():
    result = post_noise.estimate(noise_figures())
    hold = result["hold_per_mv"]
    assert result["capture_mv"] == pytest.approx(0.5 / hold)
    assert result["count_mv"] == pytest.approx(0.1 / hold)
    assert result["total_mv"] == pytest.approx(math.hypot(0.5, 0.1) / hold)
    one_count = 1 / (result["f_per_mv_mhz"] * 1e6 * post_noise.WINDOW_S)
    assert result["quantisation_mv"] == pytest.approx(one_count)


@pytest.mark.parametrize("first, second", [(500.0, 400.0), (400.0, 500.0)])
def test_capture_takes_the_worse_charge_current(first, second):
    result = post_noise.estimate(noise_figures(capture=first, capture_75n=second))
    assert result["capture_mv"] == pytest.approx(0.5 / result["hold_per_mv"])


def test_missing_figure_fails():
    figures = noise_figures()
    del figures["count_uv"]
    with pytest.raises(kwmeas.MeasureError):
        post_noise.estimate(figures)


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("capture_uv = 500\ncapture_75n_uv = nan\ncount_uv = \n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "post_noise.py"), str(log)],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_missing_log_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "post_noise.py"),
                          str(tmp_path / "run.log")], capture_output=True, text=True)
    assert run.returncode != 0
