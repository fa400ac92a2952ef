# CISQUAD top-level build: everything built lands in build/ and is never committed.

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/selftest_cosim.so
RTL       := rtl/selftest.sv rtl/clock_gate.sv rtl/selftest_cosim.sv

# Verilator through ngspice's vlnggen script; -O2, no -march=native
VL_ARGS := --top-module selftest_cosim --timescale 1ns/1ps -Wall --CFLAGS -O2

.PHONY: all cosim layout plot curves logic flow test demo sim headroom signoff crossings mismatch model-records clean

# klayout.db comes with this interpreter
PYTHON_EXE ?= python3

BENCH  ?= selftest
CORNER ?= typical

all: cosim layout

# the counter as a d_cosim shared library, loaded by benches as $ROOT/build/cosim/selftest_cosim.so
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- $(VL_ARGS) $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	# vlnggen names the library after the first .v source; with only .sv sources it writes ".so"
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

# the drawn VDGA core, build/gds/vdga_core.gds
layout: $(BUILD)/gds/vdga_core.gds

$(BUILD)/gds/vdga_core.gds: layout/vdga_core.py
	$(PYTHON_EXE) layout/vdga_core.py $@

# doc/vdga_core_layout.png from the built GDS
plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

# the datasheet's curves, doc/*.png, from plots/cisquad.plots.toml; not run by CI (about 10 minutes)
curves: cosim layout
	PYTHONPATH=. python3 tools/datasheet_plots.py

# the counter's directed cases, its randomised bench against the reference model and its reset test
logic:
	sh tests/logic/run.sh tb_selftest | grep -qx 'failures = 0'
	sh tests/logic/run.sh tb_selftest_random | grep -qx 'failures = 0'
	sh tests/logic/run.sh tb_selftest_reset x_outputs | grep -qx 'x_outputs = 0'

# the counter through the stock OpenROAD flow, in build/flow; about 2 min on 2 threads
flow:
	sh flow/run.sh

# the measurement code's tests and the counter's cases
test: logic
	python3 -m pytest -q tests

# the whole circuit doing its job at the typical corner
demo: cosim
	signoff sim signoff/cisquad.toml selftest --corner typical --samples 0

# one bench at one corner: make sim BENCH=tune CORNER=slow
sim: cosim
	signoff sim signoff/cisquad.toml $(BENCH) --corner $(CORNER) --samples 0

# headroom of the core's devices, on the schematic: its @m probes name devices that extraction renumbers
# The slow run also judges headroom_top, whose row is at fast alone, and so exits 1: read vds_margin_mv there.
headroom:
	-signoff sim signoff/cisquad.toml headroom --corner slow --samples 0 --schematic
	signoff sim signoff/cisquad.toml headroom --corner fast --samples 0 --schematic

# the whole sign-off, as CI runs it
signoff: cosim
	signoff run signoff/cisquad.toml

# each block's shortest bench once at the crossings outside the locked corners; not run by CI
RECORDS := $(BUILD)/records
# parallel simulations of a record: make mismatch JOBS=6
JOBS    ?= 2

CROSSINGS       := crossings/cisquad.crossings.toml
CROSSING_NAMES  := slow_cold,fast_hot_low,slow_rc_low,fast_rc_high,typical_cold_high
# benches with no row: a run leaves them out, so they are simulated on their own
CROSSING_BLOCKS := bias_copy core_gm slicer_delay slicer_off

crossings:
	mkdir -p $(RECORDS)
	signoff run -j $(JOBS) --only spec --out $(RECORDS)/crossings $(CROSSINGS) \
		> $(RECORDS)/crossings.log 2>&1; status=$$?; cat $(RECORDS)/crossings.log; \
	signoff sim -j $(JOBS) --samples 0 --corner $(CROSSING_NAMES) --out $(RECORDS)/crossings_blocks \
		$(CROSSINGS) $(CROSSING_BLOCKS) > $(RECORDS)/crossings_blocks.log 2>&1 || status=1; \
	cat $(RECORDS)/crossings_blocks.log; exit $$status

# 30 fixed-seed mismatch samples of each BENCH:CORNER; raw output and summary under build/records/
MISMATCH      := mismatch/cisquad.mismatch.toml
MISMATCH_RUNS ?= selftest:typical selftest:slow selftest:fast q:fast

mismatch: cosim
	mkdir -p $(RECORDS)
	status=0; for run in $(MISMATCH_RUNS); do \
		bench=$${run%%:*}; corner=$${run##*:}; record=$(RECORDS)/mismatch_$${bench}_$$corner; \
		signoff sim -j $(JOBS) --samples 30 --corner $$corner --out $$record $(MISMATCH) $$bench \
			> $$record.log 2>&1 || status=1; \
		python3 tools/mismatch_summary.py $$record > $$record.md || status=1; \
		cat $$record.md; \
	done; exit $$status

# the model's records at each corner: f0, Q and COUNT against IREF, BP THD against input level, with the
# transistors' span ends (tune) and THD at slow beside them; one simulation at a time; not run by CI
model-records: layout
	mkdir -p $(RECORDS)/model
	python3 -m cisquad.model_records $(RECORDS)/model > $(RECORDS)/model-records.md; status=$$?; \
	cat $(RECORDS)/model-records.md; exit $$status

# only what this Makefile builds: build/signoff holds other runs
clean:
	rm -rf $(COSIM_DIR) $(BUILD)/logic $(BUILD)/gds $(BUILD)/flow
