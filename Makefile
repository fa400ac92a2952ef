BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/selftest_cosim.so
RTL       := rtl/selftest.sv rtl/clock_gate.sv rtl/selftest_cosim.sv

# Verilator through ngspice's vlnggen script; -O2, no -march=native
VL_ARGS := --top-module selftest_cosim --timescale 1ns/1ps -Wall --CFLAGS -O2

.PHONY: all venv cosim layout plot curves logic flow test demo sim headroom signoff crossings mismatch model-records \
	clean

# the venv's interpreter runs every Python step
VENV       := $(BUILD)/venv
VENV_STAMP := $(VENV)/requirements.stamp
PYTHON     := $(CURDIR)/$(VENV)/bin/python3

# klayout.db: the EDA tools' interpreter, else the venv with klayout from PyPI
EDA_PYTHON := /opt/eda/bin/python3
ifndef PYTHON_EXE
PYTHON_EXE := $(if $(shell $(EDA_PYTHON) -c 'import klayout.db' 2>/dev/null && echo yes),$(EDA_PYTHON),$(PYTHON))
endif
KLAYOUT_STAMP := $(if $(filter $(PYTHON),$(PYTHON_EXE)),$(VENV)/klayout.stamp)

# the venv first on PATH: signoff's post steps and command benches run python3
demo sim headroom signoff crossings mismatch model-records curves test: \
	private export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCH  ?= selftest
CORNER ?= typical

all: cosim layout

# build/venv, remade only when requirements.txt changes
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

$(VENV)/klayout.stamp: $(VENV_STAMP)
	$(PYTHON) -m pip install -q --disable-pip-version-check klayout
	touch $@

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

$(BUILD)/gds/vdga_core.gds: layout/vdga_core.py $(KLAYOUT_STAMP)
	$(PYTHON_EXE) layout/vdga_core.py $@

# doc/vdga_core_layout.png from the built GDS
plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

# the datasheet's curves, doc/*.png, from plots/cisquad.plots.toml; not run by CI (about 10 minutes)
curves: venv cosim layout
	PYTHONPATH=. $(PYTHON) tools/datasheet_plots.py

# the counter's directed cases, its randomised bench against the reference model and its reset test
logic:
	sh tests/logic/run.sh tb_selftest | grep -qx 'failures = 0'
	sh tests/logic/run.sh tb_selftest_random | grep -qx 'failures = 0'
	sh tests/logic/run.sh tb_selftest_reset x_outputs | grep -qx 'x_outputs = 0'

# the counter through the stock OpenROAD flow, in build/flow; about 2 min on 2 threads
flow:
	sh flow/run.sh

# the measurement code's tests, the counter's cases and the drawn core's implant enclosure (psd.5a)
test: venv logic layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON_EXE) layout/implants.py $(BUILD)/gds/vdga_core.gds

# the whole circuit doing its job at the typical corner
demo: venv cosim layout
	signoff sim signoff/cisquad.toml selftest --corner typical --samples 0

# one bench at one corner: make sim BENCH=tune CORNER=slow
sim: venv cosim layout
	signoff sim signoff/cisquad.toml $(BENCH) --corner $(CORNER) --samples 0

# headroom of the core's units, on the schematic: their @m probes name devices that extraction renumbers;
# one bench a row, each at its row's corners and temperatures
headroom: venv cosim layout
	signoff sim signoff/cisquad.toml headroom --corner slow --samples 0 --schematic
	signoff sim signoff/cisquad.toml headroom_top --corner typical,slow,fast --at temp=-20,85 --samples 0 \
		--schematic

# the whole sign-off, as CI runs it
signoff: venv cosim layout
	signoff run signoff/cisquad.toml

# each block's shortest bench once at the crossings outside the locked corners; not run by CI
RECORDS := $(BUILD)/records
# parallel simulations of a record: make mismatch JOBS=6
JOBS    ?= 2

CROSSINGS       := crossings/cisquad.crossings.toml
CROSSING_NAMES  := slow_cold,fast_hot_low,slow_rc_low,fast_rc_high,slow_hot_rc_high,slow_hot_rc_low,typical_cold_high
# benches with no row: a run leaves them out, so they are simulated on their own
CROSSING_BLOCKS := bias_copy core_gm slicer_delay slicer_off
# the core's headroom, on the schematic (its @m probes name devices that extraction renumbers)
CROSSING_HEADROOM := headroom headroom_top

crossings: venv cosim layout
	mkdir -p $(RECORDS)
	signoff run -j $(JOBS) --only spec --out $(RECORDS)/crossings $(CROSSINGS) \
		> $(RECORDS)/crossings.log 2>&1; status=$$?; cat $(RECORDS)/crossings.log; \
	signoff sim -j $(JOBS) --samples 0 --corner $(CROSSING_NAMES) --out $(RECORDS)/crossings_blocks \
		$(CROSSINGS) $(CROSSING_BLOCKS) > $(RECORDS)/crossings_blocks.log 2>&1 || status=1; \
	cat $(RECORDS)/crossings_blocks.log; \
	for bench in $(CROSSING_HEADROOM); do \
		signoff sim -j $(JOBS) --samples 0 --schematic --corner $(CROSSING_NAMES) \
			--out $(RECORDS)/crossings_$$bench $(CROSSINGS) $$bench \
			> $(RECORDS)/crossings_$$bench.log 2>&1 || status=1; \
		cat $(RECORDS)/crossings_$$bench.log; \
	done; exit $$status

# fixed-seed mismatch samples of each BENCH:CORNER:SAMPLES; raw output and summary under build/records/
MISMATCH      := mismatch/cisquad.mismatch.toml
MISMATCH_RUNS ?= selftest:typical:60 selftest:slow_rc_low:60 selftest:slow:30 selftest:fast:30 q:slow_rc_low:30 \
	q:fast:30 agc_det:typical:60

mismatch: venv cosim layout
	mkdir -p $(RECORDS)
	status=0; for run in $(MISMATCH_RUNS); do \
		bench=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; samples=$${rest#*:}; \
		record=$(RECORDS)/mismatch_$${bench}_$$corner; \
		signoff sim -j $(JOBS) --samples $$samples --corner $$corner --out $$record $(MISMATCH) $$bench \
			> $$record.log 2>&1 || status=1; \
		$(PYTHON) tools/mismatch_summary.py $$record > $$record.md || status=1; \
		cat $$record.md; \
	done; exit $$status

# the model's records at each corner: f0, Q and COUNT against IREF, BP THD against input level, with the
# transistors' span ends (tune) and THD at slow beside them; one simulation at a time; not run by CI
model-records: venv cosim layout
	mkdir -p $(RECORDS)/model
	$(PYTHON) -m cisquad.model_records $(RECORDS)/model > $(RECORDS)/model-records.md; status=$$?; \
	cat $(RECORDS)/model-records.md; exit $$status

# only what this Makefile builds: build/signoff holds other runs
clean:
	rm -rf $(COSIM_DIR) $(BUILD)/logic $(BUILD)/gds $(BUILD)/flow
