#!/usr/bin/env python3
"""Reading errors of the read bench after the die's own calibration"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def readings(figures, constants):
    """Readings of 50 mV (and 5 mV where the run has it) from one run's figures."""
    fresh, aged50, step_mv, vdda = kwmeas.require(figures, ["f_r0_mhz", "f_r50_mhz", "dv_cal_mv", "vdda_run_v"])
    (base_is_fresh,) = kwmeas.require(figures, ["cal_base_is_fresh"])
    base = fresh if base_is_fresh else kwmeas.require(figures, ["f_c0_mhz"])[0]
    (stepped,) = kwmeas.require(figures, ["f_cv_mhz"])
    sensitivity = kwmeas.die_sensitivity_pct_per_mv(base, stepped, step_mv, constants["k_cal"])
    sensitivity *= kwmeas.supply_ratio(vdda, constants)
    result = {"s_die_pct_per_mv": sensitivity, "reading50_mv": kwmeas.reading_mv(fresh, aged50, sensitivity)}
    (temp,) = kwmeas.require(figures, ["temp_run_c"])
    if abs(temp - 27.0) < 0.5:
        (aged5,) = kwmeas.require(figures, ["f_r5_mhz"])
        result["reading5_mv"] = kwmeas.reading_mv(fresh, aged5, sensitivity)
    return result


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    figures = kwmeas.parse_figures(log.read_text(errors="replace"))
    constants = kwmeas.read_calibration((ROOT / "cal/kcal.inc").read_text())
    result = readings(figures, constants)
    print(f"s_die_pct_per_mv = {result['s_die_pct_per_mv']:.6f}")
    print(f"reading50_mv = {result['reading50_mv']:.3f}")
    print(f"err50_mv = {abs(result['reading50_mv'] - 50.0):.3f}")
    if "reading5_mv" in result:
        print(f"reading5_mv = {result['reading5_mv']:.3f}")
        print(f"err5_mv = {abs(result['reading5_mv'] - 5.0):.3f}")


if __name__ == "__main__":
    main()
