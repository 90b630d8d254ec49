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
"CI of 3079ea0" is the sign-off run inside the clean-clone `.ci/run` of 3079ea0 (empty HOME,
CI=true, 8 cores), which exited 0 in 108 minutes: kalagewatch SIGNOFF OPEN (16 of 22 spec items
passed, every failure on the pending list, both planted faults caught), kw_ivs and kw_pkd SIGNOFF
PASS. Every figure it gave is the one the clean-clone CI of 6f91e25 gave, on the benches before
top dropped its write and read of P after the measurement. Rows marked open are in
`signoff/pending` with their reason. The transients carry no device noise, so read50,
read50_corners and read5 give a reading's error without its noise, which is estimated from
`.noise` under "Records outside CI". Where signoff voided a run because a transient stopped at a
cell's flip, the figure given is read from that run's log, where the bench's own rerun of the
transient went through, and it is marked so. The mismatch samples since 6f91e25 are other dies than
those of earlier runs (`doc/failures.rst`, "CI over its 120 minutes on a slower machine").

| Row | Limit | Result | Corners | Status | Run |
|---|---|---|---|---|---|
| shift20 | >= 1 % | 3.12 tt, 4.10 slow, 2.73 fast, 3.09 fs; 3.22 sf from the log of its voided run | all | open (voided at sf) | CI of 3079ea0 |
| monotonic | >= 0 % | smallest 10 mV step 1.51 tt, 1.98 slow, 1.34 fast, 1.51 fs; 1.57 sf from its log | all | open (voided at sf) | CI of 3079ea0 |
| read50 | <= 15 mV | 0.42 to 3.48 mV in the 19 runs measured (worst -20 C sample 8); 1.17 mV from the log of 27 C sample 1; sample 4 at every temperature and sample 1 at 85 C have no figure (their fresh run stops in the bench's rerun too); noiseless transients | tt, 8 samples, -20/27/85 C | open (5 of 24 runs voided) | CI of 3079ea0 |
| read50_corners | <= 15 mV | 1.00 to 4.63 mV in all 12 runs (worst slow -20 C) | slow, fast, sf, fs at -20/27/85 C | met | CI of 3079ea0 |
| read5 (stretch) | <= 2 mV | 0.15 to 0.36 mV in the six samples measured; 0.02 mV from sample 1's log, none for sample 4; noiseless transients, while the reading noise of a 5 mV reading, 4.4 mV rms (make noise on c00b5d0), exceeds the 2 mV | tt 27 C, 8 samples | printed | CI of 3079ea0 |
| ripple | < 5 mV | missed: 6.46 tt, 6.49 slow, 5.40 fast, 6.43 sf, 5.83 fs against a quarter of a 20 mV run's change, f counted over exactly one ripple period; the bench's own floor (one phase at zero amplitude) 0.00, 0.08, 0.00, 0.41, 0.00 mV | all | open | CI of 3079ea0 |
| header_drop | <= 10 mV | 1.02 mV | slow, 85 C | met | CI of 3079ea0 |
| measure_current | <= 400 uA | 214.5 uA over the product's sequence (logic not counted) | tt | met | CI of 3079ea0 |
| gated_leakage | <= 50 nA | 22.2 nA | fast, 85 C | met | CI of 3079ea0 |
| function_typical | >= 0.05 %/mV | 0.136 %/mV (fresh 44, aged 41 in a 16-cycle window) | tt | met | CI of 3079ea0 |
| function_corners | 0 failures | 0 at every corner (fresh 21 to 65, delta -2 to -5; P read back before the measurement and ~P after it) | all | met | CI of 3079ea0 |
| peak_loop_stability | >= 45 deg | 59.8 tt, 64.4 slow, 51.4 fast, 61.2 sf, 54.2 fs | all | met | CI of 3079ea0 |
| ivs_loop_stability (own) | >= 45 deg | 77.3 to 77.9 (worst fast), kw_ivs extracted, 0 to 550 uA | all | met | CI of 3079ea0 |
| vco_loop_stability (own) | >= 45 deg | 49.8 tt, 48.0 slow, 54.7 fast, 48.4 sf, 52.2 fs, HOLD - VZ 0 to 200 mV | all | met | CI of 3079ea0 |
| bias_startup | >= 1 uA | 1.25 to 2.75 uA (worst slow) | all | met | CI of 3079ea0 |
| pkd_droop (own) | <= 1 mV | 0.28 fast, 0.09 fs | fast, fs at 85 C | met | CI of 3079ea0 |
| cal_fresh (own) | <= 2 % | k = 0.685533 and the supply correction (1.144 at 1.08 V, 0.890 at 1.32 V) from `make calibrate` (committed in 6f91e25); the CI's cal run moves k by 0.0 % | tt | met | CI of 3079ea0 |
| logic_reset | 0 unknown | 0 | - | met | CI of 3079ea0 |
| flow_setup / flow_hold / flow_violations | >= 0 / >= 0 / 0 | 0.438 ns / 0.120 ns / 0 | slow and fast libraries | met | CI of 3079ea0 |
| kw_ivs (kw_ivs.toml) | DRC, LVS, 1.70 <= G <= 1.78 | 0 errors, match, G 1.732 to 1.745 (extracted) | tt, slow, fast | met | CI of 3079ea0 |
| kw_pkd (kw_pkd.toml) | DRC, LVS, capture within 3 % | 0 errors, match, 0.90 to 1.10 % (extracted) | tt, slow, fast | met | CI of 3079ea0 |
| model_agreement, logic_bench | | not built | | open | |

The channel reads the row at every corner: over 0 to 100 mV the counted frequency falls 15.7 %
at tt and 16.4 % at sf (13.8 % fast to 21.3 % slow), monotonic in every 10 mV step. The
capture's figures are converged: shift20 and the 50 mV change of f move by at most 1.6 % of
themselves when the step control through the flips is made twice as fine, and two mismatch
samples' readings by 0.08 mV (`doc/convergence.rst`). What stays open is mostly numerical. At
the onset of a cell's flip a Newton attempt can wander off; ngspice evaluates the kit's OSDI
models at the last iterate, so every smaller retry starts from it until the solution holds NaN,
ngspice stops with 'timestep too small', and signoff voids the run, although the bench's own
rerun of that transient goes through where a figure is given above. Six of the CI's 41 chan and
read runs stopped this way (chan at sf 40 mV; read at tt, sample 4's fresh transient at 27 C in
all three of its runs, sample 1's fresh transient at 85 C and its 5 mV transient at 27 C), and
every change tried so far only moved the stops to other transients (`doc/failures.rst`, "Stops
at the cells' flip under the step control"). The ripple through kw_bias, the CI's time and the
model and logic bench still to be built are the other open items. The whole circuit's fresh
count at tt (44 in 16 cycles) agrees with chan's f(0) (138.2 MHz, 44.2 counts) within the
count's quantisation.

### Cost of CI

The clean-clone `.ci/run` of 3079ea0 took 108 minutes on 8 cores, the sign-off's spec group
6336 s of it, against the 30-minute aim and a 45-minute bar, so `ci_time` stays open; CI's limit
is 120 minutes. The machine is slower than for the CIs before aaa3c39: the same channel
transient takes 202 CPU-s where it took 88, and eight busy cores do the work of about five.
Run times from the run folders (`python3 scripts/cost_table.py build/signoff/kalagewatch/spec
chan read ripple cal top` after the run; each run's wall time with one thread, eight runs sharing
the cores), beside the clean-clone CI of aaa3c39 on the same machine (169 minutes, spec group
9893 s):

| Bench | Runs | Transients | Simulated, us | Run time, s (aaa3c39) | Longest run, s (aaa3c39) |
|---|---|---|---|---|---|
| chan | 5 | 56 | 170.0 | 7129 (10873) | 1496 (2467) |
| read | 36 | 153 | 466.5 | 23540 (34960) | 927 (1398) |
| ripple | 5 | 35 | 108.5 | 5150 (11232) | 1256 (2758) |
| cal | 1 | 7 | 21.2 | 885 (1342) | 885 (1342) |
| top | 5 | 10 | 40.0 | 6917 (10222) | 1751 (2526) |

The benches since 6f91e25 integrate with the trapezoidal rule and hold the step through the flips
with a 250 MHz sine (20 % fewer Newton iterations a channel transient than gear with 125 MHz),
drive the sixteen data pins through two kit buffers (56 of about 800 MOS devices fewer), take f
over two VCO periods (a later transient runs 7.75 periods of ring instead of 11.25, and a run's
first transient stops 70 ns into the window instead of 100), and run the ripple bench's floor at
one phase (seven transients a corner instead of ten). `doc/failures.rst`, "CI over its 120
minutes on a slower machine", has the profile of a transient by phase and every candidate tried.
The whole-circuit bench no longer writes and reads P after the measurement (66886 Newton
iterations a transient at tt instead of 71319), the calibration's row comes before the loop
benches' rows, so that cal starts before them, and `.ci/run` starts the sign-off beside the unit
tests (`make -j3 test`). signoff starts the runs in the order of the specification's rows, so
top's runs, two transients each, start last and set the run's end: in the run of 3079ea0, counted
from the start of `.ci/run`, cal ran to 5968 s and top at fs from 4737 to 6344 s. The 122 minutes
of 6f91e25's clean-clone run include one or two other ngspice runs beside it for about 70 of its
minutes; the run of 3079ea0 had one other (ripple at tt through `signoff sim`) beside it for its
first 20 minutes. CI's own run of 852422a took 6562 s and failed at the flow bench
(`doc/failures.rst`, "The flow bench stopped under make -j3 test"). Every chan, read and ripple
transient checks that the test write flipped all 16 cells and prints the bias current it
ran with; the CI's notes say that an operating point of chan, one of read and one of ripple were
reached only through ngspice's transient fallback.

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
  supply_runs=0` on the benches of 128e4e2, read from its logs; tt from the cal run of 6f91e25):
  0.686 tt, 0.686 ss, 0.688 ff, 0.635 sf, 0.730 fs (doc/datasheet.rst); the committed typical k
  reads an sf die 7.4 % low and an fs die 6.5 % high, beyond the plan's 5 %, which
  `read50_corners` judges.

## Levels

The whole channel at 0 mV of aging (chan, CI of 3079ea0, extracted kw_ivs and kw_pkd; sf from
the log of its run, voided at 40 mV):

| Quantity | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| V(RS) at the top, mV | 72.2 | 38.8 | 116.4 | 50.7 | 96.1 |
| VIV - VZ at the top, mV | 128.2 | 68.2 | 198.7 | 87.8 | 169.1 |
| HOLD - VZ, mV | 124.9 | 65.6 | 192.1 | 84.8 | 165.0 |
| held fraction (HOLD - VZ)/(VIV - VZ) | 0.974 | 0.962 | 0.967 | 0.966 | 0.976 |
| its spread over 0 to 100 mV, % | 0.17 | 0.47 | 0.73 | 0.35 | 0.14 |
| HOLD's relative change over V(RS)'s at 50 mV | 0.99 | 1.00 | 1.07 | 1.02 | 1.01 |
| f at 0 / 100 mV, MHz | 138.2 / 116.5 | 66.9 / 52.6 | 200.8 / 173.1 | 109.8 / 91.8 | 143.9 / 121.7 |
| bias core current, uA | 4.68 | 3.51 | 6.14 | 4.35 | 4.99 |

The levels of the blocks at the crossings of process, supply and temperature are in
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
make -j3 test     # unit tests, the logic testbench, the layout rules, signoff run on every configuration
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
`.ci/run` installs the Python packages, builds from the sources and runs `make -j3 test`, so the
sign-off starts beside the unit tests, then prints `signoff/pending`.

## Benches

The benches are plain ngspice decks in `benches/`, run by `signoff` at the five corners of
`signoff/kalagewatch.limits.toml`. The channel decks share `benches/kw_chan_top.spice` and
`benches/kw_stim.spice`, which holds kw_ctrl's sequence in clk cycles and drives every pin
through kit buffers (the sixteen data pins, which hold still after 30 ns, through one buffer for
each level of P), and these control files: `kw_drawn.ctl` reads the stressed pull-ups' drawn
`delvto`, `kw_age.ctl` sets it to the drawn value plus the shift, `kw_measure.ctl` runs one
measurement, `kw_tran.ctl` its transient, `kw_flips.ctl` the flip check, `kw_first_stop.ctl`
the stop of a bench's first transient and `kw_ripple_run.ctl` one run of the ripple bench.
Each run first writes P with a normal write, checks that the test write flipped all 16 cells, prints V(RS), VIV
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
| ripple | a quiet run, four runs with 20 mV at 10 MHz on VDDM at phases referred to the capture, one at zero amplitude, and a quiet 20 mV shift | ripple |
| hdr | normal write of ~P into all 16 cells with test low | header_drop |
| power | one measurement by phases, averaged over the product's sequence with a 2000-cycle window | measure_current |
| leak | the gated state after a measurement, per block from a transient | gated_leakage |
| top | whole circuit with kw_ctrl in Icarus through d_cosim: P written and read, fresh, then 50 mV aged with the fresh count loaded, ~P read back | function_typical, function_corners |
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
