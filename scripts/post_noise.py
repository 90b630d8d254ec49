#!/usr/bin/env python3
"""Reading noise in mV of shift from the noise bench"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

# Chain at tt from chan, clean-clone CI run of 6e12f07 (README, Levels): HOLD - VZ at 0 mV
# and f at 0 and 100 mV of shift
CHAN_SIG0_MV = 124.8
CHAN_F0_MHZ = 138.2
CHAN_F100_MHZ = 116.3
CHAN_SPAN_MV = 100.0

# Product window, 2000 clk cycles at 50 MHz
WINDOW_S = 40e-6
BUDGET_MV = 1.0

FIGURES = ["capture_uv", "capture_75n_uv", "count_uv", "ktc_uv", "loop_bw_mhz"]


def sensitivities(sig0_mv, f0_mhz, f100_mhz, span_mv):
    """HOLD - VZ and f per mV of shift, from a run at 0 mV and one at span_mv."""
    if not (sig0_mv > 0 and f0_mhz > 0 and span_mv > 0):
        raise kwmeas.MeasureError("the chain's levels must be positive")
    fall = f0_mhz - f100_mhz
    if fall <= 0:
        raise kwmeas.MeasureError("the frequency did not fall with the shift")
    # the chain is proportional, so HOLD - VZ falls by f's relative fall; the VCO's minimum
    # current makes that slightly low, which errs towards more noise
    return sig0_mv * fall / f0_mhz / span_mv, fall / span_mv


def estimate(figures, window_s=WINDOW_S):
    capture_uv, capture_75n_uv, count_uv, ktc_uv, _ = kwmeas.require(figures, FIGURES)
    for name in FIGURES:
        if figures[name] <= 0:
            raise kwmeas.MeasureError(f"{name} is not positive")
    hold_per_mv, f_per_mv = sensitivities(CHAN_SIG0_MV, CHAN_F0_MHZ, CHAN_F100_MHZ, CHAN_SPAN_MV)
    capture_mv = max(capture_uv, capture_75n_uv) / 1000 / hold_per_mv
    count_mv = count_uv / 1000 / hold_per_mv
    return {
        "hold_per_mv": hold_per_mv,
        "f_per_mv_mhz": f_per_mv,
        "capture_mv": capture_mv,
        "count_mv": count_mv,
        "total_mv": math.hypot(capture_mv, count_mv),
        "ktc_floor_mv": ktc_uv / 1000 / hold_per_mv,
        "quantisation_mv": 1 / (f_per_mv * 1e6 * window_s),
        "budget_mv": BUDGET_MV,
    }


def main():
    if len(sys.argv) > 1:
        log = Path(sys.argv[1])
    else:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.exists():
        raise kwmeas.MeasureError(f"{log} was not written")
    print(f"reading {log}")
    result = estimate(kwmeas.parse_figures(log.read_text(errors="replace")))
    print(f"hold_per_mv = {result['hold_per_mv']:.4f}")
    print(f"f_per_mv_mhz = {result['f_per_mv_mhz']:.4f}")
    print(f"capture_mv = {result['capture_mv']:.3f}")
    print(f"count_mv = {result['count_mv']:.3f}")
    print(f"total_mv = {result['total_mv']:.3f}")
    print(f"budget_mv = {result['budget_mv']:.3f}")
    print(f"ktc_floor_mv = {result['ktc_floor_mv']:.3f}")
    print(f"quantisation_mv = {result['quantisation_mv']:.3f}")
    verdict = "within" if result["total_mv"] < BUDGET_MV else "over"
    print(f"estimate: {result['total_mv']:.2f} mV rms, {verdict} the {BUDGET_MV:.0f} mV budget; "
          f"quantisation of one count is {result['quantisation_mv']:.3f} mV apart from it")


if __name__ == "__main__":
    try:
        main()
    except (kwmeas.MeasureError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
