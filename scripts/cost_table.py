#!/usr/bin/env python3
"""Cost of the sign-off's channel benches, from the run folders of one run"""

import argparse
import re
import sys
from pathlib import Path

TRANSIENT = re.compile(r"^cost: transient to (\S+) s\s*$", re.M)


def run_cost(folder):
    """Transients, simulated seconds and wall seconds of one run folder"""
    # A deck's run writes run.log, a command bench's command.log, each beside its .cmd
    for name in ("run.log", "command.log"):
        log = folder / name
        start = folder / f"{name}.cmd"
        if log.exists() and start.exists():
            break
    else:
        raise ValueError(f"{folder}: no run.log or command.log with its .cmd")
    stops = []
    for raw in TRANSIENT.findall(log.read_text(errors="replace")):
        try:
            stops.append(float(raw))
        except ValueError as exc:
            raise ValueError(f"{folder}: transient stop {raw!r} is not a number") from exc
    wall = log.stat().st_mtime - start.stat().st_mtime
    if wall < 0:
        raise ValueError(f"{folder}: run.log is older than its command")
    return len(stops), sum(stops), wall


def bench_costs(spec, benches):
    """One row per bench: runs, transients, simulated us, wall s summed and longest"""
    rows = []
    for bench in benches:
        folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
        if not folders:
            raise ValueError(f"{spec / bench}: no run folders")
        costs = [run_cost(folder) for folder in folders]
        transients = sum(cost[0] for cost in costs)
        if transients == 0:
            raise ValueError(f"{bench}: no transient printed its cost line")
        longest = max(costs, key=lambda cost: cost[2])
        rows.append({"bench": bench, "runs": len(costs), "transients": transients,
                     "simulated_us": 1e6 * sum(cost[1] for cost in costs),
                     "wall_s": sum(cost[2] for cost in costs), "longest_s": longest[2]})
    return rows


def table(rows):
    lines = ["| Bench | Runs | Transients | Simulated, us | Run time, s | Longest run, s |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['bench']} | {row['runs']} | {row['transients']} | {row['simulated_us']:.1f} "
                     f"| {row['wall_s']:.0f} | {row['longest_s']:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the sign-off's spec folder, e.g. build/signoff/kalagewatch/spec")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    print(f"cost_table: reading {args.spec}", file=sys.stderr)
    try:
        rows = bench_costs(args.spec, args.benches)
    except ValueError as exc:
        raise SystemExit(f"cost_table: {exc}")
    print(table(rows))


if __name__ == "__main__":
    main()
