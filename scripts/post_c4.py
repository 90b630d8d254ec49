#!/usr/bin/env python3
"""Table of the c4 bench's runs"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossings  # noqa: E402

VOIDING = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|stopped at", re.IGNORECASE)

NOMINAL = "tt_temp_27"
TAGS = ["p0", "p20", "n0"]
FIGURES = ["f_p0_mhz", "f_n0_mhz", "f_p20_mhz", "s_die_pct_per_mv", "pattern_pct", "false_shift_mv",
           "mismatch_moved_mv"] + [f"cells_flipped_{tag}" for tag in TAGS] + [f"temp_{tag}_c" for tag in TAGS]


class RunError(ValueError):
    pass


def run_names(samples):
    """Run folders that signoff sim leaves: the nominal point, then one per sample."""
    return [NOMINAL] + [f"{NOMINAL}_sample_{index}" for index in range(1, samples + 1)]


def read_run(path):
    """Figures of one run; a missing log, a voiding line, a missing figure or a row not flipped fails."""
    if not path.is_file():
        raise RunError("no log")
    text = path.read_text(errors="replace")
    voiding = [line.strip() for line in text.splitlines() if VOIDING.search(line)]
    if voiding:
        raise RunError(f"voided ({voiding[0]})")

    figures, errors = crossings.read_figures(text)
    if errors:
        raise RunError(errors[0])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError("missing " + ", ".join(missing))

    not_flipped = [tag for tag in TAGS if figures[f"cells_flipped_{tag}"] != 16]
    if not_flipped:
        raise RunError("test write did not flip every cell in " + ", ".join(not_flipped))
    if abs(figures["mismatch_moved_mv"]) > 1e-6:
        raise RunError(f"the reset moved the mismatch by {figures['mismatch_moved_mv']} mV")
    return figures


def table(results):
    header = ["run", "f P MHz", "f ~P MHz", "f P+20 MHz", "S %/mV", "P vs ~P %", "false mV", "status"]
    rows = []
    for name, result in results.items():
        label = "nominal" if name == NOMINAL else name.replace(f"{NOMINAL}_", "")
        if "failure" in result:
            rows.append([label] + ["-"] * 6 + [result["failure"]])
            continue
        figures = result["figures"]
        rows.append([label,
                     f"{figures['f_p0_mhz']:.3f}", f"{figures['f_n0_mhz']:.3f}", f"{figures['f_p20_mhz']:.3f}",
                     f"{figures['s_die_pct_per_mv']:.4f}", f"{figures['pattern_pct']:+.4f}",
                     f"{figures['false_shift_mv']:+.2f}", "ok"])
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in [header] + rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default="build/c4", help="folder that holds sim/, sim.rc and sim.txt")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples that were asked for")
    args = parser.parse_args(argv)
    root = Path(args.root)

    # read the exit status of signoff sim
    status_file = root / "sim.rc"
    if not status_file.is_file():
        print(f"{status_file}: no exit status of signoff sim", flush=True)
        return 1
    status = status_file.read_text().strip()
    print(f"signoff sim exited {status}", flush=True)

    # read every run in order
    results = {}
    for name in run_names(args.samples):
        log = root / "sim" / "spec" / "c4" / name / "run.log"
        try:
            results[name] = {"figures": read_run(log)}
            print(f"{name}: read", flush=True)
        except RunError as error:
            results[name] = {"failure": str(error)}
            print(f"{name}: {error}", flush=True)

    text = table(results)
    shifts = [result["figures"]["false_shift_mv"] for name, result in results.items()
              if name != NOMINAL and "figures" in result]
    if shifts:
        rms = math.sqrt(sum(shift * shift for shift in shifts) / len(shifts))
        mean = sum(shifts) / len(shifts)
        text += f"\nfalse shift over {len(shifts)} samples: rms {rms:.2f} mV, mean {mean:+.2f} mV"
        text += f", largest {max(shifts, key=abs):+.2f} mV"
    text += ("\nsign: positive when the fresh count was taken with the row holding ~P and the reading"
             " with P, so the die reads aged\n")
    print(text, flush=True)
    (root / "table.txt").write_text(text)

    failed = [name for name, result in results.items() if "failure" in result]
    if status != "0" or failed:
        print(f"{len(failed)} of {len(results)} runs failed, signoff sim exited {status}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
