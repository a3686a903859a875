IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG := signoff/aquel.toml

.PHONY: all cosim stimulus test signoff check trim layout layout-png layout-estimates clean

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
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/gds/driver_core.gds

build/gds/driver_core.gds: layout/driver_core.py circuit/level_shift.spice circuit/output_stage.spice circuit/cascode_bias.spice circuit/tail_dac.spice
	mkdir -p build/gds
	$(KLAYOUT_ENV) klayout -zz -r layout/driver_core.py

layout-png: build/gds/driver_core.gds
	$(KLAYOUT_ENV) klayout -zz -r layout/driver_core_png.py

# Wire resistance, DAC return and current density of the drawn core, from its geometry.
layout-estimates: build/gds/driver_core.gds
	$(PYTHON) layout/estimates.py

test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration, then the open items, printed even after a failure.
signoff: all layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	echo "OPEN ITEMS (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

# Main job: the whole driver trims itself at the typical corner.
trim: all
	signoff sim $(CONFIG) trim --corner tt

clean:
	rm -rf build
