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

# whole sample-and-hold at tt: full-scale sine from power-up
sim: wired
	signoff sim signoff/crest_hold.toml sine --corner tt
	$(PYTHON) scripts/held_samples.py build/signoff/crest_hold.sim.sine/spec/sine/tt/sine.raw --after 20e-6 --samples 16 --plot build/sim/held_tt.png

test:
	$(PYTHON) -m pytest -q

check: wired test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
