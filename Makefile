NGSPICE ?= ngspice
PYTHON  ?= python3
# a Python with KLayout's module, for the layout script
PYTHON_EXE ?= /opt/eda/bin/python3
BUILD   := build
VENV    := .venv
CONFIG  := signoff/s2i_sh.toml
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

COSIM_SOURCES := rtl/s2i_cal_cosim.sv rtl/s2i_cal.sv

# The venv's python3 comes first, so the benches' post scripts find numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cosim layout picture lint venv pytest sim test crossings clean model-cal logic flow plots

all: cosim layout

# SAR FOR D_COSIM
cosim: $(BUILD)/s2i_cal_cosim.so

# vlnggen only takes .v names and calls the library after the first one,
# so the sources are copied into build/ under those names first.
$(BUILD)/s2i_cal_cosim.so: $(COSIM_SOURCES)
	rm -rf $(BUILD)/s2i_cal_cosim_obj_dir $@
	mkdir -p $(BUILD)
	cp rtl/s2i_cal_cosim.sv $(BUILD)/s2i_cal_cosim.v
	cp rtl/s2i_cal.sv $(BUILD)/s2i_cal.v
	cd $(BUILD) && $(NGSPICE) vlnggen s2i_cal_cosim.v s2i_cal.v < /dev/null
	test -f $@

# DRAWN CORE
# The GDS is built from its script and never committed.
layout: $(BUILD)/layout/s2i_core.gds

$(BUILD)/layout/s2i_core.gds: layout/s2i_core.py
	$(PYTHON_EXE) layout/s2i_core.py $@

# the datasheet's curves (doc/fig_*.png, committed) from a signoff run's spec folder:
# make plots PLOT_SPEC=build/signoff/s2i_sh/spec PLOT_RUN="CI run of commit X"
PLOT_SPEC ?= $(BUILD)/signoff/s2i_sh/spec
PLOT_RUN  ?= signoff run in $(PLOT_SPEC)
plots: venv
	$(VENV)/bin/python doc/plots.py $(PLOT_SPEC) "$(PLOT_RUN)"

# the README's picture of the drawn core (committed; remade by hand after a layout change)
picture: $(BUILD)/layout/s2i_core.gds
	$(PYTHON_EXE) layout/plot_core.py $< doc/s2i_core_layout.png

lint:
	verilator --lint-only -Wall rtl/s2i_cal.sv
	verilator --lint-only -Wall --top-module s2i_cal_cosim $(COSIM_SOURCES)
	yosys -q -p "read_slang rtl/s2i_cal.sv; synth -top s2i_cal"

# DIGITAL FLOW OF THE TRIM SEARCH
# rtl/s2i_cal.sv through the stock ORFS flow on sky130hd under build/flow (flow/config.mk); prints
# the worst setup and hold slack of its slow and fast corners and the route violations. The same
# script is the command bench flow.
flow:
	$(PYTHON) flow/run_flow.py

# REAL-NUMBER MODEL
# model/README.md: the stream bench runs through model/run_stream.sh; model-cal runs the
# calibration bench once on rtl/s2i_cal.sv (MODEL_PARAMS, POWERUPS).
MODEL_PARAMS ?= model/params/ideal.par
POWERUPS     ?= 20000
model-cal:
	mkdir -p $(BUILD)/model
	iverilog -g2012 -o $(BUILD)/model/tb_cal.vvp model/s2i_sh.sv rtl/s2i_cal.sv model/tb_cal.sv
	vvp -n $(BUILD)/model/tb_cal.vvp +params=$(MODEL_PARAMS) +powerups=$(POWERUPS) +seed=1

# LOGIC BENCHES
# The two command benches of the trim search (signoff benches logic and logic_reset) outside
# signoff, into build/run_logic/.
logic:
	$(PYTHON) tests/logic/run_logic.py logic
	$(PYTHON) tests/logic/run_logic.py reset

# PYTHON ENVIRONMENT
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# WHOLE BENCH AT TYPICAL
# The nominal run only: the bench's Monte Carlo rows would add 40 samples.
sim: cosim layout venv
	signoff sim $(CONFIG) whole --corner tt --samples 0

# CI
# Every configuration in signoff/ is signed off, one simulation a core; a failed configuration
# does not stop the next one, but fails the target.
JOBS ?= $(shell nproc)
test: venv cosim layout lint pytest
	status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config =="; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at every corner of crossings/crossings.toml; logs go to
# build/crossings/, and doc/crossings.md records the results of a run, failures too.
CROSSING_BENCHES := cmp_stab cmp_threshold noise settle whole
crossings: cosim layout venv
	mkdir -p $(BUILD)/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --samples 0 -j $(JOBS) \
	    > $(BUILD)/crossings/$$bench.log 2>&1 || status=1; \
	  cat $(BUILD)/crossings/$$bench.log; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
