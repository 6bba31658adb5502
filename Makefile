# saimp

CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
VENV := build/venv
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
SIGNOFF ?= signoff
CELLS := saimp_driver saimp_bias

# antenna of make sim, the specification's when empty (C0=6p PLASMA_HZ=1.5e6 COLLISION=0.05)
C0 ?=
PLASMA_HZ ?=
COLLISION ?=
ANTENNA := SAIMP_C0=$(C0) SAIMP_PLASMA_HZ=$(PLASMA_HZ) SAIMP_COLLISION=$(COLLISION)

.PHONY: sim trim test unit signoff plots cases clean
.PHONY: layout drc lvs pex layout-plots

# The benches that signoff starts as python3 find the virtual environment first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Python packages the measurement code imports, in a virtual environment because the
# distribution's own python3 refuses pip
build/.packages: requirements.txt
	python3 -c "import ensurepip" 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-venv; }
	mkdir -p build
	[ -x $(VENV)/bin/python3 ] || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# trim and one acquisition at one corner, in a folder named by the corner and the antenna
SIM_NAME := $(CORNER)$(if $(C0),-c0$(C0))$(if $(PLASMA_HZ),-plasma$(PLASMA_HZ))$(if $(COLLISION),-collision$(COLLISION))

sim: build/.packages layout
	$(ANTENNA) $(SIGNOFF) sim signoff/saimp.toml channel --corner $(CORNER) --samples 0 --out build/sim/$(SIM_NAME)

# production trim alone
trim: build/.packages layout
	SAIMP_TRIM_ONLY=1 $(ANTENNA) $(SIGNOFF) sim signoff/saimp.toml channel --corner $(CORNER) --samples 0

# unit tests, then every configuration whole
test: unit layout flow signoff

unit: build/.packages
	$(PYTHON) -m pytest -v tests

signoff: layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# plot of the last make sim at CORNER
plots: build/.packages
	$(PYTHON) doc/plot_channel.py --corner $(CORNER)

# drawn core: GDS, then the checks of the core's configuration
layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/devices.py
	$(KLAYOUT_PYTHON) $<

drc: layout
	$(SIGNOFF) run signoff/saimp_core.toml --only drc

lvs: layout
	$(SIGNOFF) run signoff/saimp_core.toml --only lvs

pex: layout
	$(SIGNOFF) run signoff/saimp_core.toml --only pex

layout-plots: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py

# regenerate the measurement test cases
cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build spec

# Family of antennas at one corner, outside CI
# The family's run prints no row of the specification, so signoff sim's verdict is not its result:
# doc/antennas.py fails when the family's record is missing or an antenna failed.
ANTENNA_JOBS ?= 6
FAMILY := $(CURDIR)/tests/cases/antennas.csv

.PHONY: antennas

antennas: build/.packages layout
	rm -rf build/antennas/$(CORNER) && mkdir -p build/antennas/$(CORNER)
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches saimp rtl signoff tests/cases || echo ' with uncommitted changes')" > build/antennas/$(CORNER)/state.txt
	SAIMP_FAMILY=$(FAMILY) SAIMP_JOBS=$(ANTENNA_JOBS) $(SIGNOFF) sim signoff/saimp.toml channel --corner $(CORNER) --samples 0 --out build/antennas/$(CORNER)/run > build/antennas/$(CORNER)/sim.log 2>&1 || true
	$(PYTHON) doc/antennas.py build/antennas doc/antennas.rst

# Corners table, mismatch and crossings runs, outside CI
.PHONY: corners mc crossings

