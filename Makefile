# Gavot build, simulation and test

VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= main
CORNER ?= tt
JOBS ?= $(shell nproc)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test pytest signoff sim crossed model-sweeps trim-yield loopcut layout extracted layout-figure sequencer sequencer-flow cosim seq-cells seq-leakage clean

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# pytest and the core's short sign-off run beside the long one, each into its log, printed when all end
test: setup extracted cosim
	@[ "$(sort $(CONFIGS))" = "signoff/gavot.toml signoff/gavot_core.toml" ] || { echo "test: make test runs gavot.toml and gavot_core.toml, and signoff/ holds $(CONFIGS)"; exit 1; }
	@mkdir -p build/logs
	@$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & pytest_job=$$!; \
	signoff run -j 2 signoff/gavot_core.toml > build/logs/gavot_core.log 2>&1 & core_job=$$!; \
	echo "signoff run signoff/gavot.toml"; \
	signoff run -j $(JOBS) signoff/gavot.toml; main_status=$$?; \
	wait $$pytest_job; pytest_status=$$?; wait $$core_job; core_status=$$?; \
	echo "pytest -q tests"; cat build/logs/pytest.log; \
	echo "signoff run signoff/gavot_core.toml"; cat build/logs/gavot_core.log; \
	echo "test: pytest exit $$pytest_status, gavot.toml exit $$main_status, gavot_core.toml exit $$core_status"; \
	[ $$pytest_status -eq 0 ] && [ $$main_status -eq 0 ] && [ $$core_status -eq 0 ]

pytest: setup cosim
	$(PYTHON) -m pytest -q tests

signoff: setup extracted cosim
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

sim: setup extracted cosim
	signoff sim signoff/gavot.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at corners that cross the locked ones, too long for CI
CROSSED := ss_cold_high,ss_cold_rc_low,ff_hot_low,ff_hot_rc_high,sf_cold,sf_hot,fs_cold,fs_typical,fs_hot,fs_hot_rc_high
CROSSED_BENCHES := block_inbuf block_tia block_outstage trim_drift core_ri main ac loop glitch
crossed: setup extracted cosim
	signoff sim -j $(JOBS) signoff/crossed/gavot_crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 --out build/signoff/crossed

# the sequencer's function and reset testbenches in Icarus
sequencer:
	python3 -m gavot.sequencer bench
	python3 -m gavot.sequencer reset

# the sequencer through the stock OpenROAD flow, in build/sequencer_flow
sequencer-flow:
	python3 -m gavot.flow build/sequencer_flow

# the sequencer's gate-level netlist over the kit's sky130_fd_sc_hd Liberty, compiled for ngspice's d_cosim
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
COSIM_PROGRAM := build/cosim/gavot_seq.vvp
COSIM_NETLIST := build/cosim/gavot_seq_gates.v
DRIVERS_NETLIST := build/cosim/gavot_seq_drivers.v
DRIVERS_PROGRAM := build/cosim/gavot_seq_drivers.vvp

cosim: $(COSIM_PROGRAM) $(DRIVERS_PROGRAM)

$(COSIM_NETLIST): rtl/gavot_seq.sv flow/cosim/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib NETLIST=$@ RTL=$< \
	  yosys -q -c flow/cosim/synth.tcl -l build/cosim/synth.log

# compile with the kit's functional cell models
$(COSIM_PROGRAM): $(COSIM_NETLIST) flow/cosim/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s gavot_seq -o $@ \
	  flow/cosim/timescale.v $(COSIM_NETLIST) $(CELL_LIBRARY)/verilog/primitives.v $(CELL_LIBRARY)/verilog/sky130_fd_sc_hd.v

# the netlist without the cells that drive its lines, which the glitch_drivers bench puts on transistors
$(DRIVERS_NETLIST): $(COSIM_NETLIST) gavot/drivers.py
	python3 -m gavot.drivers netlist $< $@

$(DRIVERS_PROGRAM): $(DRIVERS_NETLIST) flow/cosim/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s gavot_seq_drivers -o $@ \
	  flow/cosim/timescale.v $(DRIVERS_NETLIST) $(CELL_LIBRARY)/verilog/primitives.v $(CELL_LIBRARY)/verilog/sky130_fd_sc_hd.v

# the same netlist over the kit's transistor-level cells at tt, against the netlist in Icarus
seq-cells: setup cosim
	signoff sim signoff/gavot.toml seq_cells --corner tt --samples 0 --out build/signoff/seq_cells

# the netlist's summed cell leakage at tt and at the hottest ff and ss views near 1.98 and 1.62 V
LEAKAGE_VIEWS := tt_025C_1v80 tt_100C_1v80 ff_100C_1v95 ss_100C_1v60

seq-leakage: $(COSIM_NETLIST)
	python3 -m gavot.leakage $< $(foreach view,$(LEAKAGE_VIEWS),$(CELL_LIBRARY)/lib/sky130_fd_sc_hd__$(view).lib)

# trim yield over model samples, from a fresh run of the offset bench's 30 mismatch samples
trim-yield: setup extracted
	signoff sim -j $(JOBS) signoff/gavot.toml offset --corner tt --out build/signoff/trim_yield
	$(PYTHON) -m gavot.trim_yield record build/signoff/trim_yield/spec doc/trim_yield.md

# HD2 and noise sweeps of the model at every corner, recorded with any failures in doc/model_sweeps.md
model-sweeps: setup extracted
	-signoff sim -j 2 signoff/gavot.toml model_sweeps --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/signoff/model_sweeps
	$(PYTHON) -m gavot.model_sweeps record build/signoff/model_sweeps doc/model_sweeps.md

loopcut: setup
	$(PYTHON) -m gavot.loopcut

# the core's GDS follows the schematic's sizes, so it is rebuilt on every run
layout:
	$(LAYOUT_PYTHON) layout/gavot_core.py build/layout/gavot_core.gds

# Magic's extraction, one device a finger, with parallel fingers merged so that the amplifier benches run
# three to four times faster; signoff checks the merged netlist against the schematic and Magic's capacitance
extracted: layout
	signoff extract -D core_netlist= signoff/gavot_core.toml gavot_core --to build/extracted/magic
	python3 layout/merge_fingers.py build/extracted/magic/gavot_core.spice build/extracted/gavot_core.merged.spice

layout-figure: layout
	$(LAYOUT_PYTHON) layout/render.py

clean:
	rm -rf build
