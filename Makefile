# crest-hold build and checks
VENV := build/venv
SYSTEM_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := python3
CELLS := core sampler phases bias
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICE := $(wildcard spice/*.spice)

.PHONY: all setup wired sim test check clean

all: wired

# Python packages in a virtual environment of the project's own; signoff's post scripts find it on PATH
setup:
	test -x $(VENV)/bin/python || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt

wired: $(CELLS:%=build/wired/%.spice)

build/wired/%.spice: spice/%.spice scripts/wire_loads.py $(SPICE)
	$(PYTHON) scripts/wire_loads.py $*

# whole sample-and-hold at tt, with the drawn core: full-scale sine from power-up
sim: wired layout
	signoff sim signoff/crest_hold.toml sine --corner tt
	$(PYTHON) scripts/held_samples.py build/signoff/crest_hold-extracted.sim.sine/spec/sine/tt/sine.raw --after 4e-6 --samples 16 --plot build/sim/held_tt.png

test:
	$(PYTHON) -m pytest -q

# The configurations judge the drawn core; the second run of crest_hold.toml judges every row on its
# schematic, and leaves the planted faults and the lock to the first.
SCHEMATIC_PASS := -D pass=schematic -D core_layout= -D core_parasitics= -D core_schematic=build/wired/core.spice --only spec

check: wired layout test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff run signoff/crest_hold.toml $(SCHEMATIC_PASS)"
	signoff run signoff/crest_hold.toml $(SCHEMATIC_PASS)

clean:
	rm -rf build

# corner crossings: run by hand before the corners are closed, never by CI
.PHONY: crossings
crossings: wired layout
	signoff run crossings/crest_hold_crossings.toml

# SFDR near fs/2 under mismatch, 30 samples at tt on the drawn core: outside CI, for the datasheet
.PHONY: nyquist-mismatch
nyquist-mismatch: wired layout
	signoff run crossings/nyquist_mismatch.toml

# Drawn core and its picture. The project's virtual environment has no klayout, so these use the EDA python.
LAYOUT_PYTHON := $(or $(PYTHON_EXE),$(SYSTEM_PYTHON))

.PHONY: layout layout-png

layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds/core.gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/core.gds doc/plots/core_layout.png

# SNDR, ENOB and SFDR of the behavioural model from the model bench logs of the last run, outside CI
SPECTRUM_RUN := build/signoff/crest_hold-extracted

.PHONY: spectrum
spectrum:
	$(PYTHON) -m crest_hold.spectrum_report $(SPECTRUM_RUN)

# The datasheet's table of electrical characteristics and its corner plots, from the last signoff runs
.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet.py
