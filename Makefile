# LEYRA top-level Makefile. Every output goes under build/ (and the venv under .venv/).
#
#   make venv    the project's Python environment (.venv) with the packages of requirements.txt
#   make all     everything built from source: the logic's d_cosim library (Verilator), int1's layout
#   make test    the README's test command: the project's own tests, then the sign-off, whole,
#                on each configuration in signoff/ (its last line is the verdict)
#   make whole   the main job: the whole circuit converting at tt, its SNDR and spectrum plot
#   make rtl     the calibration logic for ngspice's d_cosim: build/rtl/leyra_cal_top.so
#   make logic   the logic's self-checking bench (Icarus) against the model; fails on any miss
#   make lint    Verilator lint of the logic, all warnings
#   make unit    the stability bench's generated part checked current, the Python tests
#                (python -m unittest), then the list of known misses
#   make model   prints the model's scaled coefficients and a nominal search
#   make char    the sizing tables (char/tables), from ngspice sweeps
#   make crossed each block's shortest bench at the crossed corners (checks/crossed.toml), into build/crossed
#   make layout  integrator 1 drawn: build/layout/int1.gds (layout/int1.py) and its extracted
#                netlist with fingers merged, build/layout/int1_pex.spice (layout/pexmerge.py)
#   make gds     the GDS alone (a planted layout fault builds this: extraction refuses a mismatch)
#   make layout-png  its plot, docs/img/int1_layout.png

VENV    := $(CURDIR)/.venv
PY      ?= $(VENV)/bin/python
SYSPY   ?= /usr/bin/python3
NGSPICE ?= ngspice
BUILD   := $(CURDIR)/build
RTL_SRC := rtl/leyra_cal_top.v rtl/leyra_cal.sv
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all venv rtl logic lint unit test signoff whole model char crossed clean-rtl gds layout layout-png

all: rtl layout

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(SYSPY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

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

unit: venv
	$(PY) benches/gen_stab.py --check
	$(PY) -m unittest discover -s tests -p "test_*.py"
	@echo "== listed misses of the project's own tests (tests/misses.md):"
	@sed -n '/^| test/,$$p' tests/misses.md

# The sign-off, whole, on each configuration in signoff/, side by side; signoff/pending is printed
# first, then each run's output in turn, the whole IP's last.
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: venv rtl layout
	@echo "== signoff/pending:"; cat signoff/pending
	@mkdir -p $(BUILD)/ci
	@pids=""; for cfg in $(CONFIGS); do \
	  signoff run $$cfg > $(BUILD)/ci/$$(basename $$cfg .toml).log 2>&1 & pids="$$pids $$!"; \
	done; rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for cfg in $(CONFIGS); do echo "== signoff run $$cfg"; cat $(BUILD)/ci/$$(basename $$cfg .toml).log; done; \
	exit $$rc

test: unit signoff

whole: venv rtl
	signoff sim signoff/leyra.toml whole_typ --corner tt
	$(PY) meas/spectrum.py build/signoff/leyra.sim.whole_typ/spec/whole_typ/tt/bits.txt --out docs/img/whole_typ_spectrum.png

model: venv
	$(PY) -m model.leyra_model

char: venv
	$(PY) char/char.py

CROSSED := x_sf,x_fs,x_ff_cold_hv,x_ss_hot_hv,x_tt_lv_cold,x_tt_lv_hot,x_tt_hv_cold,x_tt_hv_hot,x_ss_hot_bcs,x_ff_hot_wcs
CORES   ?= 3

crossed: venv layout
	signoff sim checks/crossed.toml settle1 settle2 stab biasck comp clk pd --corner $(CROSSED) \
	    --samples 0 -j $(CORES) --out $(BUILD)/crossed

# Magic's extraction (signoff extract) with each device's fingers merged: the netlist every bench
# simulates (extracted = in the signoff configurations)
layout: gds
	signoff extract layout/extract.toml int1
	$(PY) layout/pexmerge.py $(BUILD)/extracted/int1.spice $(BUILD)/layout/int1_pex.spice

gds: venv
	$(PY) layout/int1.py $(BUILD)/layout/int1.gds

layout-png: gds
	$(PY) layout/plot.py $(BUILD)/layout/int1.gds docs/img/int1_layout.png

clean-rtl:
	rm -rf $(BUILD)/rtl
