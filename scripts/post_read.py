#!/usr/bin/env python3
"""Reading errors of the read bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    figures = kwmeas.parse_figures(log.read_text(errors="replace"))
    s27, f0, f50 = kwmeas.require(figures, ["s27_pct_per_mv", "f_s0_mhz", "f_s50_mhz"])
    reading50 = kwmeas.reading_mv(f0, f50, s27)
    print(f"reading50_mv = {reading50:.3f}")
    print(f"err50_mv = {abs(reading50 - 50.0):.3f}")
    if "f_s5_mhz" in figures:
        reading5 = kwmeas.reading_mv(f0, figures["f_s5_mhz"], s27)
        print(f"reading5_mv = {reading5:.3f}")
        print(f"err5_mv = {abs(reading5 - 5.0):.3f}")


if __name__ == "__main__":
    main()
