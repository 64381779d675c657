# Gavot build, simulation and test

VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= main
CORNER ?= tt
JOBS ?= $(shell nproc)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test pytest signoff sim late-sweep model-sweeps loopcut layout layout-figure clean

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

sim: setup layout
	signoff sim signoff/gavot.toml $(BENCH) --corner $(CORNER)

# re-enables up to 2.5 us after the clamps close, too long for CI
late-sweep: setup layout
	signoff sim signoff/gavot.toml late_sweep --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/signoff/late_sweep

# HD2 and noise sweeps of the model at every corner, recorded with any failures in doc/model_sweeps.md
model-sweeps: setup layout
	-signoff sim -j 2 signoff/gavot.toml model_sweeps --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/signoff/model_sweeps
	$(PYTHON) -m gavot.model_sweeps record build/signoff/model_sweeps doc/model_sweeps.md

loopcut: setup
	$(PYTHON) -m gavot.loopcut

# the core's GDS follows the schematic's sizes, so it is rebuilt on every run
layout:
	$(LAYOUT_PYTHON) layout/gavot_core.py build/layout/gavot_core.gds

layout-figure: layout
	$(LAYOUT_PYTHON) layout/render.py

clean:
	rm -rf build
