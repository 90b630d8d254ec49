#!/usr/bin/env python3
"""Shift that the supply ripple appears as"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

# Two ripple periods, so the supply's push on the ring averages out
SPAN_S = 200e-9
# The limit compares the ripple with the frequency change of this shift
LIMIT_SHIFT_MV = 5.0
PHASES = (0, 90, 180, 270)


def frequency(folder, name, threshold, start):
    path = folder / name
    if not path.exists():
        raise kwmeas.MeasureError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise kwmeas.MeasureError(f"{name} is not a time and value table")
    return kwmeas.mean_frequency(data[:, 0], data[:, 1], threshold, start, start + SPAN_S)


def ripple_equivalent_mv(quiet, rippled, shifted, shift_mv):
    """Largest frequency error over the phases, in mV of pull-up shift."""
    per_mv = abs(shifted - quiet) / shift_mv
    if per_mv == 0:
        raise kwmeas.MeasureError("the shift did not move the frequency")
    return abs(kwmeas.worst([f - quiet for f in rippled])) / per_mv


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = kwmeas.parse_figures((folder / "run.log").read_text(errors="replace"))
    # the deck ages its reference run by ripple_shift_mv and says so in its log
    vdd, start, shift_mv = kwmeas.require(figures, ["vddm_v", "t_win_s", "ripple_shift_mv"])
    threshold = 0.5 * vdd
    quiet = frequency(folder, "quiet.txt", threshold, start)
    rippled = [frequency(folder, f"ripple{phase}.txt", threshold, start) for phase in PHASES]
    shifted = frequency(folder, "shifted.txt", threshold, start)
    print(f"f_quiet_mhz = {quiet / 1e6:.5f}")
    for phase, f in zip(PHASES, rippled):
        print(f"f_ripple{phase}_mhz = {f / 1e6:.5f}")
    print(f"f_shifted_mhz = {shifted / 1e6:.5f}")
    print(f"f_per_5mv_mhz = {abs(shifted - quiet) / shift_mv * LIMIT_SHIFT_MV / 1e6:.5f}")
    print(f"equiv_mv = {ripple_equivalent_mv(quiet, rippled, shifted, shift_mv):.4f}")


if __name__ == "__main__":
    main()
