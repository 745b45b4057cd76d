# LEYRA top-level Makefile. Every output goes under build/ (and the venv under .venv/).
#
#   make venv    the project's Python environment (.venv) with the packages of requirements.txt
#   make all     everything built from source: the logic's d_cosim library (Verilator)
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

VENV    := $(CURDIR)/.venv
PY      ?= $(VENV)/bin/python
SYSPY   ?= /usr/bin/python3
NGSPICE ?= ngspice
BUILD   := $(CURDIR)/build
RTL_SRC := rtl/leyra_cal_top.v rtl/leyra_cal.sv
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all venv rtl logic lint unit test signoff whole model char clean-rtl

all: rtl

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

# The sign-off, whole, on each configuration in signoff/; signoff/pending is printed first.
signoff: venv rtl
	@echo "== signoff/pending:"; cat signoff/pending
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; \
	done

test: unit signoff

whole: venv rtl
	signoff sim signoff/leyra.toml whole_typ --corner tt
	$(PY) meas/spectrum.py build/signoff/leyra.sim.whole_typ/spec/whole_typ/tt/bits.txt --out docs/img/whole_typ_spectrum.png

model: venv
	$(PY) -m model.leyra_model

char: venv
	$(PY) char/char.py

clean-rtl:
	rm -rf $(BUILD)/rtl
