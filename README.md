# kalagewatch

kalagewatch is an aging monitor for one 16-cell row of a frame-buffer SRAM on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It measures the NBTI drift of the row's pull-up
devices by their write current. With test high, the row's supply current flows through an rsil
sense resistor while the row is written with the complement of the data it held, so every aged
pull-up fights its access device. An I-V stage and a peak detector hold the peak of that current,
and a current-starved ring VCO turns it into a frequency. The logic counts the frequency in a
gated window and subtracts the fresh count of the same die, row and held pattern.

```
 VDDA ──┬──────────[kw_hdr: header MH, off while TEST]─────────┬── VDDAR (cell rail, 2.4 pF)
        └─[RS]─ VSNS ─[kw_hdr: steering MS, on while TEST]─────┘      │
          kw_ivs                                      16 x kw_bitcell ── WL ◄── kw_wldrv
            │ VIV, VZ                                 16 x kw_colio, kw_arrload (other 63 rows)
            ▼
          kw_pkd ── HOLD ──► kw_vco ── VCO_OUT ──► kw_ctrl (count, delta = count - fresh)
            ▲                   ▲
            └──── kw_bias (beta multiplier, start-up, EN) ─── IWLT to kw_wldrv
```

A positive threshold shift of a pull-up lowers its current, so aging lowers the held peak, the
frequency and the count. The shift is read as `-(delta / fresh) x 100 / S27`, with S27 the
relative sensitivity in %/mV of the typical chain at 27 C (`cal/s27.inc`, written by
`make calibrate`).

## Results

Every figure below is from a schematic simulation (no block is drawn yet) and names the run
that produced it. Rows marked open are listed in `signoff/pending` with their reason.

The run behind each figure is named in the last column: "CI" is the sign-off run of the
committed tree (`signoff run signoff/kalagewatch.toml` inside `.ci/run` on a clean clone, or the
first full run where its figure did not change), "sim" a `signoff sim` of that bench alone at
the corners shown, made after the benches' last fix and before the CI run.

| Row | Limit | Result | Corner | Status | Run |
|---|---|---|---|---|---|
| function_typical | >= 0.05 %/mV | 0.117 %/mV (fresh 154, aged 145, delta -9, reading 51 mV with S27 = 0.115 %/mV) | tt | met | CI, top |
| function_corners | 0 failures | 0 at tt, slow, fast, fs; 1 at sf (aged count above fresh) | all | open | CI, top |
| shift20 | >= 1 % | 0.81 % tt, 2.80 % fast, 0.62 % sf, 0.45 % fs; no figure at slow | all | open | CI, chan |
| monotonic | >= 0 % | -4.8 % tt, -2.8 % fast, -1.5 % sf, -1.4 % fs | all | open | CI, chan |
| read50 | <= 15 mV | readings from about -34 to 83 mV for 50 mV (frequencies of the sim, read with S27 = 0.115 %/mV) | tt, -20/27/85 C, 8 samples | open | sim, read |
| ripple | < 5 mV | 102 tt, 13.5 slow, 52 fast, 29 sf, 209 fs mV | all | open | sim, ripple |
| header_drop | <= 10 mV | 1.0 mV | slow, 85 C | met | sim, hdr |
| measure_current | <= 400 uA | 185.7 uA (VDDM part 140.6 uA) | tt | met | CI, power |
| gated_leakage | <= 50 nA | 96.2 nA | fast, 85 C | open | CI, leak |
| peak_loop_stability | >= 45 deg | 60.6 deg worst | fast | met | CI, pkd_loop |
| bias_startup | >= 1 uA | 1.31 uA worst | slow | met | CI, start |
| cal_fresh (own) | <= 2 % | 0 % (S27 = 0.115 %/mV, recalibrated after the benches moved to gear integration) | tt | met | sim, cal |
| logic_reset | 0 unknown | 0 | - | met | sim, logic |
| flow_setup / flow_hold / flow_violations | >= 0 / >= 0 / 0 | 0.235 ns / 0.122 ns / 0 | slow and fast libraries | met | sim, flow |
| model_agreement, logic_bench | | not built | | open | |

All figures are from schematics with estimated wire loads; no block is drawn yet. The main
weakness is kw_pkd: it holds HOLD 55 to 63 mV below the input's peak, so the held value
follows the loop's lag instead of the row current. That makes the sweep non-monotonic and the
small-shift readings erratic, and it is the cause named for most open rows in
`signoff/pending`. The first full sign-off run took 39 minutes on 8 cores, and `.ci/run` on a
clean clone took 46 minutes and ended in SIGNOFF OPEN with both planted faults caught.

## Blocks

