#!/usr/bin/env python3
"""Loop gain by Tian's double injection"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS_FILE = "loop_cells.spice"
POINT_LINE = re.compile(r"^loop point (\w+)\s*$", re.MULTILINE)
DONE_LINE = "loop_done = 1"
# Phase of the loop gain at the sweep's first point, beyond which the loop is not negative there
LOW_PHASE_DEG = 60.0


def split_gate(text, subckt, gate, other, new_net):
    """Move the gate of the one MOS in subckt with gate `gate` and drain or source `other` to new_net."""
    lines = text.splitlines()
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if not inside or key[0] not in "xm" or len(words) < 6:
            continue
        drain, grid, source = (w.lower() for w in words[1:4])
        if "mos" not in words[5].lower():
            continue
        if grid == gate.lower() and other.lower() in (drain, source):
            found.append(index)
    if not found:
        raise kwmeas.MeasureError(f"no MOS in {subckt} with gate {gate} and a terminal on {other}")
    if len(found) > 1:
        raise kwmeas.MeasureError(f"{len(found)} MOS in {subckt} with gate {gate} on {other}; expected one")
    words = lines[found[0]].split()
    words[2] = new_net
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def parse_split(spec):
    parts = spec.split("/")
    if len(parts) != 3 or not all(parts):
        raise kwmeas.MeasureError(f"break {spec!r} is not CELL/GATE/OTHER")
    return parts


def read_columns(path, vectors=3):
    """Frequency and complex vectors from an ngspice wrdata file."""
    if not path.exists():
        raise kwmeas.MeasureError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise kwmeas.MeasureError(f"{path.name} does not parse: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 3 * vectors:
        raise kwmeas.MeasureError(f"{path.name} holds {data.shape}, expected {vectors} complex vectors")
    if not np.all(np.isfinite(data)):
        raise kwmeas.MeasureError(f"{path.name} holds a value that is not finite")
    freq = data[:, 0]
    for column in range(1, vectors):
        if not np.allclose(data[:, 3 * column], freq):
            raise kwmeas.MeasureError(f"{path.name}: vectors on different frequencies")
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    return freq, values


def double_injection(driver_v, receiver_v, probe_i_current):
    """Loop gain from the two runs.

    Voltage run: 1 V in series, receiver side positive (receiver = driver + 1).
    Current run: 1 A into the driver side; probe_i_current is the probe source's current there,
    which ngspice counts from the receiver side to the driver side.
    """
    tv = -driver_v / receiver_v
    forward = -probe_i_current
    ti = (1.0 - forward) / forward
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(freq, gain):
    """Smallest phase margin over the unity crossings, its frequency and the low-frequency gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise kwmeas.MeasureError("frequency and gain must be 1-D, equal and longer than two points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise kwmeas.MeasureError("frequency is not positive and increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise kwmeas.MeasureError("loop gain holds a zero or a value that is not finite")

    # Take the phase from the first point, where a negative loop sits near 0 deg
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > LOW_PHASE_DEG:
        raise kwmeas.MeasureError(f"loop gain starts at {phase[0]:.1f} deg: not a negative loop there")
    level = np.log10(np.abs(gain))
    if level[0] <= 0:
        raise kwmeas.MeasureError("loop gain is below unity at the first frequency")
    if level[-1] >= 0:
        raise kwmeas.MeasureError("loop gain is still above unity at the last frequency")

    # Interpolate every crossing of unity on a log frequency axis
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    results = []
    logf = np.log10(freq)
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        at = logf[k] + share * (logf[k + 1] - logf[k])
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        results.append((180.0 + angle, 10 ** at))
    margin, crossing = min(results)
    return margin, crossing, 20 * level[0]


def point_gain(folder, tag):
    freq, (driver_v, receiver_v, _) = read_columns(folder / f"{tag}_voltage.txt")
    freq_i, (_, _, probe_i) = read_columns(folder / f"{tag}_current.txt")
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise kwmeas.MeasureError(f"{tag}: the two runs are on different frequencies")
    return freq, double_injection(driver_v, receiver_v, probe_i)


def worst_point(results):
    """The point with the smallest margin; results maps tag to (margin, crossing, gain)."""
    if not results:
        raise kwmeas.MeasureError("no loop points were measured")
    return min(results.items(), key=lambda item: item[1][0])


def evaluate(folder, log_text):
    """Margins of every point the deck announced, and the worst."""
    if DONE_LINE not in log_text:
        raise kwmeas.MeasureError("the deck did not finish")
    tags = POINT_LINE.findall(log_text)
    if len(set(tags)) != len(tags):
        raise kwmeas.MeasureError("a loop point appears twice")
    results = {}
    for tag in tags:
        freq, gain = point_gain(folder, tag)
        results[tag] = margins(freq, gain)
    return results, worst_point(results)


def write_spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def env_path(name):
    value = os.environ.get(name, "")
    if not value:
        raise SystemExit(f"loop_bench: {name} is not set; run through signoff")
    return Path(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="loop deck under benches/")
    parser.add_argument("splits", nargs="+", help="CELL/GATE/OTHER: the MOS whose gate is split to GATE_loop")
    args = parser.parse_args()

    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    folder = env_path("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # Split each broken gate from its net, so a probe can sit between them
    text = netlist.read_text()
    for spec in args.splits:
        cell, gate, other = parse_split(spec)
        text = split_gate(text, cell, gate, other, f"{gate}_loop")
        print(f"loop_bench: gate {gate} of {cell} split at its MOS on {other}", flush=True)
    (folder / CELLS_FILE).write_text(text)

    # Put the header and the split cells under the deck's title
    deck_lines = (ROOT / args.deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    deck = [deck_lines[0], f".include {header}", f".include {CELLS_FILE}"] + deck_lines[1:]
    deck_name = Path(args.deck).name
    (folder / deck_name).write_text("\n".join(deck) + "\n")

    print(f"loop_bench: running {deck_name}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / "loop.log").read_text(errors="replace")
    failed = result.returncode != 0 or "simulation(s) aborted" in log_text
    errors = [line for line in log_text.splitlines() if line.lower().startswith("error")]
    if failed or errors:
        for line in errors[:5]:
            print(f"loop_bench: {line}")
        raise SystemExit(f"loop_bench: ngspice failed, see {folder / 'loop.log'}")

    try:
        operating = kwmeas.parse_figures(log_text)
        results, (worst_tag, (worst_margin, worst_crossing, _)) = evaluate(folder, log_text)
    except kwmeas.MeasureError as exc:
        raise SystemExit(f"loop_bench: {exc}")

    # Operating points as the deck printed them, then the margins
    for name, value in operating.items():
        if name != "loop_done":
            print(f"{name} = {value:.6g}")
    for tag, (margin, crossing, low_db) in results.items():
        print(f"loop_bench: {tag}: margin {margin:.1f} deg at {crossing / 1e6:.1f} MHz, {low_db:.1f} dB at the first point")
        print(f"pm_{tag}_deg = {margin:.3f}")
        print(f"ugf_{tag}_mhz = {crossing / 1e6:.4g}")
        print(f"gain_{tag}_db = {low_db:.3f}")
    print(f"loop_bench: worst point {worst_tag}")
    print(f"pm_deg = {worst_margin:.3f}")
    print(f"ugf_mhz = {worst_crossing / 1e6:.4g}")


if __name__ == "__main__":
    main()
