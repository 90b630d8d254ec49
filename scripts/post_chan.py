#!/usr/bin/env python3
"""Shift, monotonic and capture figures from the channel sweep"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

SHIFTS = list(range(0, 110, 10))


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    figures = kwmeas.parse_figures(log.read_text(errors="replace"))
    freqs = kwmeas.require(figures, [f"f_s{s}_mhz" for s in SHIFTS])
    held = kwmeas.require(figures, [f"held_s{s}" for s in SHIFTS])
    vrs = kwmeas.require(figures, [f"vrs_s{s}_mv" for s in SHIFTS])
    print(f"shift20_pct = {kwmeas.shift20_pct(SHIFTS, freqs):.4f}")
    print(f"mono_min_step_pct = {kwmeas.monotonic_min_step_pct(SHIFTS, freqs):.4f}")
    print(f"s50_pct = {-kwmeas.relative_change_pct(freqs[0], freqs[5]):.4f}")

    # capture criterion: held fraction constant over the sweep, chain passing the row's change
    print(f"held_spread_pct = {kwmeas.spread_pct(held):.4f}")
    print(f"passed50 = {kwmeas.passed_fraction(freqs[0], freqs[5], vrs[0], vrs[5]):.4f}")


if __name__ == "__main__":
    main()
