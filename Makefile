# YAMAQ: SPAD active-recharge front end on SKY130.
# make sim    the whole channel at typical: dead time against VREF, and its PNG
# make blocks the block bench of yamaq_sense (the Schmitt's DC thresholds) at typical
# make layout the drawn blocks, build/layout/yamaq_X.gds from layout/X.tcl (Magic)
# make flow   the divider through the kit's stock OpenROAD flow (flow/run.sh),
#             then its routed netlist as SPICE, build/flow/yamaq_div3.spice
# make layout-png  docs/yamaq_fe_layout.png, yamaq_bias_layout.png and
#             yamaq_holdoff_layout.png from
#             those GDS (layout/png.py, KLayout)
# make datasheet RUN="..."  docs/datasheet.md's tables and plots from the
#             sign-off run in build/ (docs/datasheet.py), after make test
# make test   builds what is built, runs pytest and signoff on every
#             configuration in signoff/, then prints signoff/pending
# make crossings  once, outside CI: function, deadtime and avalanche at the five
#             crossings of benches/crossings.toml, table in docs/crossings.md
# make mismatch   once, outside CI: 30 mismatch samples of the breakdown bench
#             at ss_cold and ss_hot and of the Schmitt's thresholds, table in
#             docs/mismatch.md
# make tables-test  the tests of those two tables' scripts (not in make test)
# make model-rate2  once, outside CI: the model bench at tt with its second
#             comparison, on the 200 Mcps list (lambda tau about 2)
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
BIAS_GDS := build/layout/yamaq_bias.gds
HO_GDS := build/layout/yamaq_holdoff.gds
FLOW_OUT := build/flow
DIV_SPICE := $(FLOW_OUT)/yamaq_div3.spice
DIV_ROUTED := $(FLOW_OUT)/orfs/results/sky130hd/yamaq_div3/base
KIT_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VENV := build/venv
VENV_STAMP := $(VENV)/made
PY_PACKAGES := numpy scipy matplotlib pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# nothing is written under HOME: matplotlib's and pip's caches stay in build/
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1
PYTHON := $(CURDIR)/$(VENV)/bin/python

.PHONY: all venv build sim blocks layout layout-png flow datasheet test pytest signoff pending crossings mismatch tables-test model-rate2 clean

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
# their generator; the front end's GDS and the routed divider are built
# (never committed)
build: $(VENV_STAMP) layout flow
	$(PYTHON) benches/photons.py --check

# every block script in layout/ (draw.tcl is their primitives) draws one cell:
# layout/X.tcl writes build/layout/yamaq_X.gds. Magic exits 0 after a Tcl
# error in its script: the GDS, written last, is removed first so that a run
# that stops early leaves none
LAYOUT_SCRIPTS := $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))
layout:
	@mkdir -p build/layout
	@set -e; for s in $(LAYOUT_SCRIPTS); do b=$$(basename $$s .tcl); g=build/layout/yamaq_$$b.gds; \
	  rm -f $$g; echo "magic $$s"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$s < /dev/null > build/layout/$$b.log 2>&1 || \
	    { grep -i 'error' build/layout/$$b.log; exit 1; }; \
	  test -s $$g || { tail -n 20 build/layout/$$b.log; echo "$$s wrote no GDS"; exit 1; }; \
	  grep "^yamaq_$$b: " build/layout/$$b.log; done

# the flow's figures go to build/flow/figures.txt; the SPICE, written last,
# is removed first, so that a failed flow or conversion leaves none
flow:
	@mkdir -p $(FLOW_OUT)
	rm -f $(DIV_SPICE)
	SIGNOFF_DIR= bash flow/run.sh > $(FLOW_OUT)/figures.txt || { cat $(FLOW_OUT)/figures.txt; exit 1; }
	@cat $(FLOW_OUT)/figures.txt
	python3 flow/v2spice.py $(DIV_ROUTED)/6_final.v $(DIV_ROUTED)/6_final.def $(DIV_ROUTED)/6_final.spef \
	  $(KIT_HD_SPICE) $(DIV_SPICE)

# the datasheet's generated tables and plots from the sign-off run in build/
# (after make test); RUN names that run in the text
datasheet: $(VENV_STAMP)
	@test -n "$(RUN)" || { echo 'make datasheet RUN="the run that made build/"'; exit 1; }
	$(PYTHON) docs/datasheet.py build "$(RUN)"

