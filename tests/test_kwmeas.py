"""Tests of the measurement code"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import kwmeas  # noqa: E402


def square(freq, duty, stop, step=1e-12, delay=0.0):
    times = np.arange(0.0, stop, step)
    phase = ((times - delay) * freq) % 1.0
    return times, np.where(phase < duty, 1.2, 0.0)


def test_mean_frequency_of_known_square():
    times, values = square(150e6, 0.5, 300e-9)
    f = kwmeas.mean_frequency(times, values, 0.6, 10e-9, 290e-9)
    assert f == pytest.approx(150e6, rel=1e-3)


def test_mean_frequency_is_fractional_over_the_window():
    times, values = square(100e6, 0.5, 1e-6, step=5e-12)
    f = kwmeas.mean_frequency(times, values, 0.6, 3.3e-9, 997e-9)
    assert f == pytest.approx(100e6, rel=1e-4)


def test_rising_edges_are_not_falling_edges():
    times, values = square(100e6, 0.3, 50e-9, delay=1e-9)
    edges = kwmeas.rising_edges(times, values, 0.6)
    assert edges[0] == pytest.approx(1e-9, abs=2e-12)
    assert edges[1] - edges[0] == pytest.approx(10e-9, abs=2e-12)
    falling = kwmeas.rising_edges(times, 1.2 - values, 0.6)
    assert falling[0] == pytest.approx(4e-9, abs=2e-12)


def test_mean_frequency_needs_edges():
    times = np.linspace(0, 1e-6, 1000)
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.mean_frequency(times, np.zeros_like(times), 0.6, 0, 1e-6)


def test_mean_frequency_refuses_garbled_waveform():
    times, values = square(100e6, 0.5, 100e-9)
    values[500] = math.nan
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.mean_frequency(times, values, 0.6, 0, 100e-9)
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.mean_frequency(times[::-1], values, 0.6, 0, 100e-9)


def test_shift20_in_both_orders():
    shifts = [0, 10, 20]
    freqs = [200e6, 197.5e6, 195e6]
    assert kwmeas.shift20_pct(shifts, freqs) == pytest.approx(2.5)
    assert kwmeas.shift20_pct(shifts[::-1], freqs[::-1]) == pytest.approx(2.5)


def test_shift20_is_not_halved_or_doubled():
    assert kwmeas.shift20_pct([0, 20], [100.0, 98.0]) == pytest.approx(2.0, rel=1e-9)


def test_monotonic_catches_a_bump_in_both_directions():
    shifts = list(range(0, 110, 10))
    falling = [100 - 2 * i for i in range(11)]
    assert kwmeas.monotonic_min_step_pct(shifts, falling) == pytest.approx(2.0)
    bumped = falling.copy()
    bumped[5] = bumped[4] + 0.5
    assert kwmeas.monotonic_min_step_pct(shifts, bumped) == pytest.approx(-0.5)
    rising = [100 + 2 * i for i in range(11)]
    rising[7] = rising[6] - 1.0
    assert kwmeas.monotonic_min_step_pct(shifts[::-1], rising[::-1]) == pytest.approx(-1.0)


def test_reading_sign_and_scale():
    assert kwmeas.reading_mv(100.0, 95.0, 0.1) == pytest.approx(50.0)
    assert kwmeas.reading_mv(100.0, 105.0, 0.1) == pytest.approx(-50.0)
    assert kwmeas.sensitivity_pct_per_mv(100.0, 95.0, 50.0) == pytest.approx(0.1)


def test_reading_refuses_bad_constants():
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.reading_mv(100.0, 95.0, 0.0)
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.reading_mv(0.0, 95.0, 0.1)


def test_worst_in_both_orders():
    assert kwmeas.worst([1.0, -3.0, 2.0]) == -3.0
    assert kwmeas.worst([2.0, -3.0, 1.0]) == -3.0
    assert kwmeas.worst([4.0, 7.0], key=lambda v: -v) == 4.0
    assert kwmeas.worst([7.0, 4.0], key=lambda v: -v) == 4.0


def test_parse_figures_and_garbled_lines():
    text = "noise\nfresh_count = 312\nf_mhz = 1.5e2\n"
    assert kwmeas.parse_figures(text) == {"fresh_count": 312.0, "f_mhz": 150.0}
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.parse_figures("fresh_count = abc\n")
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.require({"a": 1.0}, ["a", "b"])


def test_stressed_sides_of_the_pattern():
    sides = dict(kwmeas.stressed_sides(0x5A5A))
    assert sides[0] == "xpur" and sides[1] == "xpul" and sides[14] == "xpul" and sides[15] == "xpur"
    assert sum(1 for s in sides.values() if s == "xpul") == 8


def test_spread_of_known_values_in_either_order():
    assert kwmeas.spread_pct([0.98, 0.99, 0.97]) == pytest.approx(100 * (0.99 / 0.97 - 1))
    assert kwmeas.spread_pct([0.97, 0.99, 0.98]) == pytest.approx(100 * (0.99 / 0.97 - 1))


def test_spread_refuses_empty_or_negative():
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.spread_pct([])
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.spread_pct([0.9, -0.1])


def test_passed_fraction_of_a_proportional_chain():
    assert kwmeas.passed_fraction(100.0, 90.0, 50.0, 45.0) == pytest.approx(1.0)
    assert kwmeas.passed_fraction(100.0, 95.0, 50.0, 45.0) == pytest.approx(0.5)
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.passed_fraction(100.0, 95.0, 50.0, 50.0)


def test_span_frequency_of_known_square():
    times, values = square(150e6, 0.5, 300e-9)
    f = kwmeas.span_frequency(times, values, 0.6, 10e-9, 250e-9)
    assert f == pytest.approx(150e6, rel=1e-4)


def test_span_frequency_averages_a_whole_period_of_modulation():
    # edges of a ring whose frequency swings 2 % at 10 MHz: over exactly one modulation period
    # the span count reads the mean, where first-to-last edges read it off by the missed part
    f0, depth, fm = 138e6, 0.02, 10e6
    times = np.arange(0.0, 400e-9, 1e-12)
    phase = f0 * times - f0 * depth / (2 * np.pi * fm) * np.cos(2 * np.pi * fm * times)
    values = np.where((phase % 1.0) < 0.5, 1.2, 0.0)
    start = 17e-9
    span_f = kwmeas.span_frequency(times, values, 0.6, start, 100e-9)
    assert span_f == pytest.approx(f0, rel=2e-4)


def test_span_frequency_needs_edges_around_both_ends():
    times, values = square(100e6, 0.5, 100e-9, delay=1e-9)
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.span_frequency(times, values, 0.6, 0.0, 50e-9)
    with pytest.raises(kwmeas.MeasureError):
        kwmeas.span_frequency(times, values, 0.6, 20e-9, 95e-9)
