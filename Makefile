SHELL := /bin/bash
IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG := signoff/aquel.toml

.PHONY: all cosim stimulus test signoff check trim crossed layout layout-png layout-estimates clean

all: cosim

# SAR for ngspice d_cosim (Icarus, loaded through ivlng)
cosim: build/trim_sar.vvp

build/trim_sar.vvp: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s trim_sar_cosim -o $@ $^

# The PRBS stimulus is committed; this remakes it from its generator.
stimulus:
	$(PYTHON) benches/post/prbs.py --start 1e-9 > benches/lib/prbs7_25g.inc

# Drawn core from the kit's PCells, then its picture for the layout note.
# The kit's PCell library writes and deletes a fixed file in the temporary folder, so two
# layouts built at once (the planted faults' copies) each get a folder of their own.
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_RUN = scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT_ENV) klayout -zz -r $(1); \
	status=$$?; rm -rf $$scratch; exit $$status

layout: build/gds/driver_core.gds

build/gds/driver_core.gds: layout/driver_core.py circuit/level_shift.spice circuit/output_stage.spice circuit/cascode_bias.spice circuit/tail_dac.spice
	mkdir -p build/gds
	$(call KLAYOUT_RUN,layout/driver_core.py)

layout-png: build/gds/driver_core.gds
	$(call KLAYOUT_RUN,layout/driver_core_png.py)

# Every part of the drawn core's N+ active within 20 um of a substrate tie (LU.b as written;
# the kit's deck passes a device when any part of it is within reach).
.PHONY: substrate-ties
substrate-ties: build/gds/driver_core.gds
	$(PYTHON) layout/substrate_ties.py build/gds/driver_core.gds

# Wire resistance, DAC return and current density of the drawn core, from its geometry.
layout-estimates: build/gds/driver_core.gds
	$(PYTHON) layout/estimates.py

# Datasheet plots and rows table from the run folders of the whole sign-off (make plots OUT=...).
OUT ?= build/signoff

.PHONY: plots
plots:
	$(PYTHON) doc/plots.py --out $(OUT)

test:
	$(PYTHON) -m pytest -q tests

# PRBS15 eyes on the model at 25 Gb/s, with parameters from model bench runs at the same corners.
# Results go to build/eye-long/summary.txt and the pictures to doc/.
.PHONY: eye-long
eye-long: layout
	signoff sim $(CONFIG) model --corner tt,slow_hot --out build/eye-long/params
	$(PYTHON) benches/model/eye_long.py --params build/eye-long/params/spec/model --corners tt slow_hot --out build/eye-long --doc doc

# Whole sign-off of every configuration, then the open items, printed even after a failure.
# A configuration that does not pass has its output repeated last, less the lines of checks
# that passed, so that the end of a CI log names what failed.
signoff: all layout
	@status=0; failed=""; mkdir -p build; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		out=build/$$(basename $$config .toml).signoff.log; \
		signoff run $$config 2>&1 | tee $$out; \
		[ $${PIPESTATUS[0]} -eq 0 ] || { status=1; failed="$$failed $$out"; }; \
	done; \
	echo "OPEN ITEMS (signoff/pending)"; \
	cat signoff/pending; \
	for out in $$failed; do \
		echo "NOT PASSED ($$out, less what passed)"; \
		grep -v -E '^(PASS|N/A) |^ +note:' $$out | tail -n 60; \
	done; \
	exit $$status

check: test substrate-ties signoff

# Main job: the whole driver trims itself at the typical corner.
trim: all layout
	signoff sim $(CONFIG) trim --corner tt

# SAR testbench and reset test in Icarus, around the model
.PHONY: logic
logic:
	bash benches/logic/run.sh

# Load on each trim pin of the extracted core, for the flow's constraints
.PHONY: code-loads
code-loads: layout
	signoff extract $(CONFIG) driver_core
	$(PYTHON) flow/code_loads.py

# SAR through the PDK's stock OpenROAD flow, then its slack at the slow and fast corners
.PHONY: flow
flow:
	bash flow/run.sh

# Short benches at the crossed corners, kept as a record beside CI and not part of check.
# Mismatch is left out except for a few comparator samples, and two simulations run at once.
# The passive crossings run again at both supply extremes on the benches that headroom and
# stress move. THD and eye come late because they take the longest. The DAC mismatch run
# is kept to the two crossings with the least trim reach.
CROSSED := benches/crossed.toml
CROSSED_CORNERS := fast_hot_low,slow_cold_high,passives_slow_cold,passives_slow_hot,passives_fast_cold,passives_fast_hot
CROSSED_BENCHES := ac level_shift_step dac dac_helper_loop offset power trim
CROSSED_LOW := passives_slow_cold_low,passives_slow_hot_low,passives_fast_cold_low,passives_fast_hot_low
CROSSED_HIGH := passives_slow_cold_high,passives_slow_hot_high,passives_fast_cold_high,passives_fast_hot_high

crossed: all layout
	signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 2 --out build/crossed/nominal
	signoff sim $(CROSSED) offset --corner $(CROSSED_CORNERS) --samples 5 -j 2 --out build/crossed/offset
	signoff sim $(CROSSED) ac dac trim --corner $(CROSSED_LOW),$(CROSSED_HIGH) --samples 0 -j 2 --out build/crossed/supply
	signoff sim $(CROSSED) power --corner $(CROSSED_HIGH) -j 2 --out build/crossed/power_high
	signoff sim $(CROSSED) thd eye --corner $(CROSSED_CORNERS) -j 2 --out build/crossed/thd_eye
	signoff sim $(CROSSED) thd --corner passives_fast_cold_low -j 2 --out build/crossed/thd_low
	signoff sim $(CROSSED) dac --corner passives_fast_hot_low,passives_slow_cold_low --samples 30 -j 2 --out build/crossed/dac_mismatch

clean:
	rm -rf build
