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

.PHONY: all setup cosim sim tester test pytest signoff plots crossings band-toggle draw rules layout merge pex model agree typical-parameters logic flow clean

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
# The corner crossings run the tune and startup benches, four at a time, on
# the extracted core of the last core sign-off run, with every finger its own
# device and the wiring's resistance, and the band change at 0x80 and 0xFF on
# the merged capacitance-only netlists that sign-off simulates, as does the
# band toggle.
crossings: setup layout merge
	bash tools/crossings.sh

band-toggle: setup merge
	$(PYTHON) tools/spice_run.py benches/blocks/band_toggle.sp --quiet --corner $(CORNER) \
	    --extracted build/merged \
	    --dir $(RUNS)/band_toggle_$(CORNER)
	SIGNOFF_DIR=$(RUNS)/band_toggle_$(CORNER) $(PYTHON) -m measure.settling band_toggle

# ---------------------------------------------------------------- datasheet plots
# The plots of a whole sign-off run at one corner, the band toggle of make
# band-toggle and the drawn core. RUN_NAME and TOGGLE_RUN_NAME go into the
# titles.
RUN             ?= build/signoff/morsil
RUN_NAME        ?= signoff run, commit $(shell git rev-parse --short HEAD)
TOGGLE_RUN_NAME ?= make band-toggle, commit $(shell git rev-parse --short HEAD)
PLOT            := $(PYTHON) tools/plot_results.py

plots: setup
	$(PLOT) tuning $(RUN)/spec/agree/$(CORNER) --corner $(CORNER) --run-name "$(RUN_NAME)"
	$(PLOT) startup $(RUN)/spec/startup/$(CORNER) --corner $(CORNER) \
	    --netlist "extracted core, merged fingers" --run-name "$(RUN_NAME)"
	$(PLOT) divided-clock $(RUN)/spec/dco/$(CORNER) --corner $(CORNER) \
	    --netlist "extracted core, merged fingers" --run-name "$(RUN_NAME)"
	$(PLOT) band-toggle $(RUNS)/band_toggle_$(CORNER) --corner $(CORNER) \
	    --netlist "extracted core, merged fingers" --run-name "$(TOGGLE_RUN_NAME)"
	$(PYTHON) layout/plot_core.py build/layout/dco_core.gds doc/plots/core.png \
	    --beside build/layout/ind_switch.gds --beside build/layout/cap_bank.gds --columns 2 \
	    --title "Drawn tank core blocks at one scale, x and y in um, build/layout/*.gds of make draw, commit $(shell git rev-parse --short HEAD)"

# ---------------------------------------------------------------- layout
# The kit's PCells need the klayout module, which $(PYTHON_EXE) has. The
# plots need matplotlib too, which only python3 has.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# One script a drawn block. The kit's PCell library writes its code into the
# temporary folder and deletes it after loading, so every draw gets a folder
# of its own, as do two draws at once in the planted faults.
DRAW := layout/draw_cap_bank.py layout/draw_dco_core.py layout/draw_ind_switch.py

draw:
	@for script in $(DRAW); do \
	    echo "$(KLAYOUT_PYTHON) $$script"; \
	    folder=$$(mktemp -d) && TMPDIR=$$folder $(KLAYOUT_PYTHON) $$script; \
	    status=$$?; rm -rf "$$folder"; [ $$status -eq 0 ] || exit $$status; \
	done

rules: draw
	$(KLAYOUT_PYTHON) layout/check_rules.py build/layout/*.gds

layout: rules
	signoff run signoff/core.toml

# Magic's extraction of the drawn blocks with parallel fingers merged, the
# netlists that signoff/morsil.toml simulates.
merge: draw
	signoff extract signoff/core.toml -D parasitics=c --out build/signoff/extract_c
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

# ---------------------------------------------------------------- model
# Every code of both bands with the typical parameters of logic/dco_typical.txt.
model:
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/dco_model_sweep.vvp logic/dco_model.sv logic/dco_model_sweep.sv
	vvp -n build/model/dco_model_sweep.vvp +dco_parameters=logic/dco_typical.txt +table

# The model against the extracted core at one corner.
agree: setup merge
	signoff sim signoff/morsil.toml agree --corner $(CORNER)

# logic/dco_typical.txt is generated: the parameters that the agree bench fits
# at typical, which make model and the logic bench read. signoff sim exits
# with an error while the committed file misses its row, which is why the
# file is written again, so its status is not taken here. The script refuses
# a run folder without a fit and a comparison.
AGREE_TYPICAL := build/signoff/morsil.sim.agree/spec/agree/typical

typical-parameters: setup merge
	rm -rf $(AGREE_TYPICAL)
	-signoff sim signoff/morsil.toml agree --corner typical
	tools/typical_parameters.sh $(AGREE_TYPICAL) > logic/dco_typical.txt.new
	mv logic/dco_typical.txt.new logic/dco_typical.txt

# ---------------------------------------------------------------- logic and flow
logic:
	mkdir -p $(RUNS)/logic
	SIGNOFF_DIR=$(RUNS)/logic bash benches/logic.sh

flow:
	mkdir -p $(RUNS)/flow
	SIGNOFF_DIR=$(RUNS)/flow bash benches/flow.sh

clean:
	rm -rf build
