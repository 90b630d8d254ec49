#!/usr/bin/env python3
"""Calibration factor k and supply correction against the committed constants"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def constants_from_run(figures):
    """k = sensitivity to a pull-up shift / sensitivity to an array-supply step, at 27 C, 1.20 V."""
    names = ["f_c0_mhz", "f_c50_mhz", "f_cv_mhz", "dv_cal_mv", "shift_cal_mv",
             "f_low0_mhz", "f_low50_mhz", "f_high0_mhz", "f_high50_mhz", "v_low_v", "v_high_v"]
    (c0, c50, cv, dv_mv, shift_mv, low0, low50, high0, high50, v_low, v_high) = kwmeas.require(figures, names)
    s_shift = kwmeas.sensitivity_pct_per_mv(c0, c50, shift_mv)
    s_supply = kwmeas.sensitivity_pct_per_mv(c0, cv, dv_mv)
    return {
        "k_cal": s_shift / s_supply,
        "s_shift_pct_per_mv": s_shift,
        "s_supply_pct_per_mv": s_supply,
        "supply_low_v": v_low,
        "supply_low_ratio": kwmeas.sensitivity_pct_per_mv(low0, low50, shift_mv) / s_shift,
        "supply_high_v": v_high,
        "supply_high_ratio": kwmeas.sensitivity_pct_per_mv(high0, high50, shift_mv) / s_shift,
    }


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    now = constants_from_run(kwmeas.parse_figures(log.read_text(errors="replace")))
    committed = kwmeas.read_calibration((ROOT / "cal/kcal.inc").read_text())
    for name, value in now.items():
        print(f"{name} = {value:.6f}")
    move = 100.0 * (now["k_cal"] - committed["k_cal"]) / committed["k_cal"]
    print(f"move_signed_pct = {move:.3f}")
    print(f"move_pct = {abs(move):.3f}")


if __name__ == "__main__":
    main()
