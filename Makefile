NGSPICE ?= ngspice
PYTHON  ?= python3
BUILD   := build
VENV    := .venv
CONFIG  := signoff/s2i_sh.toml

COSIM_SOURCES := rtl/s2i_cal_cosim.sv rtl/s2i_cal.sv

# The venv's python3 comes first, so the benches' post scripts find numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cosim lint venv pytest sim test clean

all: cosim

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

lint:
	verilator --lint-only -Wall rtl/s2i_cal.sv
	verilator --lint-only -Wall --top-module s2i_cal_cosim $(COSIM_SOURCES)
	yosys -q -p "read_slang rtl/s2i_cal.sv; synth -top s2i_cal"

# PYTHON ENVIRONMENT
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# WHOLE BENCH AT TYPICAL
sim: cosim venv
	signoff sim $(CONFIG) whole --corner tt

# CI
# The build machine has two cores (nproc reports more), so sign-off runs two simulations at once.
JOBS ?= 2
test: venv cosim lint pytest
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf $(BUILD)
