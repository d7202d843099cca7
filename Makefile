# Waitune: 2nd-order 1-bit CT delta-sigma modulator, SKY130
CONFIG := signoff/waitune.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SHELL := bash

.PHONY: all deps layout layout-plot model logic retime-cell modulator flow test pytest signoff pending vth plot datasheet crossings

all: modulator

# Python packages the benches' measurements and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest

# the drawn first integrator
layout:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/wt_int1.py build/gds/wt_int1.gds

# LOGIC
# waitune_logic synthesised on sky130hd, whose netlist the ones bench's counter replay reads,
# its reset test and self-checking bench
PDK_ROOT ?= /opt/pdk
LOGIC := build/logic
RETIME_SOURCE := waitune_retime, synthesised by scripts/synth_logic.tcl

logic: $(LOGIC)/waitune_logic.v
	$(PYTHON) scripts/gates_spice.py $(LOGIC)/waitune_logic.v waitune_retime wt_retime_flop \
		$(LOGIC)/wt_retime_flop.spice --source "$(RETIME_SOURCE)"
	@diff -u cells/wt_retime_flop.spice $(LOGIC)/wt_retime_flop.spice || \
		{ echo "cells/wt_retime_flop.spice differs from the synthesised flop: make retime-cell"; exit 1; }
	signoff sim $(CONFIG) logic_reset logic_bench --out $(LOGIC)/sim | tee $(LOGIC)/sim.log; \
		$(PYTHON) scripts/main_job.py $(LOGIC)/sim.log signoff/pending $${PIPESTATUS[0]}

$(LOGIC)/waitune_logic.v: rtl/waitune_logic.sv scripts/synth_logic.tcl
	mkdir -p $(LOGIC)
	LOGIC_OUT=$(LOGIC) yosys -q -l $(LOGIC)/yosys.log -c scripts/synth_logic.tcl

# cells/wt_retime_flop.spice, the retiming flop of wt_retime, after a change to the RTL
retime-cell: $(LOGIC)/waitune_logic.v
	$(PYTHON) scripts/gates_spice.py $< waitune_retime wt_retime_flop cells/wt_retime_flop.spice \
		--source "$(RETIME_SOURCE)"

# whole modulator on transistors at typical
# A row that signoff/pending lists as not built yet does not stop this job; any other
# open row, or a run that fails, does.
modulator: deps layout $(LOGIC)/waitune_logic.v
	mkdir -p build
	signoff sim $(CONFIG) ones sine --corner tt --out build/modulator | tee build/modulator.log; \
		$(PYTHON) scripts/main_job.py build/modulator.log signoff/pending $${PIPESTATUS[0]}

# the logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py build/flow

# the model's block runs and its SNDR at typical; other corners with CORNER=
CORNER ?= tt
model: deps layout
	signoff sim $(CONFIG) comparator model --corner $(CORNER) --out build/model

# what CI runs
test: deps layout logic pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn block first: a layout that fails DRC or LVS stops the job before the long runs
# At most four runs at a time: eight at a time cost each run 14 % more CPU on an eight-core
# machine (gm_lin, tt: 52 s alone, 54 s four at a time, 61 s eight at a time).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/wt_int1.toml
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# doc/wt_int1.png from the GDS
layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds/wt_int1.gds doc/wt_int1.png

# doc/sine_tt.png from the sine run of the last sign-off
plot:
	$(PYTHON) scripts/plot_sine.py

# doc/datasheet.md and its plots from a whole sign-off (SIGNOFF_RUN=folder for another)
SIGNOFF_RUN ?= build/signoff/waitune
datasheet: deps
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN)

# device thresholds for the headroom table
vth:
	for corner in tt ss_cold ss_hot ff_cold; do \
		signoff sim $(CONFIG) vth --corner $$corner --schematic; \
	done

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI;
# every run is logged, a missed row does not stop the others
CROSSINGS := ss_cold_1v9 ff_hot_1v7 ss_cold_rc_low ss_hot_rc_low ff_cold_rc_high
CROSSING_BENCHES := gm_lin cm_loop ota_loop cmfb_loop vc_buffer drain_loop dac_settle ugf tune_loop dead_state
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/crossings/$$corner | tee build/crossings/$$corner.log; \
	done
