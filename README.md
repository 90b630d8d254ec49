# kalagewatch

kalagewatch is an aging monitor for one 16-cell row of a frame-buffer SRAM on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It measures the NBTI drift of the row's pull-up
devices by their write current. With test high, the row's supply current flows through an rsil
sense resistor while the row is written with the complement of the data it held, so every aged
pull-up fights its access device. In test mode the word line ramps at about 1 V/us, so the fight
is quasi-static and the row current tops at the pull-ups' current when the cells flip. An I-V
stage and a peak detector hold that top, and a current-starved ring VCO, held still during the
capture, turns it into a frequency. The logic counts the frequency in a gated window and
subtracts the fresh count of the same die, row and held pattern.

```
 VDDA ──┬──────────[kw_hdr: header MH, off while TEST]─────────┬── VDDAR (cell rail, 2.4 pF)
        └─[RS]─ VSNS ─[kw_hdr: steering MS, on while TEST]─────┘      │
          kw_ivs                                      16 x kw_bitcell ── WL ◄── kw_wldrv (1 V/us in test)
            │ VIV, VZ                                 16 x kw_colio, kw_arrload (other 63 rows)
            ▼
          kw_pkd ── HOLD ──► kw_vco ── VCO_OUT ──► kw_ctrl (en, test, pd_rst, twr, run; count, delta)
            ▲                   ▲ RUN
            └──── kw_bias (beta multiplier, start-up, EN) ─── IWLT to kw_wldrv
```

A positive threshold shift of a pull-up lowers its current, so aging lowers the held peak, the
frequency and the count. Each die is calibrated once at 27 C and 1.20 V with a 30 mV step of its
array supply, and a shift is read as `-(delta / fresh) / (k x S_V x r(VDDA))`; the datasheet
(`doc/datasheet.rst`) gives the procedure, the sequence and the ports.

## Results

Every figure below is from a simulation with kw_ivs and kw_pkd as extracted from their layouts
and the other blocks as schematics with estimated wire loads. The last column names the run.
"CI of 128e4e2" is the sign-off run inside the clean-clone `.ci/run` of 128e4e2 (empty HOME,
CI=true, 8 cores), which exited 0 in 92 minutes: kalagewatch SIGNOFF OPEN (15 of 22 spec items
passed, every failure on the pending list, both planted faults caught), kw_ivs and kw_pkd SIGNOFF
PASS. The clean-clone `.ci/run` of fae9128, whose benches differ from 128e4e2's only in
comments, gave the same figures and stopped in the same nine transients (exit 0 in 74 minutes,
kalagewatch SIGNOFF OPEN with 15 of 22 spec items, kw_ivs and kw_pkd SIGNOFF PASS). Rows marked
open are in `signoff/pending` with their reason. The transients carry no device noise, so read50,
read50_corners and read5 give a reading's error without its noise, which is estimated from
`.noise` under "Records outside CI". Where signoff voided a run
because a transient stopped at a cell's flip, the figure given is read from that run's log,
where the bench's own rerun of the transient went through, and it is marked so.

