# ----------------------------------------------------------------------------
# Makefile : Morsil build, simulation and sign-off targets
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= typical
BAND    ?= 1
CODE    ?= 0x80
RUNS    := build/runs
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

.PHONY: all setup cosim sim tester test pytest signoff plots crossings band-toggle draw rules layout merge pex model clean

all: cosim

# ---------------------------------------------------------------- set-up
setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------- logic
cosim: build/logic/tm_counter.vvp

build/logic/tm_counter.vvp: logic/tm_counter.sv logic/build_cosim.sh
	bash logic/build_cosim.sh

# ---------------------------------------------------------------- transistor runs
sim: setup
	$(PYTHON) tools/spice_run.py benches/sim.sp --quiet --corner $(CORNER) \
	    --dir $(RUNS)/sim_$(CORNER)_b$(BAND)_$(CODE) \
	    --param band=$(BAND) --param code=$$(( $(CODE) ))
	SIGNOFF_DIR=$(RUNS)/sim_$(CORNER)_b$(BAND)_$(CODE) $(PYTHON) -m measure.post sim \
	    --vdd $$($(PYTHON) tools/spice_run.py --show-vdd --corner $(CORNER))

tester: setup cosim
	$(PYTHON) tools/spice_run.py benches/count.sp --quiet --corner $(CORNER) \
	    --dir $(RUNS)/tester_$(CORNER)_b$(BAND)_$(CODE) \
	    --param band=$(BAND) --param code=$$(( $(CODE) ))
	SIGNOFF_DIR=$(RUNS)/tester_$(CORNER)_b$(BAND)_$(CODE) $(PYTHON) -m measure.post tester \
	    --vdd $$($(PYTHON) tools/spice_run.py --show-vdd --corner $(CORNER))

# ---------------------------------------------------------------- tests and sign-off
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cosim draw rules merge
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# ---------------------------------------------------------------- runs outside CI
# Both run on the extracted core of the last core sign-off run, with every
# finger its own device, so that they also check the merge of make merge. The
# corner crossings run the tune and startup benches, four at a time.
crossings: setup layout
	bash tools/crossings.sh

band-toggle: setup layout
	$(PYTHON) tools/spice_run.py benches/blocks/band_toggle.sp --quiet --corner $(CORNER) \
	    --extracted build/signoff/core/netlists \
	    --dir $(RUNS)/band_toggle_$(CORNER)
	SIGNOFF_DIR=$(RUNS)/band_toggle_$(CORNER) $(PYTHON) -m measure.settling band_toggle

# ---------------------------------------------------------------- datasheet plots
plots: setup
	$(PYTHON) tools/plot_results.py build/signoff/morsil --corner $(CORNER)

# ---------------------------------------------------------------- layout
# The kit's PCells need the klayout module, which $(PYTHON_EXE) has.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

draw:
	$(KLAYOUT_PYTHON) layout/draw_core.py

rules: draw
	$(KLAYOUT_PYTHON) layout/check_rules.py build/layout/*.gds

layout: rules
	signoff run signoff/core.toml

# Magic's extraction of the drawn blocks with parallel fingers merged, the
# netlists that signoff/morsil.toml simulates.
merge: draw
	signoff extract signoff/core.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/cap_bank.spice \
	    build/extracted/dco_core.spice build/extracted/ind_switch.spice --out build/merged

# ---------------------------------------------------------------- extracted core
# The oscillator at one corner, band and code with the three drawn blocks as
# the merged extraction that sign-off simulates and the others as schematics.
pex: setup merge
	$(PYTHON) tools/spice_run.py benches/sim.sp --quiet --corner $(CORNER) \
	    --extracted build/merged \
	    --dir $(RUNS)/pex_$(CORNER)_b$(BAND)_$(CODE) \
	    --param band=$(BAND) --param code=$$(( $(CODE) ))
	SIGNOFF_DIR=$(RUNS)/pex_$(CORNER)_b$(BAND)_$(CODE) $(PYTHON) -m measure.post sim \
	    --vdd $$($(PYTHON) tools/spice_run.py --show-vdd --corner $(CORNER))

# ---------------------------------------------------------------- not built yet
model:
	@echo "make model: the real-number model is not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
