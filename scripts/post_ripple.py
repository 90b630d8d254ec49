#!/usr/bin/env python3
"""Shift that the supply ripple appears as"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

# One ripple period, counted over exactly that time, so the supply's push on the ring averages
# out (kwmeas.span_frequency)
SPAN_S = 100e-9
# The limit compares the ripple with the frequency change of this shift
LIMIT_SHIFT_MV = 5.0
PHASES = (0, 90, 180, 270)
# The zero-amplitude run keeps the source at this phase
FLOOR_PHASE = 90
CELLS = 16
# A run whose bias core current strays this far from the quiet run's started from a wrong state.
# The 20 mV ripple moves it by about 1.6 % at its worst corner.
BIAS_TOLERANCE = 0.05


def run_tags():
    return ["quiet"] + [f"ripple{phase}" for phase in PHASES] + [f"zero{FLOOR_PHASE}", "shifted"]


def frequency(folder, name, threshold, start):
    path = folder / name
    if not path.exists():
        raise kwmeas.MeasureError(f"{name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise kwmeas.MeasureError(f"{name} does not hold numbers") from exc
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise kwmeas.MeasureError(f"{name} is not a time and value table")
    if data[-1, 0] < start + SPAN_S:
        raise kwmeas.MeasureError(f"{name} ends at {data[-1, 0]:.4g} s, before the span does")
    return kwmeas.span_frequency(data[:, 0], data[:, 1], threshold, start, SPAN_S)


def check_runs(figures, tags):
    """Every run flipped all cells and kept the quiet run's bias; otherwise no figure."""
    flips = kwmeas.require(figures, [f"flips_{tag}" for tag in tags])
    missed = [f"{tag} ({count:g})" for tag, count in zip(tags, flips) if count != CELLS]
    if missed:
        raise kwmeas.MeasureError("the test write did not flip every cell in " + ", ".join(missed))

    bias = kwmeas.require(figures, [f"ibias_{tag}_ua" for tag in tags])
    reference = bias[0]
    if not reference > 0:
        raise kwmeas.MeasureError(f"the quiet run's bias core current is {reference} uA")
    strayed = [f"{tag} ({value:g} uA)" for tag, value in zip(tags, bias)
               if abs(value - reference) > BIAS_TOLERANCE * reference]
    if strayed:
        raise kwmeas.MeasureError(f"bias core current strays from the quiet run's {reference:g} uA in "
                                  + ", ".join(strayed))


def per_mv(quiet, shifted, shift_mv):
    if not shift_mv > 0:
        raise kwmeas.MeasureError("the reference shift must be positive")
    slope = abs(shifted - quiet) / shift_mv
    if slope == 0:
        raise kwmeas.MeasureError("the shift did not move the frequency")
    return slope


def ripple_equivalent_mv(quiet, rippled, shifted, shift_mv):
    """Largest frequency error over the phases, in mV of pull-up shift."""
    return abs(kwmeas.worst([f - quiet for f in rippled])) / per_mv(quiet, shifted, shift_mv)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    if not log.is_file():
        raise kwmeas.MeasureError("run.log was not written")
    figures = kwmeas.parse_figures(log.read_text(errors="replace"))

    # check every run before any figure
    print("ripple: checking flips and bias current of every run")
    tags = run_tags()
    check_runs(figures, tags)

    # read f over the span of every run
    # The deck ages its reference run by ripple_shift_mv and says so in its log.
    vdd, start, shift_mv = kwmeas.require(figures, ["vddm_v", "t_win_s", "ripple_shift_mv"])
    threshold = 0.5 * vdd
    freqs = {tag: frequency(folder, f"{tag}.txt", threshold, start) for tag in tags}
    for tag in tags:
        print(f"f_{tag}_mhz = {freqs[tag] / 1e6:.5f}")

    # compare with the quiet run
    quiet, shifted = freqs["quiet"], freqs["shifted"]
    rippled = [freqs[f"ripple{phase}"] for phase in PHASES]
    zeroed = freqs[f"zero{FLOOR_PHASE}"]
    print(f"f_per_5mv_mhz = {per_mv(quiet, shifted, shift_mv) * LIMIT_SHIFT_MV / 1e6:.5f}")
    print(f"ripple_mean_offset_mhz = {(np.mean(rippled) - quiet) / 1e6:.5f}")
    print(f"zero_offset_mhz = {(zeroed - quiet) / 1e6:.5f}")
    equiv = ripple_equivalent_mv(quiet, rippled, shifted, shift_mv)
    floor = ripple_equivalent_mv(quiet, [zeroed], shifted, shift_mv)
    print(f"equiv_mv = {equiv:.4f}")
    print(f"floor_mv = {floor:.4f}")
    if floor >= equiv:
        print("ripple: the floor is as large as the figure, so the figure is not told from numerics")


if __name__ == "__main__":
    try:
        main()
    except kwmeas.MeasureError as exc:
        print(f"ripple: no figure: {exc}", file=sys.stderr)
        sys.exit(1)
