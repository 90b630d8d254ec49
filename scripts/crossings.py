"""Crossing table of the block benches"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")
ERROR_LINE = re.compile(r"^\s*error\b.*$", re.IGNORECASE)


class RunError(ValueError):
    pass


def parse_run(run):
    """Split BENCH:CORNER as the Makefile passes it."""
    parts = run.split(":")
    if len(parts) != 2 or not all(parts):
        raise RunError(f"run '{run}' is not BENCH:CORNER")
    return parts[0], parts[1]


def log_path(root, bench, corner):
    """Log that signoff sim leaves for one run under its own --out folder."""
    return Path(root) / bench / corner / "spec" / bench / corner / "run.log"


def sim_status(root, bench, corner):
    """Exit status of signoff sim and its first line, as the Makefile saves them; None if absent."""
    status = Path(root) / bench / f"{corner}.rc"
    if not status.is_file():
        return None
    try:
        code = int(status.read_text().strip())
    except ValueError as error:
        raise RunError(f"{status}: no exit status") from error
    if code == 0:
        return None
    output = Path(root) / bench / f"{corner}.txt"
    first = output.read_text(errors="replace").strip().splitlines()[:1] if output.is_file() else []
    return f"signoff sim exited {code}" + (f" ({first[0]})" if first else "")


def read_figures(text):
    """Figures printed as 'name = number', the last value of each name, and the error lines."""
    figures = {}
    errors = []
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            errors.append(line.strip())
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            errors.append(f"{match.group(1)} is {match.group(2)}")
            continue
        figures[match.group(1)] = value
    return figures, errors


def read_log(path):
    """Figures of one run's log; a log that is missing, unreadable or without figures fails."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no log")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: unreadable ({error})") from error
    figures, errors = read_figures(text)
    if not figures:
        raise RunError(f"{path}: no figures")
    return figures, errors


def format_value(value):
    if value is None:
        return "-"
    return f"{value:.4g}"


def build_table(results):
    """One block of lines per bench: a row per figure, a column per crossing."""
    benches = []
    for bench, _ in results:
        if bench not in benches:
            benches.append(bench)

    lines = []
    for bench in benches:
        runs = [(corner, result) for (name, corner), result in results.items() if name == bench]
        corners = [corner for corner, _ in runs]
        names = []
        for _, result in runs:
            for name in result.get("figures", {}):
                if name not in names:
                    names.append(name)
        width = max([len(bench)] + [len(name) for name in names]) + 2
        column = max([12] + [len(corner) + 2 for corner in corners])
        lines.append(bench.ljust(width) + "".join(corner.rjust(column) for corner in corners))
        for name in names:
            cells = [format_value(result.get("figures", {}).get(name)) for _, result in runs]
            lines.append(name.ljust(width) + "".join(cell.rjust(column) for cell in cells))
        for corner, result in runs:
            if "failure" in result:
                lines.append(f"  {corner}: {result['failure']}")
            for error in result.get("errors", []):
                lines.append(f"  {corner}: {error}")
        lines.append("")
    return "\n".join(lines)


def collect(root, runs):
    """Read every run in order; results keep the failures beside the figures."""
    results = {}
    for run in runs:
        bench, corner = parse_run(run)
        try:
            figures, errors = read_log(log_path(root, bench, corner))
            status = sim_status(root, bench, corner)
        except RunError as error:
            print(f"{bench} at {corner}: {error}", flush=True)
            results[(bench, corner)] = {"failure": str(error).split(": ", 1)[-1]}
            continue
        result = {"figures": figures, "errors": errors}

        # keep the figures of a voided run, but count it as failed
        if status:
            result["failure"] = status
            print(f"{bench} at {corner}: {len(figures)} figures, {status}", flush=True)
        else:
            print(f"{bench} at {corner}: {len(figures)} figures", flush=True)
        results[(bench, corner)] = result
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default="build/crossings", help="folder of the runs' --out folders")
    parser.add_argument("--out", default=None, help="table file (default ROOT/table.txt)")
    parser.add_argument("runs", nargs="+", metavar="BENCH:CORNER")
    args = parser.parse_args(argv)

    try:
        results = collect(args.root, args.runs)
    except RunError as error:
        print(error, file=sys.stderr)
        return 2

    # write the table even with failed runs, so that the others can be read
    out = Path(args.out) if args.out else Path(args.root) / "table.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(build_table(results))
    print(f"table in {out}", flush=True)

    failed = [run for run, result in results.items() if "failure" in result]
    if failed:
        print(f"{len(failed)} of {len(results)} runs failed or gave no figures:", flush=True)
        for bench, corner in failed:
            print(f"  {bench} at {corner}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