| Row | Limit | Result | Corners | Status | Run |
|---|---|---|---|---|---|
| shift20 | >= 1 % | 4.22 slow, 3.25 sf; from the logs of voided runs 3.03 tt, 2.78 fast, 3.09 fs | all | open (voided at tt, fast, fs) | CI of 128e4e2 |
| monotonic | >= 0 % | smallest 10 mV step 2.08 slow, 1.61 sf; from the logs 1.51 tt, 0.83 fast, 1.54 fs over the steps with both ends (fast 40 mV and fs 90 mV have no figure) | all | open (voided at tt, fast, fs) | CI of 128e4e2 |
| read50 | <= 15 mV | 0.03 to 3.29 mV in the 19 runs measured (worst -20 C sample 2); 0.08 to 2.28 mV from the logs of the five voided runs; noiseless transients | tt, 8 samples, -20/27/85 C | open (5 of 24 runs voided) | CI of 128e4e2 |
| read50_corners | <= 15 mV | 0.25 to 5.02 mV in the 11 runs measured (worst slow -20 C); sf 27 C reads 46.51 mV from its log | slow, fast, sf, fs at -20/27/85 C | open (sf 27 C voided) | CI of 128e4e2 |
| read5 (stretch) | <= 2 mV | 0.02 to 0.19 mV in the five samples measured; 0.03 to 0.15 mV from the logs of samples 3, 4 and 5; noiseless transients, while the reading noise of a 5 mV reading, 4.4 mV rms (make noise on c00b5d0), exceeds the 2 mV | tt 27 C, 8 samples | printed | CI of 128e4e2 |
| ripple | < 5 mV | missed: 6.46 tt, 6.28 slow, 5.66 fast, 6.65 sf, 5.88 fs against a quarter of a 20 mV run's change, f counted over exactly one ripple period; the bench's own floor (the same four phases at zero amplitude) 0.04, 0.01, 0.00, 0.00, 0.00 mV | all | open | CI of 128e4e2 |
| header_drop | <= 10 mV | 1.02 mV | slow, 85 C | met | CI of 128e4e2 |
| measure_current | <= 400 uA | 214.2 uA over the product's sequence (logic not counted) | tt | met | CI of 128e4e2 |
| gated_leakage | <= 50 nA | 22.2 nA | fast, 85 C | met | CI of 128e4e2 |
| function_typical | >= 0.05 %/mV | 0.136 %/mV (fresh 44, aged 41 in a 16-cycle window) | tt | met | CI of 128e4e2 |
| function_corners | 0 failures | 0 at every corner (fresh 21 to 65, delta -2 to -5; P, ~P and P read back) | all | met | CI of 128e4e2 |
| peak_loop_stability | >= 45 deg | 59.8 tt, 64.4 slow, 51.4 fast, 61.2 sf, 54.2 fs | all | met | CI of 128e4e2 |
| ivs_loop_stability (own) | >= 45 deg | 77.3 to 77.9 (worst fast), kw_ivs extracted, 0 to 550 uA | all | met | CI of 128e4e2 |
| vco_loop_stability (own) | >= 45 deg | 49.8 tt, 48.0 slow, 54.7 fast, 48.4 sf, 52.2 fs, HOLD - VZ 0 to 200 mV | all | met | CI of 128e4e2 |
| bias_startup | >= 1 uA | 1.25 to 2.75 uA (worst slow) | all | met | CI of 128e4e2 |
| pkd_droop (own) | <= 1 mV | 0.28 fast, 0.09 fs | fast, fs at 85 C | met | CI of 128e4e2 |
| cal_fresh (own) | <= 2 % | k = 0.685137 and the supply correction (1.151 at 1.08 V, 0.901 at 1.32 V) from `make calibrate` (committed in 128e4e2); the CI's cal run moves k by 0.0 % | tt | met | CI of 128e4e2 |
| logic_reset | 0 unknown | 0 | - | met | CI of 128e4e2 |
| flow_setup / flow_hold / flow_violations | >= 0 / >= 0 / 0 | 0.438 ns / 0.120 ns / 0 | slow and fast libraries | met | CI of 128e4e2 |
| kw_ivs (kw_ivs.toml) | DRC, LVS, 1.70 <= G <= 1.78 | 0 errors, match, G 1.732 to 1.745 (extracted) | tt, slow, fast | met | CI of 128e4e2 |
| kw_pkd (kw_pkd.toml) | DRC, LVS, capture within 3 % | 0 errors, match, 0.90 to 1.10 % (extracted) | tt, slow, fast | met | CI of 128e4e2 |
| model_agreement, logic_bench | | not built | | open | |