layout-png: layout
	$(KLAYOUT_PYTHON) layout/png.py $(FE_GDS) docs/yamaq_fe_layout.png 900
	$(KLAYOUT_PYTHON) layout/png.py $(BIAS_GDS) docs/yamaq_bias_layout.png 420
	$(KLAYOUT_PYTHON) layout/png.py $(HO_GDS) docs/yamaq_holdoff_layout.png 900

sim: build
	$(SIGNOFF) sim signoff/yamaq.toml deadtime --corner tt
	$(PYTHON) benches/plot_deadtime.py $(DT_LOG) docs/deadtime_vs_vref.png \
	  "dead time vs VREF, tt, front end, hold-off and bias extracted (make sim)"

# the one block bench, at typical, outside CI (benches/blocks/run.sh): the
# Schmitt's DC thresholds, which no channel bench reads directly
blocks:
	bash benches/blocks/run.sh yamaq_sense

# ---- run once, outside CI (never part of make test) --------------------------
# Each sim has its own --out folder, so no run empties another's; one ngspice
# at a time (-j 1). A sim that fails is recorded (its exit status in a .rc
# file) and the loop goes on; the table script then marks its figures missing,
# writes the page all the same and exits non-zero.
CROSS_CONFIG := benches/crossings.toml
CROSS_CORNERS := x_ss_cold_rlow x_ff_cold_lowv x_ff_hot_lowv x_tt_rhigh x_tt_rlow x_ss_cold_hivdd
CROSS_BENCHES := function deadtime avalanche
MM_SAMPLES := 30
# the breakdown bench's samples: ss_cold (the first cut's) and ss_hot, now the
# worst dead-time corner, in one sim; the one exception to the -j 1 above, it
# runs MM_JOBS ngspice side by side (one thread each)
MM_BREAKDOWN_CORNERS := ss_cold,ss_hot
MM_JOBS ?= 4
# the Schmitt's thresholds are cheap (a second a run): sampled at every locked corner
MM_SENSE_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

# the tables' own tests (kept out of tests/, so out of make test)
tables-test: $(VENV_STAMP)
	$(PYTHON) -m pytest -q -p no:cacheprovider benches/test_once_tables.py

crossings: tables-test
	rm -rf build/crossings
	mkdir -p build/crossings
	date -u '+%Y-%m-%d %H:%M UTC' > build/crossings/started
	@for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	  echo "== signoff sim $(CROSS_CONFIG) $$b --corner $$c"; \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $$b --corner $$c -j 1 --out build/crossings/$$c.$$b \
	    > build/crossings/$$c.$$b.log 2>&1; echo $$? > build/crossings/$$c.$$b.rc; \
	  tail -n 3 build/crossings/$$c.$$b.log; done; done
	$(PYTHON) benches/crossings_table.py build/crossings docs/crossings.md \
	  --corners $(CROSS_CORNERS)

mismatch: tables-test
	rm -rf build/mismatch
	mkdir -p build/mismatch
	date -u '+%Y-%m-%d %H:%M UTC' > build/mismatch/started
	$(SIGNOFF) sim signoff/yamaq.toml breakdown --corner $(MM_BREAKDOWN_CORNERS) \
	  --samples $(MM_SAMPLES) -j $(MM_JOBS) --out build/mismatch/breakdown \
	  > build/mismatch/breakdown.log 2>&1; \
	  echo $$? > build/mismatch/breakdown.rc; tail -n 3 build/mismatch/breakdown.log
	$(SIGNOFF) sim $(CROSS_CONFIG) sense --corner $(MM_SENSE_CORNERS) --samples $(MM_SAMPLES) -j 1 \
	  --out build/mismatch/sense > build/mismatch/sense.log 2>&1; \
	  echo $$? > build/mismatch/sense.rc; tail -n 3 build/mismatch/sense.log
	$(PYTHON) benches/mismatch_table.py build/mismatch docs/mismatch.md \
	  --samples $(MM_SAMPLES) --sense-corners $(MM_SENSE_CORNERS) \
	  --breakdown-corners $(MM_BREAKDOWN_CORNERS) --breakdown-jobs $(MM_JOBS)

# the model bench's second list adds a channel run of about 2 minutes at tt
# to the bench's 4.5: once, outside CI, its figures count_error_rate2_pct and
# the counts in build/model-rate2/spec/model/tt/command.log
model-rate2: build
	YAMAQ_MODEL_RATE2=1 $(SIGNOFF) sim signoff/yamaq.toml model --corner tt -j 1 --out build/model-rate2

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
