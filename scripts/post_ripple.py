#!/usr/bin/env python3
"""Shift that the supply ripple appears as"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

# Ten ripple periods, so the supply's push on the ring averages out
WINDOW = (0.37e-6, 1.37e-6)
SHIFT_MV = 5.0


def frequency(folder, name, threshold):
    path = folder / name
    if not path.exists():
        raise kwmeas.MeasureError(f"{name} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise kwmeas.MeasureError(f"{name} is not a time and value table")
    return kwmeas.mean_frequency(data[:, 0], data[:, 1], threshold, *WINDOW)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = kwmeas.parse_figures((folder / "run.log").read_text(errors="replace"))
    (vdd,) = kwmeas.require(figures, ["vddm_v"])
    threshold = 0.5 * vdd
    quiet = frequency(folder, "quiet.txt", threshold)
    ripple0 = frequency(folder, "ripple0.txt", threshold)
    ripple90 = frequency(folder, "ripple90.txt", threshold)
    shifted = frequency(folder, "shift5.txt", threshold)
    per_mv = abs(shifted - quiet) / SHIFT_MV
    if per_mv == 0:
        raise kwmeas.MeasureError("a 5 mV shift did not move the frequency")
    error = math.hypot(ripple0 - quiet, ripple90 - quiet)
    print(f"f_quiet_mhz = {quiet / 1e6:.5f}")
    print(f"f_ripple0_mhz = {ripple0 / 1e6:.5f}")
    print(f"f_ripple90_mhz = {ripple90 / 1e6:.5f}")
    print(f"f_shift5_mhz = {shifted / 1e6:.5f}")
    print(f"equiv_mv = {error / per_mv:.4f}")


if __name__ == "__main__":
    main()
