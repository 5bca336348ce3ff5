# alcmash build

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
CONFIGURATIONS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGURATIONS))

# Run half again as many sign-off jobs as cores
# signoff starts its bench runs in the order of the specification's rows, so with one job a core the loop's three
# corners, its longest runs, waited for the oscillator, quadrature, pump, power and model runs. More jobs than
# cores did not raise a run's CPU time here (doc/failures/loop-deck-slowdown.md).
SIGNOFF_JOBS ?= $(shell echo $$(( ($$(nproc) * 3 + 1) / 2 )))

.PHONY: all venv tables rtl spiceinit loop loop-corners logic-sweep benchmark-model plots crossings wire-load-study quadrature-sigma quadrature-sensitivity quadrature-expanded frequency-spread test check clean

all: venv tables rtl spiceinit loop

# Install the Python packages
venv: $(VENV)/installed
$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Make the start-up file for hand runs of ngspice
spiceinit: build/spiceinit/.spiceinit
build/spiceinit/.spiceinit:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set"; exit 1; }
	mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$$PDK_ROOT" > $@

# Generate the sizing tables
tables: build/tables/gmid.csv
build/tables/gmid.csv: tools/sizing_tables.py | venv
	$(PYTHON) tools/sizing_tables.py --out build/tables

# Compile the logic
LOGIC := rtl/synchroniser.sv rtl/divided_counter.sv rtl/lock_detect.sv rtl/band_search.sv rtl/cp_trim.sv rtl/dcc_trim.sv rtl/regs.sv rtl/sequencer.sv rtl/mash111.sv rtl/alcmash_logic.sv
rtl: build/rtl/alcmash_logic.vvp
build/rtl/alcmash_logic.vvp: $(LOGIC)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(LOGIC)
	verilator --lint-only -Wall --top-module alcmash_logic $(LOGIC)

# Close the loop at typical
loop: venv rtl
	signoff sim signoff/alcmash.toml loop --corner tt

# Close the loop at every corner
loop-corners: venv rtl
	signoff sim signoff/alcmash.toml loop

# Start the loop from cold at every target from 3.2 to 4.8 GHz at each corner into doc/lock_sweep.csv, about 110 CPU-minutes
logic-sweep: venv
	$(PYTHON) benches/logic.py --full-sweep

# Run each block's shortest bench at the four corner crossings, about 100 CPU-minutes
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := vco pfd pump_block pump divider quadrature model
crossings: venv rtl
	@status=0; for crossing in $(CROSSINGS); do \
		echo "make: crossing $$crossing"; \
		signoff sim tools/crossings.toml $(CROSSING_BENCHES) --corner $$crossing --out build/crossings/$$crossing || status=1; \
	done; \
	$(PYTHON) tools/crossings.py build/crossings || status=1; \
	exit $$status

# Run every analog bench at every corner with the wire loads doubled, about 200 CPU-minutes
# signoff's --at refuses a deck that names no {cwire} of its own, so pump_block takes the corners of tools/wire_loads.toml.
WIRE_BENCHES := vco pfd pump divider quadrature power model loop
wire-load-study: venv rtl
	@status=0; signoff sim signoff/alcmash.toml $(WIRE_BENCHES) --at cwire=3e-16 --out build/wire_loads/benches || status=1; \
	signoff sim tools/wire_loads.toml pump_block --corner tt_wire,ss_wire,ff_wire --out build/wire_loads/pump_block || status=1; \
	$(PYTHON) tools/wire_loads.py --base build/signoff/alcmash --doubled build/wire_loads/benches build/wire_loads/pump_block || status=1; \
	exit $$status

# Estimate the quadrature spacing sigma over 64 seeds at typical, about 21 CPU-minutes
quadrature-sigma: venv
	$(PYTHON) tools/quadrature_sigma.py --seeds 64

# Shift each ring and buffer device by 20 mV either way, about 8 CPU-minutes
quadrature-sensitivity: venv
	$(PYTHON) tools/quadrature_sensitivity.py

# Check expanded fingers against collapsed ones at the 64-seed run's points, about 22 CPU-minutes
quadrature-expanded: venv
	$(PYTHON) tools/quadrature_sigma.py --first 1 --seeds 32 --points build/quadrature_sigma/collapsed_tt.json --record collapsed_tt_32.json
	$(PYTHON) tools/quadrature_sigma.py --first 1 --seeds 32 --points build/quadrature_sigma/collapsed_tt.json --record expanded_tt_32.json --expand

# Spread of the ring's starving currents and the pump reference over 64 seeds at each corner, about 3 CPU-minutes
frequency-spread: venv
	for corner in tt ss ff; do $(PYTHON) tools/frequency_spread.py $$corner || exit $$?; done

# Time 1 ms of loop in the model on one core
benchmark-model: venv
	$(PYTHON) tools/benchmark_model.py

# Draw the lock transient, the step response, the phase noise and the tuning curves
plots: venv
	$(PYTHON) tools/plot_lock.py
	$(PYTHON) tools/plot_step.py
	$(PYTHON) tools/plot_noise.py
	$(PYTHON) tools/plot_tuning.py

# Run the unit tests on four workers
# The two cocotb searches take most of the time alone, so four workers bring the tests from about five minutes to two.
test: venv rtl
	$(PYTHON) -m pytest -q -n 4 tests

# Run the unit tests, then sign off every configuration
check: test tables
	@for configuration in $(CONFIGURATIONS); do \
		echo "make: signoff run $$configuration"; \
		signoff run $$configuration -j $(SIGNOFF_JOBS) || exit $$?; \
	done

clean:
	rm -rf build

# Time the start-up sequence at every corner, then draw it, about 10 CPU-minutes
.PHONY: startup-timing startup-plot
startup-timing: venv
	$(PYTHON) tools/startup_timing.py
	$(PYTHON) tools/plot_startup.py

# Draw the start-up timing diagram from the last record
startup-plot: venv
	$(PYTHON) tools/plot_startup.py

# Record the packaged model's data: parameters, noise spectra at each corner and the behavioural model's include, about 15 CPU-minutes
.PHONY: model-data
model-data: venv
	$(PYTHON) tools/model_data.py

# Settle the bias and the ring converter from the enable at every corner, about 2 CPU-minutes
.PHONY: bias-settle
bias-settle: venv
	$(PYTHON) tools/bias_settle.py

# Run the logic through the kit's stock flow and time the routed layout, about 13 CPU-minutes
.PHONY: flow flow-record
flow: venv
	signoff sim signoff/alcmash.toml flow --corner tt --out build/flow/signoff

# Run the flow and record the routed logic's power in flow/logic_power.json, about 13 CPU-minutes
flow-record: venv
	$(PYTHON) benches/flow.py --record

# Run the quadrature bench's duty runs at 3.2 GHz (N_int 12, A 819) at tt, ss and ff, outside CI, about 31 CPU-minutes
.PHONY: duty-3g2
duty-3g2: venv
	@echo "make: duty runs at 3.2 GHz at tt, ss and ff, one corner a core"
	QUADRATURE_TARGET="12 819" signoff sim signoff/alcmash.toml quadrature --corner tt,ss,ff -j 3 --out build/duty_3g2