| Block | File | Ports |
|---|---|---|
| kw_bitcell | xschem/kw_bitcell.sch | BL BLB WL VDDC VSS |
| kw_colio | xschem/kw_colio.sch | BL BLB PRE_N WE D SAE Q VDDA VSS |
| kw_wldrv | xschem/kw_wldrv.sch | WLI TEST IWLT WL VDDA VSS |
| kw_arrload | xschem/kw_arrload.sch | BL0..BL15 BLB0..BLB15 VDDAR VSS |
| kw_hdr | xschem/kw_hdr.sch | VDDA VSNS VDDAR TEST VSS |
| kw_ivs | xschem/kw_ivs.sch | VDDA VSNS VIV VZ ISNK EN VSS |
| kw_pkd | xschem/kw_pkd.sch | VIV HOLD PD_RST ITAIL ILIM EN VDDM VSS |
| kw_vco | xschem/kw_vco.sch | HOLD VZ ITAIL IMIN EN VCO_OUT VDDM VSS |
| kw_bias | xschem/kw_bias.sch | EN ISNK ITAIL_PK ILIM ITAIL_VCO IMIN IWLT VDDM VSS |
| kw_row16 | spice/kw_row16.spice | row of 16 cells with its periphery and array load |
| kw_monitor | spice/kw_monitor.spice | header, I-V stage, peak detector, VCO and bias |
| kw_top | spice/kw_top.spice | row and monitor |
| kw_ctrl | rtl/kw_ctrl.sv | sequencer and gated-window counter |

kw_bias sinks a reference current from each of its outputs, and every consumer mirrors it
locally. VDDA feeds the array, the row periphery, kw_hdr and kw_ivs; VDDM feeds kw_pkd, kw_vco
and kw_bias; the logic runs on VDDD. The datasheet (`doc/datasheet.rst`) describes the
measurement sequence, the logic's ports and what changed from the published 65 nm design.

## Levels

The block benches give these levels (schematic; kw_ivs from blk_ivs, the row from blk_row, the
VCO from blk_vco with kw_bias feeding it). They were run with `signoff sim` through short
configurations that listed only the leaves under test; the block benches are not in
`signoff/kalagewatch.toml`, so CI does not rerun them.

| Quantity | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Row peak current at 0 mV, uA (blk_row) | 338 | 179 | 531 | 264 | 392 |
| Row peak slope, % per 10 mV (blk_row) | 1.72 | 2.70 | 1.13 | 1.97 | 1.49 |
| kw_ivs gain G (blk_ivs) | 1.737 | 1.731 | 1.743 | 1.732 | 1.742 |
| VZ, V (blk_ivs) | 0.109 | 0.105 | 0.111 | 0.093 | 0.128 |
| VIV at 550 uA, V (blk_ivs) | 0.306 | 0.287 | 0.311 | 0.257 | 0.361 |
| VCO at HOLD - VZ = 100 / 200 mV, MHz (blk_vco) | 108 / 210 | 91 / 178 | 88 / 188 | 128 / 230 | 79 / 164 |
| Peak-detector loop phase margin, deg (pkd_loop) | 63.9 | 69.1 | 60.6 | 66.0 | 62.3 |
| Bias reference ISNK, uA (blk_bias) | 9.67 | 7.38 | 12.47 | 9.08 | 10.22 |

The word line ramps in 30.7 ns (10 to 90 %) at tt in test mode (blk_row). The tt column of the
row is from the current word-line cap; the other corners were run with the earlier 24 ns ramp. The row's peak
current at the fast corner gives about 106 mV across RS, close to the 0.2 V signal range.

## Use

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the PSP OSDI models, xschem,
Icarus Verilog, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off
command, installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make        # netlists from the schematics, then the whole circuit at tt with its logic
make test   # unit tests, the logic testbench, and signoff run on every configuration
```

`make` prints the fresh count, the 50 mV aged count, delta and the reading in mV.
`make calibrate` rewrites `cal/s27.inc` from the cal bench at tt. `.ci/run` installs the Python
packages, builds from the schematics and runs `make test`, then prints `signoff/pending`.

## Benches

The benches are plain ngspice decks in `benches/`, run by `signoff` at the five corners of
`signoff/kalagewatch.limits.toml`. The channel benches share `benches/kw_stim.spice`, which
drives every pin through kit buffers. Aging is applied with `alter` on the `delvto` of each
stressed pull-up, as its drawn value plus the shift. The frequency is the mean over 30 VCO
periods from the first and last edges after the window opens (chan, read, cal) or over a 1 us
window of ten ripple periods (ripple); `scripts/kwmeas.py` holds this measurement code and
`tests/test_kwmeas.py` its tests.

| Bench | What it runs | Rows |
|---|---|---|
| chan | shifts 0 to 100 mV in 10 mV steps | shift20, monotonic |
| read | 0 and 50 mV, and 5 mV at 27 C, read with S27, mismatch samples | read50, read5 |
| ripple | 20 mV, 10 MHz on VDDM at two phases 90 degrees apart from the capture, and a 5 mV shift | ripple |
| hdr | normal write of the complement with test low | header_drop |
| power, leak | one measurement; the gated state | measure_current, gated_leakage |
| top | whole circuit with kw_ctrl in Icarus through d_cosim: pattern write and read, fresh, then 50 mV aged with the fresh count loaded | function_typical, function_corners |
| pkd_loop | loop gain of the peak detector while it tracks | peak_loop_stability |
| start | fast and slow supply ramps and an enable toggle | bias_startup |
| cal | S27 against `cal/s27.inc` | cal_fresh (the project's own) |
| blk_* | block benches of the leaves, outside the sign-off configuration | level table only |

The top bench runs two ngspice processes, because ngspice 45 cannot run a second transient
with the same d_cosim instance; the fresh count of the first run is loaded through the logic's
pins in the second. The planted fault `tests/faults/bias_footer_enable.patch` wires the bias
core's footer to the inverted enable and must fail bias_startup.
