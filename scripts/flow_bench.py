#!/usr/bin/env python3
"""kw_ctrl place and route on ihp-sg13g2"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "kw_ctrl"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
MAX_THREADS = 4


def say(text):
    print(f"flow_bench: {text}", flush=True)


def fail(text):
    say(f"FAILED: {text}")
    sys.exit(1)


def tail(path, lines=30):
    if path.exists():
        for line in path.read_text(errors="replace").splitlines()[-lines:]:
            print(f"  | {line}", flush=True)


def run_logged(command, log, env, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail(log)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def count_markers(path):
    if not path.exists():
        fail(f"no DRC report at {path}")
    return len(re.findall(r"^\s*violation type:", path.read_text(), re.MULTILINE))


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} is not a number ({text!r})")
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{what} is unconstrained ({text})")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    threads = max(1, min(MAX_THREADS, len(os.sched_getaffinity(0))))

    # Start from an empty design folder
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Yosys's abc can hang on a long temporary path, so TMPDIR is kept short. The stock flow's
    # Makefile runs its stages one after another: under `make -j3 test` the parallel flags and
    # job server reach it through MAKEFLAGS, and its floorplan stage then stops on a missing
    # intermediate (2_1_floorplan.sdc), so the flow gets a make of its own.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["TMPDIR"] = "/tmp"
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={threads}"]
    say(f"building in {work} with {threads} threads")

    # Run the stock flow stage by stage
    start = time.monotonic()
    for stage in STAGES:
        begun = time.monotonic()
        say(f"{stage} ...")
        run_logged(make + [stage], work / f"make_{stage}.log", env, work)
        say(f"{stage} done in {time.monotonic() - begun:.0f} s")

    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            fail(f"the flow left no {name}")

    # Time and check the final layout
    say("timing the final layout at slow and fast")
    library = Path(flow_home, "platforms", PLATFORM, "lib")
    report_env = dict(env, KW_RESULTS=str(results), KW_REPORTS=str(reports),
                      KW_SDC=str(FLOW / "kw_ctrl.sdc"),
                      SLOW_LIB_FILES=str(library / SLOW_LIB), FAST_LIB_FILES=str(library / FAST_LIB))
    report_log = work / "final_report.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", str(threads), "-exit",
                str(FLOW / "kw_ctrl_report.tcl")], report_log, report_env, work)
    text = report_log.read_text(errors="replace")

    slacks = {}
    for kind, corner, value in re.findall(r"^kw_report slack (setup|hold) (slow|fast) (\S+)$",
                                          text, re.MULTILINE):
        slacks[kind, corner] = finite(value, f"{kind} slack at {corner}")
    for kind in ("setup", "hold"):
        for corner in ("slow", "fast"):
            if (kind, corner) not in slacks:
                fail(f"no {kind} slack at {corner} in {report_log}")
            say(f"{kind} slack at {corner}: {slacks[kind, corner]:.3f} ns")

    counts = {}
    for name in ("antenna", "unrouted"):
        match = re.search(rf"^kw_report {name} (\d+)$", text, re.MULTILINE)
        if not match:
            fail(f"no {name} count in {report_log}")
        counts[name] = int(match.group(1))

    # The router's own report covers the design before filling, check_drc the final one.
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing", (logs / "5_2_route.log")
                     .read_text(errors="replace"), re.MULTILINE):
        fail("the detailed route did not complete")
    counts["route"] = count_markers(reports / "5_route_drc.rpt")
    counts["final"] = count_markers(reports / "kw_final_drc.rpt")
    labels = {"route": "router DRC markers", "final": "final DRC markers",
              "antenna": "antenna violations", "unrouted": "unrouted nets"}
    for name, value in counts.items():
        say(f"{labels[name]}: {value}")
    say(f"flow and report took {time.monotonic() - start:.0f} s")

    setup = min(slacks["setup", corner] for corner in ("slow", "fast"))
    hold = min(slacks["hold", corner] for corner in ("slow", "fast"))
    violations = (max(counts["route"], counts["final"]) + counts["antenna"]
                  + counts["unrouted"])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
