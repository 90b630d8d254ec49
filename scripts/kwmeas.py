"""kalagewatch measurements"""

import math
import re

import numpy as np

# Cells of the held pattern whose left pull-up (the Q side) is stressed
PATTERN = 0x5A3C
CELLS = 16

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    pass


def stressed_sides(pattern=PATTERN, cells=CELLS):
    """Return (cell, side) for the pull-up that conducted while the pattern was held."""
    return [(cell, "xpul" if (pattern >> cell) & 1 else "xpur") for cell in range(cells)]


def rising_edges(times, values, threshold):
    """Interpolated times at which values cross threshold going up."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or times.size < 2:
        raise MeasureError("time and value vectors must be 1-D, equal and longer than one point")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("time is not increasing")
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(times, values, threshold, start, stop, min_edges=3):
    """Mean frequency over a window from its first and last rising edges (a fractional count)."""
    if not stop > start:
        raise MeasureError("window stop must follow its start")
    edges = rising_edges(times, values, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < min_edges:
        raise MeasureError(f"only {edges.size} rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def span_frequency(times, values, threshold, start, span):
    """Mean frequency over exactly [start, start + span]: the count of rising edges, read at both
    ends by interpolating the edge index between the edges around each end. A span of whole
    periods of a modulation averages it out, which first-to-last edges do not."""
    if not span > 0:
        raise MeasureError("the span must be positive")
    edges = rising_edges(times, values, threshold)
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} rising edges in the waveform")
    stop = start + span
    if edges[0] > start or edges[-1] < stop:
        raise MeasureError("the rising edges do not reach around both ends of the span")
    index = np.arange(edges.size, dtype=float)
    return float(np.interp(stop, edges, index) - np.interp(start, edges, index)) / span


def relative_change_pct(fresh, aged):
    """Relative change from fresh to aged, in percent."""
    if not (math.isfinite(fresh) and math.isfinite(aged)) or fresh <= 0:
        raise MeasureError(f"fresh value {fresh} cannot be a reference")
    return 100.0 * (aged - fresh) / fresh


def shift20_pct(shifts_mv, freqs):
    """Size of the frequency change for a 20 mV shift, in percent of the fresh value."""
    table = _shift_table(shifts_mv, freqs)
    if 0 not in table or 20 not in table:
        raise MeasureError("the sweep needs 0 and 20 mV")
    return abs(relative_change_pct(table[0], table[20]))


def monotonic_min_step_pct(shifts_mv, freqs):
    """Smallest step along the overall direction of the sweep, in percent of the fresh value."""
    table = _shift_table(shifts_mv, freqs)
    keys = sorted(table)
    if len(keys) < 3:
        raise MeasureError("a monotonic check needs three points or more")
    direction = math.copysign(1.0, table[keys[-1]] - table[keys[0]])
    if table[keys[-1]] == table[keys[0]]:
        raise MeasureError("the sweep has no overall change")
    steps = [direction * 100.0 * (table[b] - table[a]) / table[keys[0]]
             for a, b in zip(keys, keys[1:])]
    return min(steps)


def reading_mv(fresh, aged, sensitivity_pct_per_mv):
    """Shift read from a fresh and an aged value with the die's sensitivity (f falls with aging)."""
    if not (math.isfinite(sensitivity_pct_per_mv) and sensitivity_pct_per_mv > 0):
        raise MeasureError(f"sensitivity {sensitivity_pct_per_mv} is not a positive number")
    return -relative_change_pct(fresh, aged) / sensitivity_pct_per_mv


def sensitivity_pct_per_mv(fresh, aged, shift_mv):
    """Relative sensitivity, positive where the frequency falls with the shift."""
    if not shift_mv > 0:
        raise MeasureError("the shift must be positive")
    return -relative_change_pct(fresh, aged) / shift_mv


def worst(values, key=abs):
    """The value whose key is largest; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"value {value} is not finite")
    return max(values, key=key)


def parse_figures(text):
    """Figures printed as 'name = number'; a figure line that does not parse is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as exc:
            raise MeasureError(f"figure {name} has no number: {raw!r}") from exc
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")
        figures[name] = value
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


def _shift_table(shifts_mv, freqs):
    shifts = [int(round(s)) for s in shifts_mv]
    freqs = [float(f) for f in freqs]
    if len(shifts) != len(freqs) or not shifts:
        raise MeasureError("shifts and frequencies must pair up")
    if len(set(shifts)) != len(shifts):
        raise MeasureError("a shift appears twice")
    for f in freqs:
        if not (math.isfinite(f) and f > 0):
            raise MeasureError(f"frequency {f} is not a positive number")
    return dict(zip(shifts, freqs))


PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CAL_NAMES = ("k_cal", "supply_low_v", "supply_low_ratio", "supply_high_v", "supply_high_ratio")


def read_calibration(text):
    """Constants of the per-die calibration from the committed include file."""
    values = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise MeasureError(f"calibration constant {match.group(1)} has no number") from exc
    constants = dict(zip(CAL_NAMES, require(values, CAL_NAMES)))
    if not constants["supply_low_v"] < 1.2 < constants["supply_high_v"]:
        raise MeasureError("the supply correction must bracket 1.20 V")
    if not (constants["k_cal"] > 0 and constants["supply_low_ratio"] > 0 and constants["supply_high_ratio"] > 0):
        raise MeasureError("calibration constants must be positive")
    return constants


def supply_ratio(vdda, constants, nominal=1.2):
    """Sensitivity at the array supply against 1.20 V, linear between the committed points."""
    low_v, low = constants["supply_low_v"], constants["supply_low_ratio"]
    high_v, high = constants["supply_high_v"], constants["supply_high_ratio"]
    if not low_v - 1e-6 <= vdda <= high_v + 1e-6:
        raise MeasureError(f"array supply {vdda} V is outside the calibrated range")
    if vdda <= nominal:
        return 1.0 + (low - 1.0) * (nominal - vdda) / (nominal - low_v)
    return 1.0 + (high - 1.0) * (vdda - nominal) / (high_v - nominal)


def die_sensitivity_pct_per_mv(base, stepped, step_mv, k_cal):
    """The die's pull-up sensitivity: k times its relative sensitivity to an array-supply step."""
    return k_cal * sensitivity_pct_per_mv(base, stepped, step_mv)


def spread_pct(values):
    """Spread of positive values, largest over smallest less one, in percent."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no values to spread")
    for value in values:
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"value {value} is not a positive number")
    return 100.0 * (max(values) / min(values) - 1.0)


def passed_fraction(f_fresh, f_aged, row_fresh, row_aged):
    """Relative change of f over the relative change of the row's sensed voltage."""
    row_change = relative_change_pct(row_fresh, row_aged)
    if row_change == 0:
        raise MeasureError("the row's sensed voltage did not change")
    return relative_change_pct(f_fresh, f_aged) / row_change
