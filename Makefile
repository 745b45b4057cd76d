# LEYRA top-level Makefile. Every output goes under build/.
#
#   make rtl     the calibration logic for ngspice's d_cosim: build/rtl/leyra_cal_top.so (Verilator)
#   make logic   the logic's self-checking bench (Icarus) against the model; fails on any miss
#   make lint    Verilator lint of the logic, all warnings
#   make test    the Python tests (python -m unittest)
#   make model   prints the model's scaled coefficients and a nominal search

PY      ?= $(CURDIR)/.venv/bin/python
NGSPICE ?= ngspice
BUILD   := $(CURDIR)/build
RTL_SRC := rtl/leyra_cal_top.v rtl/leyra_cal.sv

.PHONY: all rtl logic lint test model clean-rtl

all: rtl logic test

rtl: $(BUILD)/rtl/leyra_cal_top.so

# vlnggen names the library after the first .v file and builds in the current directory.
# No -march=native: gcc 12 miscompiles under it on some hosts.
$(BUILD)/rtl/leyra_cal_top.so: $(RTL_SRC)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && $(NGSPICE) vlnggen \
	    $(addprefix $(CURDIR)/,$(RTL_SRC)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $@ || (cat $(BUILD)/rtl/vlnggen.log; false)

logic:
	$(PY) benches/logic.py --strict

lint:
	verilator --lint-only -Wall --top-module leyra_cal_top $(RTL_SRC)

test:
	$(PY) -m unittest discover -s tests -p "test_*.py"

model:
	$(PY) -m model.leyra_model

clean-rtl:
	rm -rf $(BUILD)/rtl
