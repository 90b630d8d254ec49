#!/usr/bin/env python3
"""Sensitivity at 27 C against the committed calibration constant"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

SHIFT_MV = 50.0


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    figures = kwmeas.parse_figures(log.read_text(errors="replace"))
    committed, f0, f50 = kwmeas.require(figures, ["s27_pct_per_mv", "f_s0_mhz", "f_s50_mhz"])
    now = kwmeas.sensitivity_pct_per_mv(f0, f50, SHIFT_MV)
    move = 100.0 * (now - committed) / committed
    print(f"s27_now_pct_per_mv = {now:.6f}")
    print(f"move_signed_pct = {move:.3f}")
    print(f"move_pct = {abs(move):.3f}")


if __name__ == "__main__":
    main()
