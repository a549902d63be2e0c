# YAMAQ: SPAD active-recharge front end on SKY130.
# make sim    the whole channel at typical: dead time against VREF, and its PNG
# make blocks the block bench of yamaq_sense (the Schmitt's DC thresholds) at typical
# make layout the drawn front end build/layout/yamaq_fe.gds (layout/fe.tcl, Magic)
# make layout-png  docs/yamaq_fe_layout.png from that GDS (layout/png.py, KLayout)
# make test   builds what is built, runs pytest and signoff on every
#             configuration in signoff/, then prints signoff/pending
# The Python packages live in build/venv, made once by the first target that
# needs them (python3 -m venv, then pip); its bin comes first on PATH for every
# recipe, so signoff's post scripts ("python3 benches/...") run from it too.
SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DT_LOG := build/signoff/yamaq.sim.deadtime/spec/deadtime/tt/run.log
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
FE_GDS := build/layout/yamaq_fe.gds

VENV := build/venv
VENV_STAMP := $(VENV)/made
PY_PACKAGES := numpy scipy matplotlib pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# nothing is written under HOME: matplotlib's and pip's caches stay in build/
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1
PYTHON := $(CURDIR)/$(VENV)/bin/python

.PHONY: all venv build sim blocks layout layout-png test pytest signoff pending clean

all: test

# made once; a failed install leaves no stamp, and the next make starts afresh
$(VENV_STAMP):
	rm -rf $(VENV)
	mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet $(PY_PACKAGES)
	touch $@

venv: $(VENV_STAMP)

# the photon lists are committed, and the build fails if they differ from
# their generator; the front end's GDS is built (never committed)
build: $(VENV_STAMP) layout
	$(PYTHON) benches/photons.py --check

# Magic exits 0 after a Tcl error in its script: the GDS, written last, is
# removed first so that a run that stops early leaves none
layout:
	@mkdir -p build/layout
	rm -f $(FE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fe.tcl < /dev/null > build/layout/fe.log 2>&1 || \
	  { grep -i 'error' build/layout/fe.log; exit 1; }
	@test -s $(FE_GDS) || { tail -n 20 build/layout/fe.log; echo "layout/fe.tcl wrote no GDS"; exit 1; }
	@grep '^yamaq_fe: ' build/layout/fe.log

layout-png: layout
	$(KLAYOUT_PYTHON) layout/png.py $(FE_GDS) docs/yamaq_fe_layout.png 900

sim: build
	$(SIGNOFF) sim signoff/yamaq.toml deadtime --corner tt
	$(PYTHON) benches/plot_deadtime.py $(DT_LOG) docs/deadtime_vs_vref.png \
	  "dead time vs VREF, tt, schematic (make sim)"

# the one block bench, at typical, outside CI (benches/blocks/run.sh): the
# Schmitt's DC thresholds, which no channel bench reads directly
blocks:
	bash benches/blocks/run.sh yamaq_sense

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)'; done

pending:
	@echo "== signoff/pending (not met or not built yet)"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
