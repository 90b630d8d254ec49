#!/usr/bin/env python3
"""kalagewatch whole-circuit bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kwmeas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SHIFT_MV = 50.0
WINDOW_CYCLES = 16
STOP_US = 4.0
RUN_TIMEOUT_S = 3000

LOGIC_SOURCES = ["rtl/kw_ctrl.sv", "tb/kw_memctl.sv", "tb/kw_top_logic.sv"]
LOGIC_LINE = re.compile(r"kw_top_logic: (\w+) = (-?\d+)")


def env_path(name):
    value = os.environ.get(name, "")
    if not value:
        raise SystemExit(f"top_bench: {name} is not set; run through signoff")
    return Path(value)


def buses(prefix, high=15):
    return " ".join(f"{prefix}{i}" for i in range(high, -1, -1))


def aging_lines(shift_v):
    lines = []
    for cell, side in kwmeas.stressed_sides():
        device = f"@n.xtop.xrow.xc{cell}.{side}.nsg13_lv_pmos[delvto]"
        lines.append(f"let drawn = {device}")
        lines.append(f"let aged = drawn + {shift_v:.6f}")
        lines.append(f"alter {device} = aged")
    return "\n".join(lines)


def largest_step():
    """Largest time step of the channel decks, read from their transient line"""
    text = (ROOT / "benches/kw_tran.ctl").read_text()
    found = re.search(r"^tran \S+ \$t_stop 0 (\S+)$", text, re.M)
    if not found:
        raise SystemExit("top_bench: no largest step in benches/kw_tran.ctl")
    return found.group(1)


def initial_state():
    # Start every cell in the complement of the pattern so the first write really flips it
    lines = []
    vdda_text = os.environ.get("SIGNOFF_VDDA", "")
    if not vdda_text:
        raise SystemExit("top_bench: SIGNOFF_VDDA is not set; run through signoff")
    vdda = float(vdda_text)
    for cell in range(kwmeas.CELLS):
        bit = (kwmeas.PATTERN >> cell) & 1
        q = 0.0 if bit else vdda
        lines.append(f".ic v(xtop.xrow.xc{cell}.q)={q} v(xtop.xrow.xc{cell}.qb)={vdda - q}")
    return "\n".join(lines)


def deck(header, netlist, shift_mv, fresh):
    d_bus = " ".join(f"d{i}" for i in range(16))
    q_bus = " ".join(f"q{i}" for i in range(16))
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    digital_out = ["run", "en", "test", "pd_rst", "wli", "pre_n", "we", "sae"] + [f"d{i}" for i in range(15, -1, -1)]
    buffers = "\n".join(f"xbuf_{n} {n} b_{n} vddd 0 sg13g2_buf_1" for n in digital_out)
    digital_in = ["vco"] + [f"q{i}" for i in range(15, -1, -1)]
    inputs = "\n".join(f"xin_{n} c_{n} {'vco_out' if n == 'vco' else n} vddd 0 sg13g2_buf_1" for n in digital_in)
    return f"""* kalagewatch whole circuit, shift {shift_mv} mV
.include {header}
.include {netlist}
.include {ROOT}/spice/kw_row16.spice
.include {ROOT}/spice/kw_monitor.spice
.include {ROOT}/spice/kw_top.spice
.include {stdcells}

* supplies
vdda vdda 0 {{vdda}}
vddm vddm 0 {{vdd}}
vddd vddd 0 {{vdd}}

xtop en test pd_rst run wli pre_n we sae {d_bus}
+ {q_bus} vco_out vdda vddm 0 kw_top

* logic in Icarus; one threshold, because a band between two gives an unknown state, and
* Icarus counts both 0-to-X and X-to-1 as rising edges of the VCO clock
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p)
.model to_pins dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
.model logic d_cosim simulation="ivlng" sim_args=["kw_top_logic" "+fresh={fresh}" "+window={WINDOW_CYCLES}"]
ain [c_vco {buses('c_q')}] [l_vco {buses('l_q')}] to_logic
alogic [l_vco {buses('l_q')}] [{' '.join('l_' + n for n in digital_out)}] logic
aout [{' '.join('l_' + n for n in digital_out)}] [{' '.join('b_' + n for n in digital_out)}] to_pins

