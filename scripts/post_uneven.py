#!/usr/bin/env python3
"""Readings of the uneven-aging bench"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

VOIDING = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|stopped at", re.IGNORECASE)

# mean and largest shift in mV that each case must hold
CASES = {
    "fresh": (0.0, 0.0),
    "uniform": (50.0, 50.0),
    "one": (6.25, 100.0),
    "quarter": (25.0, 100.0),
    "half": (50.0, 100.0),
    "spread": (50.0, 100.0),
}
SHIFT_TOLERANCE_MV = 0.01


def check_run(text):
    """Figures of the run; a voiding line, an unparsed figure or a run off 27 C and 1.20 V fails."""
    voiding = [line.strip() for line in text.splitlines() if VOIDING.search(line)]
    if voiding:
        raise kwmeas.MeasureError(f"run voided ({voiding[0]})")
    figures = kwmeas.parse_figures(text)
    temp, vdda = kwmeas.require(figures, ["temp_run_c", "vdda_run_v"])
    if abs(temp - 27.0) > 0.5 or abs(vdda - 1.2) > 1e-3:
        raise kwmeas.MeasureError(f"run at {temp} C and {vdda} V, so the fresh case is no calibration base")
    return figures


def flipped(figures, tag):
    (flips,) = kwmeas.require(figures, [f"flips_{tag}"])
    if flips != 16:
        raise kwmeas.MeasureError(f"{tag}: the test write flipped {flips:g} of 16 cells")


def readings(figures, constants):
    """Reading, mean and largest shift and their ratio for every case."""
    for tag in list(CASES) + ["cv"]:
        flipped(figures, tag)

    # sensitivity of the die from its calibration step
    fresh, stepped, step_mv, vdda = kwmeas.require(figures, ["f_fresh_mhz", "f_cv_mhz", "dv_cal_mv", "vdda_run_v"])
    sensitivity = kwmeas.die_sensitivity_pct_per_mv(fresh, stepped, step_mv, constants["k_cal"])
    sensitivity *= kwmeas.supply_ratio(vdda, constants)

    # read every case against the fresh row
    results = {}
    for tag, (mean_want, max_want) in CASES.items():
        frequency, mean_mv, max_mv = kwmeas.require(
            figures, [f"f_{tag}_mhz", f"mean_shift_{tag}_mv", f"max_shift_{tag}_mv"])
        if abs(mean_mv - mean_want) > SHIFT_TOLERANCE_MV or abs(max_mv - max_want) > SHIFT_TOLERANCE_MV:
            raise kwmeas.MeasureError(
                f"{tag}: applied mean {mean_mv} and largest {max_mv} mV, expected {mean_want} and {max_want}")
        reading = kwmeas.reading_mv(fresh, frequency, sensitivity) + 0.0
        ratio = reading / mean_mv if mean_mv > 0 else None
        results[tag] = {"reading_mv": reading, "mean_shift_mv": mean_mv, "max_shift_mv": max_mv, "ratio": ratio}
    return sensitivity, results


def table(results):
    header = ["case", "reading mV", "mean mV", "largest mV", "reading/mean"]
    rows = [[tag, f"{r['reading_mv']:.2f}", f"{r['mean_shift_mv']:.2f}", f"{r['max_shift_mv']:.2f}",
             "-" if r["ratio"] is None else f"{r['ratio']:.3f}"] for tag, r in results.items()]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in [header] + rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="run.log of the bench (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    if args.log:
        log = Path(args.log)
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("no run.log given and SIGNOFF_DIR is not set", flush=True)
        return 1

    # read the run and the committed calibration constants
    print(f"reading {log}", flush=True)
    try:
        if not log.is_file():
            raise kwmeas.MeasureError(f"{log}: no log")
        figures = check_run(log.read_text(errors="replace"))
        constants = kwmeas.read_calibration((ROOT / "cal/kcal.inc").read_text())
        sensitivity, results = readings(figures, constants)
    except kwmeas.MeasureError as error:
        print(f"uneven: {error}", flush=True)
        return 1

    # print the figures, then the table
    print(f"s_die_pct_per_mv = {sensitivity:.6f}")
    for tag, result in results.items():
        print(f"reading_{tag}_mv = {result['reading_mv']:.3f}")
        if result["ratio"] is not None:
            print(f"ratio_{tag} = {result['ratio']:.4f}")
    print(table(results), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
