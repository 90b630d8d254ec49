# kalagewatch
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := rtl/kw_ctrl.sv

.PHONY: all netlists layout rules top calibrate blocks crossings crossings-chan noise c4 uneven unit logic signoff test clean

all: netlists layout top

netlists: $(NETLISTS)

# xschem needs a user folder even under an empty HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $<"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >/dev/null
	@test -s $@ && grep -q '^\.subckt' $@

# Drawn blocks, written by Magic under build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := kw_ivs kw_pkd
layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "layout $<"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@

# LU.b and wide-metal spacing measured by the project's own script on every drawn block
RULE_CELLS := kw_ivs kw_pkd
rules: layout
	@for cell in $(RULE_CELLS); do \
	  echo "rules $$cell"; \
	  $(PYTHON) scripts/layout_rules.py --check build/layout/$$cell.gds $$cell || exit 1; \
	done

# Whole circuit at tt: fresh and 50 mV aged measurements with the logic in the loop
top: netlists
	signoff sim signoff/kalagewatch.toml top --corner tt | tee build/top_tt.txt
	@grep -E '^top tt:' build/top_tt.txt | tr ',' '\n' | grep -E 'fresh_count|aged_count|delta|shift_pct_per_mv|errors'

# Block benches of the leaves at one corner (make blocks CORNER=slow)
CORNER ?= tt
BLOCK_BENCHES := $(shell sed -n 's/^name = "\(blk_[a-z_]*\)"/\1/p' benches/blocks.toml)
blocks: netlists
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

# Crossing runs of the block benches, one at a time (benches/crossings.toml)
# Both supplies together: every bench. VDDA apart from VDDM: the VDDA benches at all four, the
# VDDM benches only where VDDM is not already a corner, the row only where VDDA is raised.
CROSS_CONFIG := benches/crossings.toml
CROSS_DIR := build/crossings
CROSS_BOTH := slow_cold fast_hot_low fast_cold tt_rc_wcs tt_rc_bcs
CROSS_VDDA := ss_vdda_high sf_vdda_high ss_vdda_low sf_vdda_low
CROSS_VDDM := ss_vdda_low sf_vdda_low
CROSS_ROW ?= $(CROSS_BOTH) ss_vdda_high sf_vdda_high
VDDA_BENCHES := blk_ivs blk_hdr
VDDM_BENCHES := blk_bias blk_pkd droop blk_vco
CROSS_RUNS := $(foreach corner,$(CROSS_BOTH),$(foreach bench,$(VDDA_BENCHES) $(VDDM_BENCHES),$(bench):$(corner))) \
  $(foreach corner,$(CROSS_VDDA),$(foreach bench,$(VDDA_BENCHES),$(bench):$(corner))) \
  $(foreach corner,$(CROSS_VDDM),$(foreach bench,$(VDDM_BENCHES),$(bench):$(corner))) \
  $(foreach corner,$(CROSS_ROW),blk_row:$(corner))

crossings: netlists
	@mkdir -p $(CROSS_DIR)
	@for run in $(CROSS_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "crossing $$bench at $$corner"; \
	  mkdir -p $(CROSS_DIR)/$$bench; \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $$corner -j 1 --out $(CROSS_DIR)/$$bench/$$corner \
	    > $(CROSS_DIR)/$$bench/$$corner.txt 2>&1; \
	  echo $$? > $(CROSS_DIR)/$$bench/$$corner.rc; \
	done
	$(PYTHON) scripts/crossings.py --root $(CROSS_DIR) $(CROSS_RUNS)

# Fresh count under the other held pattern at tt 27 C, nominal and mismatch samples (benches/c4.toml)
C4_DIR := build/c4
C4_SAMPLES ?= 6
C4_JOBS ?= 2
c4: netlists layout
	@mkdir -p $(C4_DIR)
	signoff sim benches/c4.toml c4 --corner tt --samples $(C4_SAMPLES) -j $(C4_JOBS) --out $(C4_DIR)/sim \
	  > $(C4_DIR)/sim.txt 2>&1; echo $$? > $(C4_DIR)/sim.rc
	$(PYTHON) scripts/post_c4.py --root $(C4_DIR) --samples $(C4_SAMPLES)

# Whole channel at the supply crossing, on the extracted kw_ivs and kw_pkd (benches/crossings_chan.toml)
CHAN_CONFIG := benches/crossings_chan.toml
CHAN_CROSSINGS ?= ss_vdda_high sf_vdda_high
crossings-chan: netlists layout
	@mkdir -p $(CROSS_DIR)/chan
	@for corner in $(CHAN_CROSSINGS); do \
	  echo "crossing chan at $$corner"; \
	  signoff sim $(CHAN_CONFIG) chan --corner $$corner -j 1 --out $(CROSS_DIR)/chan/$$corner \
	    > $(CROSS_DIR)/chan/$$corner.txt 2>&1; \
	  echo $$? > $(CROSS_DIR)/chan/$$corner.rc; \
	  grep -E '^row ' $(CROSS_DIR)/chan/$$corner.txt; \
	  cat $(CROSS_DIR)/chan/$$corner/spec/chan/$$corner/post.log; \
	done
	$(PYTHON) scripts/crossings.py --root $(CROSS_DIR) --out $(CROSS_DIR)/chan_table.txt \
	  $(patsubst %,chan:%,$(CHAN_CROSSINGS))

calibrate: netlists
	$(PYTHON) scripts/calibrate.py

# Reading-noise estimate from .noise at tt, extracted kw_ivs and kw_pkd (benches/noise.toml)
NOISE_DIR := build/noise
noise: netlists layout
	set -o pipefail; signoff sim benches/noise.toml noise --corner tt -j 1 --out $(NOISE_DIR) | tee build/noise.txt
	$(PYTHON) scripts/post_noise.py $(NOISE_DIR)/spec/noise/tt/run.log

# Readings of a row whose cells age unevenly, at tt 27 C (benches/uneven.toml)
UNEVEN_DIR := build/uneven
uneven: netlists layout
	@mkdir -p $(UNEVEN_DIR)
	set -o pipefail; signoff sim benches/uneven.toml uneven --corner tt -j 1 --out $(UNEVEN_DIR)/sim | tee $(UNEVEN_DIR)/sim.txt
	set -o pipefail; $(PYTHON) scripts/post_uneven.py $(UNEVEN_DIR)/sim/spec/uneven/tt/run.log | tee $(UNEVEN_DIR)/table.txt

unit:
	$(PYTHON) -m pytest -q tests

logic:
	@mkdir -p build/tb
	iverilog -g2012 -Wall -o build/tb/kw_ctrl_tb $(LOGIC) tb/kw_ctrl_tb.sv
	vvp -n build/tb/kw_ctrl_tb | tee build/tb/kw_ctrl_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/tb/kw_ctrl_tb.log

signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit logic rules signoff

clean:
	rm -rf build