* kit buffers drive every pin, and take VCO_OUT and the row's outputs into the logic
{buffers}
{inputs}

{initial_state()}

* the channel's options and step control; the aged run's operating point at slow, -20 C
* needs the 1 Tohm shunt
bvrs vrs 0 v=v(vdda)-v(xtop.xmon.vsns)
.include {ROOT}/benches/kw_options.spice
.include {ROOT}/benches/kw_stepctl.spice

.control
set num_threads=1
save v(vco_out) v(xtop.xmon.hold) v(xtop.xmon.vz) v(test) v(en) v(run)
{aging_lines(shift_mv / 1000.0)}
tran 1n {STOP_US}u 0 {largest_step()}
meas tran hold_max max v(xtop.xmon.hold)
echo "hold_max = $&hold_max"
let vh = 0.5 * vecmax(v(en))
meas tran hold_run find v(xtop.xmon.hold) when v(run)=vh rise=1
meas tran hold_stop find v(xtop.xmon.hold) when v(run)=vh fall=1
meas tran vz_run find v(xtop.xmon.vz) when v(run)=vh rise=1
let sig_mv = 1000 * (hold_run - vz_run)
let drift_mv = 1000 * (hold_stop - hold_run)
echo "sig_run_mv = $&sig_mv"
echo "hold_drift_mv = $&drift_mv"
echo "done_run = 1"
.endc
.end
"""


def run(tag, header, netlist, shift_mv, fresh, workdir):
    folder = workdir / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kw_top.sp").write_text(deck(header, netlist, shift_mv, fresh))
    spiceinit = workdir / ".spiceinit"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    print(f"top_bench: {tag} run, shift {shift_mv} mV, fresh {fresh}", flush=True)
    print(f"cost: transient to {STOP_US * 1e-6:g} s", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "kw_top.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
    text = (folder / "run.log").read_text(errors="replace")
    aborted = "simulation(s) aborted" in text or "Timestep too small" in text
    if result.returncode != 0 or aborted or "done_run = 1" not in text:
        raise SystemExit(f"top_bench: {tag} run failed, see {folder / 'run.log'}")
    values = {name: int(value) for name, value in LOGIC_LINE.findall(text)}
    for name in ("count", "delta", "logic_errors"):
        if name not in values:
            raise SystemExit(f"top_bench: {tag} run printed no {name}, see {folder / 'run.log'}")
    if not spiceinit.exists():
        raise SystemExit("top_bench: start-up file missing")
    return values, kwmeas.parse_figures(text)


def write_spiceinit(workdir):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    workdir = env_path("SIGNOFF_DIR")
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)

    # Compile the logic beside the runs
    for tag in ("fresh", "aged"):
        (workdir / tag).mkdir(parents=True, exist_ok=True)
        subprocess.run(["iverilog", "-g2012", "-o", str(workdir / tag / "kw_top_logic")]
                       + [str(ROOT / s) for s in LOGIC_SOURCES], check=True)

    fresh_values, fresh_figures = run("fresh", header, netlist, 0.0, 0, workdir)
    fresh_count = fresh_values["count"]
    aged_values, aged_figures = run("aged", header, netlist, SHIFT_MV, fresh_count, workdir)
    aged_count = aged_values["count"]
    delta = aged_values["delta"]

    errors = fresh_values["logic_errors"] + aged_values["logic_errors"]
    if fresh_count <= 0:
        errors += 1
        print("top_bench: fresh count is zero")
    if delta != aged_count - fresh_count:
        errors += 1
        print("top_bench: delta is not the aged count less the fresh count")
    if delta >= 0:
        errors += 1
        print("top_bench: aging did not lower the count")

    shift_pct_per_mv = -100.0 * delta / fresh_count / SHIFT_MV if fresh_count > 0 else 0.0
    print(f"fresh_count = {fresh_count}")
    print(f"aged_count = {aged_count}")
    print(f"delta = {delta}")
    print(f"shift_pct_per_mv = {shift_pct_per_mv:.5f}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
