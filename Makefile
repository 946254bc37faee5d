# anotau: the channel, its tests and its benches

# the long runs pipe through tee, so a failed script must fail the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := .venv
CONFIG := signoff/anotau.toml
CORNER ?= typical
BENCHES := ac p1db model power sinks supply vce stability
# the pair of a section and its eqamp, in the chain's configuration
PAIR_BENCHES := pair pair_power pair_vce pair_stability
DRAWN := bias infol apcore trim outbuf railf

.PHONY: setup channel test signoff pending plots datasheet layout optimize-schematic crossings pulses switch supply-paths pair-records $(BENCHES) $(PAIR_BENCHES)

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	$(VENV)/bin/pip install --no-cache-dir --quiet --no-deps -e .
	touch $@

# the main job: the whole channel at the typical corner
channel: setup layout
	signoff sim $(CONFIG) ac --corner typical --samples 0

test: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

pending:
	cat signoff/pending

# README plot, from the typical ac run of the last sign-off
plots: setup
	$(VENV)/bin/python doc/plot_response.py build/signoff/anotau/spec/ac/typical doc/response_typical.png

# datasheet tables and plots, from the sign-off run left in build/signoff,
# for example: make datasheet RUN="sign-off run of 2026-12-21"
datasheet: setup
	@test -n "$(RUN)" || { echo "datasheet: name the sign-off run with RUN=..."; exit 1; }
	$(VENV)/bin/python doc/datasheet_tables.py --signoff build/signoff --run "$(RUN)" --out doc/datasheet_tables.rst
	$(VENV)/bin/python doc/plot_datasheet.py --signoff build/signoff --run "$(RUN)" --out doc

# one bench at one corner, for example: make stability CORNER=slow
$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 --out build/bench_$@_$(CORNER)

# one pair bench at one corner, for example: make pair CORNER=slow
$(PAIR_BENCHES): setup layout
	signoff sim signoff/chain.toml $@ --corner $(CORNER) --samples 0 --out build/bench_$@_$(CORNER)

# drawn cells, written to build/gds by their klayout.db scripts, and the
# macro that places them, with its LEF abstract
layout: $(DRAWN:%=build/gds/%.gds) build/gds/anotau.gds build/lef/anotau.lef build/gds/eqamp.gds

build/gds/%.gds: layout/%.py layout/kit.py circuit/%.spice
	$(PYTHON_EXE) layout/$*.py

build/gds/anotau.gds: layout/anotau.py layout/kit.py circuit/anotau.spice $(DRAWN:%=build/gds/%.gds)
	$(PYTHON_EXE) layout/anotau.py

build/lef/anotau.lef: layout/lef.py build/gds/anotau.gds
	$(PYTHON_EXE) layout/lef.py anotau

# long runs outside CI, recorded in doc/optimization.rst, doc/crossings.rst, doc/pulses.rst,
# doc/switch.rst and doc/design_notes.rst
EVALUATIONS ?= 200

optimize-schematic: setup
	$(VENV)/bin/python scripts/optimize.py --schematic --evaluations $(EVALUATIONS) --out build/optimize_schematic 2>&1 | tee build/optimize_schematic.log

crossings: setup layout
	$(VENV)/bin/python scripts/crossings.py --out build/crossings 2>&1 | tee build/crossings.log

pulses: setup layout
	$(VENV)/bin/python scripts/pulses.py --out build/pulses 2>&1 | tee build/pulses.log

switch:
	for corner in typical slow fast; do \
		signoff sim scripts/switch.toml switch --corner $$corner --samples 0 --out build/switch/$$corner || exit 1; \
	done

# the rail's reach into the section, net by net at 28 GHz, at typical and slow
supply-paths: setup layout
	for corner in typical slow; do \
		signoff sim $(CONFIG) supply --corner $$corner --samples 0 --out build/supply_paths/$$corner || exit 1; \
		$(VENV)/bin/python scripts/supply_paths.py build/supply_paths/$$corner/spec/supply/$$corner \
			--out build/supply_paths/$$corner/paths || exit 1; \
	done

# the pair at the two passive crossings, and the impedance at the section's
# output against the eqamp's input at typical, slow and fast
pair-records: setup layout
	status=0; \
	for corner in slow_fast_passives fast_slow_passives; do \
		signoff sim scripts/pair_records.toml pair --corner $$corner --samples 0 --out build/pair_records/pair_$$corner || status=1; \
	done; \
	for corner in typical slow fast; do \
		signoff sim scripts/pair_records.toml pair_impedance --corner $$corner --samples 0 --out build/pair_records/impedance_$$corner || status=1; \
	done; \
	exit $$status