The channel reads the row at every corner: over 0 to 100 mV the counted frequency falls 15.6 %
at tt and 16.5 % at sf (13.8 % fast to 21.3 % slow), monotonic in every 10 mV step that has a
figure. The capture's figures are converged: shift20 and the 50 mV change of f move by at most
0.29 % of themselves when the step control through the flips is made twice as fine, and two
mismatch samples' readings by 0.14 mV (`doc/convergence.rst`). What stays open is mostly
numerical. At the onset of a cell's flip a Newton attempt can wander off; ngspice evaluates the
kit's OSDI models at the last iterate, so every smaller retry starts from it until the solution
holds NaN, ngspice stops with 'timestep too small', and signoff voids the run, although the
bench's own rerun of that transient goes through where a figure is given above. Nine channel
transients of the CI run stopped this way (chan at tt 60 mV, fast 40 mV, fs 90 mV; read at tt
27 C samples 3, 4 and 5, -20 and 85 C sample 5, and sf 27 C), the same as in the clean-clone
CI of e717465, whose steps up to the flips are the same: which transients stop is fixed by the
inputs, and every change tried so far (the iteration limit, the solver's pivoting, a Newton
guard on the row's nodes, a preset of the cells in place of the bench's write of P, the sine
through the flips at 250 MHz, probes of 1 nF and 10 nF on the storage nodes) only moved the
stops to other transients (`doc/failures.rst`, "Stops at the
cells' flip under the step control"). The ripple through kw_bias, the CI's time and the model
and logic bench still to be built are the other open items. The whole circuit's fresh count at
tt (44 in 16 cycles) agrees with chan's f(0) (138.3 MHz, 44.2 counts) within the count's
quantisation.

### Cost of CI

The clean-clone `.ci/run` of fae9128 took 74 minutes on 8 cores, the sign-off's spec group
4316 s of it, against the 30-minute aim and a 45-minute bar, so `ci_time` stays open. Its channel
benches, from their run folders (`python3 scripts/cost_table.py
build/signoff/kalagewatch/spec chan read ripple cal top` after the run; run time is each run's
wall time with one thread, eight runs sharing the cores), beside the clean-clone CI of 128e4e2,
whose benches do the same work (92 minutes, spec group 5401 s):

| Bench | Runs | Transients | Simulated, us | Run time, s (128e4e2) | Longest run, s (128e4e2) |
|---|---|---|---|---|---|
| chan | 5 | 58 | 179.2 | 4989 (5410) | 1146 (1215) |
| read | 36 | 154 | 473.4 | 15962 (19388) | 642 (742) |
| ripple | 5 | 50 | 155.0 | 4541 (6054) | 1111 (1472) |
| cal | 1 | 7 | 21.4 | 581 (771) | 581 (771) |
| top | 5 | 10 | 40.0 | 4208 (5748) | 1039 (1412) |

The same work took 8 to 27 % less time in the run of fae9128, and the clean-clone `.ci/run` of
35d6b43 (README and pending changed only) took 67 minutes (spec group 3929 s): the machine's speed
moves these times by that much from one run to the next. Nor are the times of 128e4e2 comparable
with the clean-clone CI of e717465 (85 minutes; chan 5835, read 17356, ripple 7240, cal 625, top
4487 s): top, whose work changed only by 20 ns less of running ring a transient, took 28 % longer
in the run of 128e4e2. The change is measured on decks run side by side with their predecessors,
ngspice alone: the read deck of tt, 27 C, nominal (four transients) took 467 CPU-s on the benches
of e717465 and 399 CPU-s on those of 128e4e2 (-15 %), and the ripple deck of tt (ten transients)
1693 and 1144 CPU-s (-32 %). One channel transient at tt costs about 17700 Newton iterations on
the benches of e717465, 83 % of it in device evaluation, and 43 % of its CPU time is the 14
periods of running ring; on 128e4e2 the ring runs 11 periods a transient (`doc/failures.rst`, "CI
time set by the running ring and the bench's own write", has the profile and every candidate
tried). Two later candidates were not kept: a short forced step in the ring, or a looser reltol,
moves f by 0.04 to 0.8 %; and ending each transient at the window's sixth VCO edge, by pausing it
at each crossing (-28 % on a first transient), stopped runs right after a resume. signoff starts
the runs in the order of the specification's rows, so top's and cal's long runs start last: the
last 14 minutes of the run of 128e4e2 held only top's aged runs and cal. The CI's notes say that
an operating point of chan and one of ripple were reached only through ngspice's transient
fallback; every chan, read and ripple transient checks that the test write flipped all 16 cells
and prints the bias current it ran with. The clean-clone `.ci/run` of aaa3c39 (documents changed
only; empty HOME, CI=true, 8 cores) exited 0 in 169 minutes (spec group 9893 s); its sign-off
table gave the README's figures, and the same nine runs stopped at a cell's flip. Its benches ran
the same transients as those of fae9128 at 2.2 to 2.5 times the run time (chan 10873, read 34960,
ripple 11232, cal 1342, top 10222 s); the cause of that slowdown was not looked into.

### Records outside CI

Each from its own make target, outside the sign-off configuration:

- Reading noise, an estimate from `.noise` (`make noise` on c00b5d0, tt, 27 C, before the step
  control): one count carries 3.06 mV rms of shift, 3.00 mV of it from the capture (HOLD carries
  593 uV while the peak loop tracks). A reading holds four counts (N0, NV, the stored fresh count
  and the aged count), which with one capture each give 6.6 mV rms at 50 mV and 4.4 mV rms at
  5 mV, against the plan's 1 mV budget per reading and read5's 2 mV. Of these, 5.8 and 3.1 mV
  stay with the die until N0, NV or the fresh count is taken again, so averaging readings does
  not remove them (the datasheet's Noise section gives the arithmetic, with S_V and k at tt from
  `make calibrate`). Open as `noise_estimate`.
- Case C4, a fresh count taken under ~P and read under P (`make c4` on ae6505b, tt, 27 C, before
  the step control): a false shift of -2.30 mV at the nominal point and 11.3 mV rms over mismatch
  samples 1, 2, 3, 5 and 6; sample 4 voided at the cells' flip. The datasheet's rule: store the
  fresh count by row and held pattern. Open as `review_c4`.
- The crossings of process, supply and temperature (`make crossings`, `make crossings-chan` on
  6702361, doc/crossings.rst): at VDDA 1.32 V with VDDM 1.08 V at -20 C the channel gives shift20
  2.43 % (ss) and 2.18 % (sf) and monotonic 1.01 and 0.68 %; the misses there are listed as
  `crossings` and `vco_range`.
- Uneven aging (`make uneven` on the benches of 128e4e2, tt, 27 C; `doc/uneven_aging.rst`): one
  cell at 100 mV reads 30.0 mV, four 89.6 mV; a reading is the shift of the row's weakest
  pull-ups, not their mean.
- k per process at 27 C (`signoff sim` of cal at slow, fast, sf and fs with `--at
  supply_runs=0` on the benches of 128e4e2, read from its logs; tt from `make calibrate` and the
  CI run): 0.685 tt, 0.686 ss, 0.688 ff, 0.635 sf, 0.730 fs (doc/datasheet.rst); the committed
  typical k reads an sf die 7.3 % low and an fs die 6.5 % high, beyond the plan's 5 %, which
  `read50_corners` judges.

## Levels

The whole channel at 0 mV of aging (chan, CI of 128e4e2, extracted kw_ivs and kw_pkd; tt, fast
and fs from the logs of runs voided at one other shift):

| Quantity | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| V(RS) at the top, mV | 72.2 | 38.8 | 116.4 | 50.7 | 96.1 |
| VIV - VZ at the top, mV | 128.2 | 68.2 | 198.7 | 87.8 | 169.0 |
| HOLD - VZ, mV | 124.9 | 65.6 | 192.1 | 84.8 | 164.9 |
| held fraction (HOLD - VZ)/(VIV - VZ) | 0.974 | 0.962 | 0.967 | 0.966 | 0.976 |
| its spread over 0 to 100 mV, % | 0.17 | 0.47 | 1.75 | 0.38 | 0.14 |
| HOLD's relative change over V(RS)'s at 50 mV | 0.99 | 1.00 | 1.08 | 1.02 | 1.01 |
| f at 0 / 100 mV, MHz | 138.3 / 116.7 | 66.9 / 52.6 | 200.4 / 172.6 | 110.1 / 91.9 | 143.6 / 121.4 |
| bias core current, uA | 4.68 | 3.51 | 6.14 | 4.35 | 4.99 |

The spread at fast comes from its 70 and 90 mV runs, whose V(RS) and VIV tops are about 2 % low
against their neighbours while HOLD - VZ falls smoothly with the others; this has not been
analysed. The levels of the blocks at the crossings of process, supply and temperature are in
`doc/crossings.rst`.

## Blocks

| Block | File | Ports | Drawn |
|---|---|---|---|
| kw_bitcell | xschem/kw_bitcell.sch | BL BLB WL VDDC VSS | no |
| kw_colio | xschem/kw_colio.sch | BL BLB PRE_N WE D SAE Q VDDA VSS | no |
| kw_wldrv | xschem/kw_wldrv.sch | WLI TEST IWLT WL VDDA VSS | no |
| kw_arrload | xschem/kw_arrload.sch | BL0..BL15 BLB0..BLB15 VDDAR VSS | no |
| kw_hdr | xschem/kw_hdr.sch | VDDA VSNS VDDAR TEST VSS | no |
| kw_ivs | xschem/kw_ivs.sch | VDDA VSNS VIV VZ ISNK EN VSS | layout/kw_ivs.tcl |
| kw_pkd | xschem/kw_pkd.sch | VIV HOLD PD_RST ITAIL ILIM EN VDDM VSS | layout/kw_pkd.tcl |
| kw_vco | xschem/kw_vco.sch | HOLD VZ ITAIL IMIN EN RUN VCO_OUT VDDM VSS | no |
| kw_bias | xschem/kw_bias.sch | EN ISNK ITAIL_PK ILIM ITAIL_VCO IMIN IWLT VDDM VSS | no |
| kw_row16 | spice/kw_row16.spice | row of 16 cells with its periphery and array load | |
| kw_monitor | spice/kw_monitor.spice | header, I-V stage, peak detector, VCO and bias | |
| kw_top | spice/kw_top.spice | row and monitor | |
| kw_ctrl | rtl/kw_ctrl.sv | sequencer and gated-window counter | flow/ (ORFS) |

kw_bias sinks a reference current from each of its outputs, and every consumer mirrors it
locally. VDDA feeds the array, the row periphery, kw_hdr and kw_ivs; VDDM feeds kw_pkd, kw_vco
and kw_bias; the logic runs on VDDD. kw_vco, kw_bias and kw_pkd gate their supplies with a pMOS
switch at L = 0.5 um, kw_ivs with a stacked footer. kw_ivs and kw_pkd are drawn by Magic scripts
(`make layout`) and signed off on their own by `signoff/kw_ivs.toml` and `signoff/kw_pkd.toml`;
every row of `signoff/kalagewatch.toml` simulates their extracted netlists. The wires between
the blocks stay estimated (`spice/kw_monitor.spice`), because the top level is not drawn.

![kw_ivs](doc/kw_ivs_layout.png)
![kw_pkd](doc/kw_pkd_layout.png)

## Use

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the PSP OSDI models, xschem,
Magic, Icarus Verilog, OpenROAD-flow-scripts, Python 3 with numpy, scipy, pytest and klayout,
and `signoff`, the project's sign-off command, installed on the machine. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

```
make              # netlists, layouts, then the whole circuit at tt with its logic
make test         # unit tests, the logic testbench, the layout rules, signoff run on every configuration
make calibrate    # cal/kcal.inc (k and the supply correction) from the cal bench at tt
python3 scripts/calibrate.py --reuse   # the same from the last cal run's log, while that run is voided
make blocks CORNER=slow      # the block benches of benches/blocks.toml at one corner
make crossings    # the block benches at the crossings of benches/crossings.toml (doc/crossings.rst)
make crossings-chan   # the whole channel at VDDA 1.32 V with VDDM 1.08 V, ss and sf at -20 C
make noise        # reading-noise estimate from .noise at tt (benches/noise.toml, doc/datasheet.rst)
make c4           # fresh counts under P and ~P on one die, nominal and 6 mismatch samples at tt (benches/c4.toml)
make uneven       # unevenly aged rows read as the product reads them, at tt (benches/uneven.toml, doc/uneven_aging.rst)
python3 scripts/cost_table.py build/signoff/kalagewatch/spec chan read ripple cal top   # cost of the channel benches after a sign-off run
```

`make` prints the fresh count, the 50 mV aged count, delta and the counted shift per mV.
`.ci/run` installs the Python packages, builds from the sources and runs `make test`, then prints
`signoff/pending`.

## Benches

The benches are plain ngspice decks in `benches/`, run by `signoff` at the five corners of
`signoff/kalagewatch.limits.toml`. The channel decks share `benches/kw_chan_top.spice` and
`benches/kw_stim.spice`, which holds kw_ctrl's sequence in clk cycles and drives every pin
through kit buffers (the sixteen data pins, which hold still after 30 ns, through one buffer for
each level of P), and these control files: `kw_drawn.ctl` reads the stressed pull-ups' drawn
`delvto`, `kw_age.ctl` sets it to the drawn value plus the shift, `kw_measure.ctl` runs one
measurement, `kw_tran.ctl` its transient and `kw_flips.ctl` the flip check. Each run first
writes P with a normal write, checks that the test write flipped all 16 cells, prints V(RS), VIV
and HOLD at the capture, the held fraction and the bias current, and takes f as the mean over
two VCO periods from the window's second rising edge. `scripts/kwmeas.py` holds the
measurement code and `tests/` its tests.

Every channel deck, the calibration and the whole-circuit bench use one step control
(`benches/kw_stepctl.spice`, `doc/convergence.rst`). The top of the row current is the fold of
the first cell's flip, so the peak taken depends on how the simulator steps through it. A sine
on a node of its own, gated on by an envelope of V(RS), holds the step short (a 250 MHz sine)
from the ramp's last part through every flip, and copies of the storage nodes, bit lines, word line and
row rail onto 10 pF let truncation error control see each flip. A 10 ns largest step serves the
rest of the run, with trapezoidal integration (`benches/kw_options.spice`). Neither part loads a
node of the circuit.

| Bench | What it runs | Rows |
|---|---|---|
| chan | shifts 0 to 100 mV in 10 mV steps | shift20, monotonic |
| read | the die's calibration at 27 C and 1.20 V, then 0 and 50 mV (and 5 mV at 27 C) at the run's supply and temperature; 8 mismatch samples at tt | read50, read50_corners, read5 |
| ripple | 20 mV, 10 MHz on VDDM at four phases referred to the cells' flip and one at zero amplitude (the bench's floor), f counted over exactly one ripple period, against a quarter of a 20 mV shift's change | ripple |
| hdr | normal write of ~P into all 16 cells with test low | header_drop |
| power | one measurement by phases, averaged over the product's sequence with a 2000-cycle window | measure_current |
| leak | the gated state after a measurement, per block from a transient | gated_leakage |
| top | whole circuit with kw_ctrl in Icarus through d_cosim: P written and read, fresh, then 50 mV aged with the fresh count loaded, ~P read back, P restored and read | function_typical, function_corners |
| pkd_loop | loop gain of kw_pkd biased by kw_bias, charger current and VIV swept | peak_loop_stability |
| start | fast and slow supply ramps, VDDA after VDDM, an enable toggle, each output into its real consumer | bias_startup |
| droop | kw_pkd alone holding over the 40 us window | pkd_droop (the project's own) |
| cal | k and the supply correction at 27 C against `cal/kcal.inc` | cal_fresh (the project's own) |
| logic, flow | the reset test in Icarus; ORFS on ihp-sg13g2, slow and fast, 5 % derate | logic_reset, flow_* |
| c4 | fresh f with the row holding P and with it holding ~P (`held_inverse` of the stimulus), and 20 mV on P's pull-ups for the die's sensitivity; nominal and 6 mismatch samples at tt 27 C (`benches/c4.toml`, outside the sign-off configuration) | none; the design review's case C4 |
| blk_* | block benches of the leaves (`benches/blocks.toml`), outside the sign-off configuration | |
| noise | `.noise` of the monitor at the top of the test write and in the window, at tt (`benches/noise.toml`, `make noise`), outside the sign-off configuration | |

The top bench runs two ngspice processes, because ngspice 45 cannot run a second transient with
the same d_cosim instance. The planted faults are `tests/faults/bias_footer_enable.patch` (the
bias core's footer on the inverted enable; fails bias_startup), `tests/faults/ctrl_delta_reset.patch`
(delta's reset dropped; fails logic_reset) and `tests/faults/ivs_layout_bulk_via.patch` (the
vias from kw_ivs's ring pads to their bulk wires left out; fails its LVS).
`scripts/layout_rules.py` measures LU.b and the wide-metal spacing rules on both drawn blocks in
`make test` (`make rules`).
