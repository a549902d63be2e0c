# YAMAQ: SPAD active-recharge front end on SKY130.
# make sim   the whole channel at typical: dead time against VREF, and its PNG
# make blocks the block benches of yamaq_reset, yamaq_holdoff and yamaq_sense at typical
# make layout the drawn front end build/layout/yamaq_fe.gds (layout/fe.tcl, Magic)
# make layout-png  docs/yamaq_fe_layout.png from that GDS (layout/png.py, KLayout)
# make test  builds what is built, runs pytest and signoff on every
#            configuration in signoff/, then prints signoff/pending
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DT_LOG := build/signoff/yamaq.sim.deadtime/spec/deadtime/tt/run.log
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
FE_GDS := build/layout/yamaq_fe.gds

.PHONY: all build sim blocks layout layout-png test pytest signoff pending clean

all: test

# the photon lists are committed, and the build fails if they differ from
# their generator; the front end's GDS is built (never committed)
build: layout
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

# block benches at typical, outside CI (benches/blocks/run.sh)
blocks:
	bash benches/blocks/run.sh yamaq_reset
	bash benches/blocks/run.sh yamaq_holdoff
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
