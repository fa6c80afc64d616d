# ==============================================================================
# Makefile  mazurka-clock build, benches and tests
# ==============================================================================
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON      ?= python3
SIGNOFF     ?= signoff
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER      ?= tt
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: setup layout layout-plot implants sw flow flow-figures area area-figures crossings loop loop-negative loop-opposite behavioural model logic regs measurements plots unit test signoff pending clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Drawn ring and its picture
# ------------------------------------------------------------------------------
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.py
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/ring.py $@

layout-plot: build/layout/ring.gds
	$(LAYOUT_PYTHON) -m mazurka.plot_layout build/layout/ring.gds doc/plots/ring_layout.png

# Implant enclosure of diffusion and taps (psd.5a, psd.5b, nsd.5a, nsd.5b),
# which neither the kit's KLayout deck nor Magic checks in sign-off
implants: build/layout/ring.gds
	$(LAYOUT_PYTHON) -m mazurka.implants build/layout/ring.gds

# ------------------------------------------------------------------------------
# Transistor loop at one corner, with its lock transient plot
# ------------------------------------------------------------------------------
loop: layout | build
	$(SIGNOFF) sim signoff/ilcm.toml loop --corner $(CORNER) | tee build/loop-$(CORNER).txt
	$(PYTHON) -m mazurka.plot_lock build/signoff/ilcm.sim.loop doc/plots/lock_transient.png

# -100 ps reference step instead of +100 ps, every block on transistors; its result is kept in the README
loop-negative: | build
	$(PYTHON) -m mazurka.behavioural --corner $(CORNER) --folder build/loop-negative --step=-100e-12 all | tee build/loop-negative-$(CORNER).txt

# Transistor loop at tt started on the wrong lock point with the sequencer in STATE_INJECT (DR-12);
# its result is kept in doc/notes/loop-opposite-phase.md
loop-opposite: layout | build
	$(SIGNOFF) sim signoff/ilcm.toml opposite --corner tt | tee build/loop-opposite-tt.txt

# ------------------------------------------------------------------------------
# Model, logic and register views
# ------------------------------------------------------------------------------
model: layout | build
	$(SIGNOFF) sim signoff/ilcm.toml model --corner $(CORNER) | tee build/model-$(CORNER).txt

logic:
	$(PYTHON) -m rtl.bench

regs:
	$(PYTHON) -m regs.generate

# tt parameter set of the logic bench and the model tests, from a model bench run at tt
measurements: layout | build
	$(SIGNOFF) sim signoff/ilcm.toml model --corner tt | tee build/model-tt.txt
	$(PYTHON) -m mazurka.bench export build/signoff/ilcm.sim.model/spec/model/tt/measurements.json tests/cases/measurements_tt.json --corner tt
	$(SIGNOFF) sim signoff/ilcm.toml model --corner ss --at temp=-40 --out build/signoff/ilcm.sim.ss_cold | tee build/model-ss-cold.txt
	$(PYTHON) -m mazurka.bench export build/signoff/ilcm.sim.ss_cold/spec/model/ss_temp_-40.0/measurements.json tests/cases/measurements_ss_cold.json --corner ss

plots: layout-plot
	$(PYTHON) -m mazurka.plot_bands build/signoff/ilcm doc/plots/tuning_curves.png
	$(PYTHON) -m model.plot_noise build/signoff/ilcm/spec/model/ss/measurements.json doc/plots/phase_noise.png

# Same loop with the behavioural blocks, for bring-up
behavioural:
	$(PYTHON) -m mazurka.behavioural --corner $(CORNER) --folder build/behavioural

# ------------------------------------------------------------------------------
# Logic through the stock OpenROAD flow, and die area
# ------------------------------------------------------------------------------
# The flow bench and the area bench run side by side in signoff, so both take
# the flow under one lock, and the second finds it built.
FLOW_LOCKED := mkdir -p build && flock build/flow.lock $(MAKE) -s --no-print-directory -f flow/Makefile

flow:
	@$(FLOW_LOCKED) all

flow-figures:
	@$(FLOW_LOCKED) figures

area: layout
	@$(FLOW_LOCKED) figures > /dev/null
	$(PYTHON) -m mazurka.area

area-figures: layout
	@$(FLOW_LOCKED) figures > /dev/null
	@$(PYTHON) -m mazurka.area

# ------------------------------------------------------------------------------
# Block benches at the crossed corners, outside CI (doc/crossings.rst)
# ------------------------------------------------------------------------------
crossings: layout | build
	mkdir -p build/crossings
	$(PYTHON) -m mazurka.crossings | tee build/crossings/summary.txt

# ------------------------------------------------------------------------------
# Bring-up library
# ------------------------------------------------------------------------------
sw:
	$(MAKE) -C sw

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# The block measurements that the model and loop benches share (mazurka/shared.py)
# are made afresh in every sign-off run.
signoff: layout | build
	@rm -rf build/blocks
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).txt; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; status=1 ;; esac; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: unit implants signoff pending

clean:
	rm -rf build

build:
	mkdir -p build