RUN_JOBS ?= 3
MC_SAMPLES ?= 30
CORNER_BENCHES := driver_loop subtractor_loop startup power switches noise offset powerup channel linearity
CROSSING_BENCHES := driver_loop subtractor_loop startup switches power
CROSSINGS := crossings/saimp_crossings.toml
CORNERS_SIM := $(SIGNOFF) sim signoff/saimp.toml $(CORNER_BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j $(RUN_JOBS) --out build/corners/run
MC_SIM := $(SIGNOFF) sim signoff/saimp.toml channel offset --corner tt --samples $(MC_SAMPLES) -j $(RUN_JOBS) --out build/mc/run
CROSSINGS_SHORT_SIM := $(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) -j $(RUN_JOBS) --out build/crossings/short/run
CROSSINGS_CHANNEL_SIM := $(SIGNOFF) sim $(CROSSINGS) channel -j $(RUN_JOBS) --out build/crossings/channel/run

# Each run keeps its console log and exit status beside its folder, and the table is written
# even when a run fails, so a failed corner reads "failed" in the document.
corners: build/.packages layout
	$(PYTHON) doc/tables.py state build/corners --command "$(CORNERS_SIM)"
	{ $(CORNERS_SIM); echo $$? > build/corners/status; } 2>&1 | tee build/corners/sim.log
	$(PYTHON) doc/tables.py corners build/corners doc/corners.rst

mc: build/.packages layout
	$(PYTHON) doc/tables.py state build/mc --command "$(MC_SIM)"
	{ $(MC_SIM); echo $$? > build/mc/status; } 2>&1 | tee build/mc/sim.log
	$(PYTHON) doc/tables.py mismatch build/mc doc/mismatch.rst

crossings: build/.packages layout
	$(SIGNOFF) validate $(CROSSINGS)
	$(PYTHON) doc/tables.py same-entries $(CROSSINGS) signoff/saimp.toml
	$(PYTHON) doc/tables.py state build/crossings/short --command "$(CROSSINGS_SHORT_SIM)"
	{ $(CROSSINGS_SHORT_SIM); echo $$? > build/crossings/short/status; } 2>&1 | tee build/crossings/short/sim.log
	$(PYTHON) doc/tables.py state build/crossings/channel --command "$(CROSSINGS_CHANNEL_SIM)"
	{ $(CROSSINGS_CHANNEL_SIM); echo $$? > build/crossings/channel/status; } 2>&1 | tee build/crossings/channel/sim.log
	$(PYTHON) doc/tables.py crossings build/crossings doc/crossings.rst

# Logic
.PHONY: flow logic top

# controller through the kit's OpenROAD flow into build/flow, then its SPICE netlist for the top
flow:
	bash flow/run.sh
	$(PYTHON) top/ctrl_spice.py

# the controller's benches by hand, outside signoff
logic: flow
	$(PYTHON) benches/logic_bench.py
	$(PYTHON) benches/logic_reset.py
	$(PYTHON) benches/logic_flow.py

# macro top: reset and idle in ngspice at tt
top: flow
	$(PYTHON) top/check_top.py

# Model
# Fit and check of the behavioural model at one corner. MODEL_CONFIG names the configuration
# that carries the model_fit and model benches.
.PHONY: model-fit model-check

MODEL_CONFIG ?= signoff/saimp.toml

model-fit: build/.packages layout
	$(SIGNOFF) sim $(MODEL_CONFIG) model_fit --corner $(CORNER) --samples 0 --out build/model/run_$(CORNER)
	cp $$(find build/model/run_$(CORNER) -path '*model_fit*' -name params.txt | head -n 1) build/model/$(CORNER).params

model-check: build/.packages layout
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner $(CORNER) --samples 0 --out build/model/check_$(CORNER)

# Sweep and datasheet
.PHONY: sweep datasheet

SWEEP_CONFIG ?= signoff/saimp.toml

# model sweeps outside CI, at most two simulations at a time, beside the spot antenna's transistor read
SPOT_RECORD := build/sim/tt-c06p-plasma1.5e6-collision0.05/spec/channel/tt/record.json

# The spot antenna misses some band rows, which fails make sim, so its record alone must be there.
$(SPOT_RECORD):
	$(MAKE) sim CORNER=tt C0=6p PLASMA_HZ=1.5e6 COLLISION=0.05 || test -f $@

sweep: build/.packages layout $(SPOT_RECORD)
	$(PYTHON) doc/sweep.py --config $(SWEEP_CONFIG)

# datasheet from the last signoff run and the sweep's records
datasheet: build/.packages
	$(PYTHON) doc/datasheet.py
