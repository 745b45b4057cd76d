# TOOLS AND PATHS
VENV    := $(CURDIR)/.venv
PY      ?= $(VENV)/bin/python
SYSPY   ?= /usr/bin/python3
NGSPICE ?= ngspice
BUILD   := $(CURDIR)/build
RTL_SRC := rtl/leyra_cal_top.v rtl/leyra_cal.sv
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all venv rtl logic lint unit test signoff whole model char crossed clean-rtl gds layout layout-png plots

# the d_cosim library and int1's layout
all: rtl layout

# the packages of requirements.txt
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(SYSPY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the logic for d_cosim
rtl: $(BUILD)/rtl/leyra_cal_top.so

# vlnggen names the library after the first .v file and builds in the current directory.
# No -march=native: gcc 12 miscompiles under it on some hosts.
$(BUILD)/rtl/leyra_cal_top.so: $(RTL_SRC)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && $(NGSPICE) vlnggen \
	    $(addprefix $(CURDIR)/,$(RTL_SRC)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $@ || (cat $(BUILD)/rtl/vlnggen.log; false)

# self-checking bench against the model
logic:
	$(PY) benches/logic.py --strict

# lint, all warnings
lint:
	verilator --lint-only -Wall --top-module leyra_cal_top $(RTL_SRC)

# Python tests, listed misses
unit: venv
	$(PY) -m unittest discover -s tests -p "test_*.py"
	@echo "== listed misses of the project's own tests (tests/misses.md):"
	@sed -n '/^| test/,$$p' tests/misses.md

# Each configuration's sign-off side by side; the pending list first, the whole IP's output last.
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: venv rtl layout
	@echo "== signoff/pending:"; cat signoff/pending
	@mkdir -p $(BUILD)/ci
	@pids=""; for cfg in $(CONFIGS); do \
	  signoff run $$cfg > $(BUILD)/ci/$$(basename $$cfg .toml).log 2>&1 & pids="$$pids $$!"; \
	done; rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for cfg in $(CONFIGS); do echo "== signoff run $$cfg"; cat $(BUILD)/ci/$$(basename $$cfg .toml).log; done; \
	exit $$rc

# the README's test command
test: unit signoff

# the main job: whole_typ at tt and its spectrum
whole: venv rtl
	signoff sim signoff/leyra.toml whole_typ --corner tt
	$(PY) meas/spectrum.py build/signoff/leyra.sim.whole_typ/spec/whole_typ/tt/bits.txt --out doc/img/whole_typ_spectrum.png

# scaled coefficients and a nominal search
model: venv
	$(PY) -m model.leyra_model

# sizing tables from ngspice sweeps
char: venv
	$(PY) char/char.py

CROSSED := x_sf,x_fs,x_ff_cold_hv,x_ss_hot_hv,x_tt_lv_cold,x_tt_lv_hot,x_tt_hv_cold,x_tt_hv_hot,x_ss_hot_bcs,x_ff_hot_wcs
CORES   ?= 3

# shortest benches at the crossed corners
crossed: venv layout
	signoff sim checks/crossed.toml settle1 settle2 stab biasck comp clk pd --corner $(CROSSED) \
	    --samples 0 -j $(CORES) --out $(BUILD)/crossed

# int1 drawn, extracted by Magic, fingers merged
layout: gds
	signoff extract layout/extract.toml int1
	$(PY) layout/pexmerge.py $(BUILD)/extracted/int1.spice $(BUILD)/layout/int1_pex.spice

# The GDS alone: a planted layout fault builds this, since extraction refuses a mismatch.
gds: venv
	$(PY) layout/int1.py $(BUILD)/layout/int1.gds
	$(PY) layout/latchup.py $(BUILD)/layout/int1.gds

# the layout plot
layout-png: gds
	$(PY) layout/plot.py $(BUILD)/layout/int1.gds doc/img/int1_layout.png

# a full make test run's folders
RUNS ?= build/signoff/leyra

# the datasheet's plots from a full run
plots: venv
	@test -f $(BUILD)/layout/int1.gds || (echo "plots: no $(BUILD)/layout/int1.gds (make layout)" >&2; false)
	$(PY) meas/plots.py --runs $(RUNS) --out doc/img
	$(PY) layout/plot.py $(BUILD)/layout/int1.gds doc/img/int1_layout.png

clean-rtl:
	rm -rf $(BUILD)/rtl
