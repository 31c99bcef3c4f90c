# ------------------------------------------------------------------------------
# Makefile  set-up, typical benches and tests of Rodex
# ------------------------------------------------------------------------------

PYTHON_SYSTEM ?= python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES       := sparam stability noise compression wakeup function
KLAYOUT_PY    ?= $(or $(PYTHON_EXE),python3)
BLOCKS        := rodex_input rodex_gain rodex_output rodex_bias
GDS           := $(BLOCKS:%=build/gds/%.gds)
VIEW_CORNERS  := tt ss_hot ss_cold ff_cold ff_hot
VIEWS         := $(VIEW_CORNERS:%=view-sparam-%) $(VIEW_CORNERS:%=view-model-%) build/views/rodex.osdi

export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export MPLCONFIGDIR  := $(CURDIR)/build/matplotlib

.PHONY: all venv layout bias-named layout-png typical plots curves crossings sweep device-sweep views $(filter view-%,$(VIEWS)) test pytest signoff clean

all: typical

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Layout of the drawn blocks
# ------------------------------------------------------------------------------
layout: $(GDS)

# The script reads device counts and resistor and capacitor sizes from the
# schematics, so a change there redraws the blocks.
build/gds/%.gds: layout/rodex_layout.py $(wildcard circuit/*.sp)
	$(KLAYOUT_PY) layout/rodex_layout.py $* $@

# The bias generator's four units are interchangeable, so LVS leaves their
# nets unnamed. The chain reads this netlist, because the benches probe those
# nets and Magic's 488 switch fingers would make a compression run several
# times slower.
bias-named: build/extracted/rodex_bias.named.spice

build/extracted/rodex_bias.named.spice: build/gds/rodex_bias.gds tools/name_bias_nets.py
	signoff extract signoff/rodex_bias.toml rodex_bias
	$(PYTHON_SYSTEM) tools/name_bias_nets.py build/extracted/rodex_bias.spice $@

# Picture for the documents, committed
layout-png: build/gds/rodex_input.gds
	$(KLAYOUT_PY) tools/layout_png.py build/gds/rodex_input.gds doc/layout.png

# ------------------------------------------------------------------------------
# Typical corner, every bench
# ------------------------------------------------------------------------------
# Every bench runs even after a missed row, and make fails at the end.
typical: venv layout bias-named
	@missed=""; for bench in $(BENCHES); do \
		signoff sim signoff/rodex.toml $$bench --corner tt || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "rows missed or failed at tt in:$$missed"; exit 1; fi

# Datasheet curves from the typical runs
plots: venv layout bias-named
	signoff sim signoff/rodex.toml sparam --corner tt --samples 0
	signoff sim signoff/rodex.toml noise --corner tt --samples 0
	$(PYTHON) tools/plot_curves.py

# ------------------------------------------------------------------------------
# Datasheet curves at the five corners
# ------------------------------------------------------------------------------
SHEET_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
SHEET_RUNS    := build/signoff/datasheet
SHEET_SIM      = signoff sim signoff/rodex.toml $(1) --corner $(2) --samples 0 \
                 --out $(SHEET_RUNS)_$(1)_$(2) > $(SHEET_RUNS)_$(1)_$(2).log 2>&1

# Two simulations at a time, each corner's sparam and noise runs side by side.
# The compression curves come from the compression sweep's own records.
curves: venv layout bias-named
	@for corner in $(SHEET_CORNERS); do \
		echo "sparam and noise at $$corner"; \
		$(call SHEET_SIM,sparam,$$corner) & sparam=$$!; \
		$(call SHEET_SIM,noise,$$corner) & noise=$$!; \
		failed=""; \
		wait $$sparam || failed="$$failed sparam"; \
		wait $$noise || failed="$$failed noise"; \
		if [ -n "$$failed" ]; then \
			echo "failed at $$corner:$$failed, see $(SHEET_RUNS)_*_$$corner.log"; exit 1; \
		fi; \
	done
	@echo "wakeup at tt"; $(call SHEET_SIM,wakeup,tt) || { echo "see $(SHEET_RUNS)_wakeup_tt.log"; exit 1; }
	$(PYTHON) tools/datasheet_curves.py currents
	$(PYTHON) tools/datasheet_curves.py plots

# Corner crossings, once outside CI
CROSSINGS := ff_hot_low ss_hot_fast_passives ff_cold_slow_passives

crossings: venv layout bias-named
	@for corner in $(CROSSINGS); do for bench in $(BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	done; done

# One npn13G2 at tt and ss_cold, once outside CI, for the current densities
# of doc/notes.rst 12.1
device-sweep: venv
	signoff sim benches/device.toml device --corner tt,ss_cold --samples 0 -j 2 \
		--out build/signoff/device
	@for corner in tt ss_cold; do \
		echo "npn13G2 Nx=1 at VCE 1 V, $$corner"; \
		SIGNOFF_DIR=build/signoff/device/spec/device/$$corner $(PYTHON) tools/device_table.py || exit 1; \
	done

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------
# One job a view, two at a time. A run with a missed row writes no view, and
# make goes on with the other corners and fails at the end.
VIEW_SPARAM = signoff sim signoff/rodex.toml sparam --corner $* --samples 0 --out build/signoff/views_$*

views: venv layout bias-named
	$(MAKE) -j2 -k $(VIEWS)

$(VIEW_CORNERS:%=view-sparam-%): view-sparam-%:
	$(VIEW_SPARAM)
	$(PYTHON) tools/views.py build/signoff/views_$*/spec/sparam/$*/sparam.txt \
		build/views/rodex_$*.s3p --corner $* --command "$(VIEW_SPARAM)"

# Model cards from the model bench's block runs at each corner, and the
# compiled model that loads them
VIEW_MODEL = signoff sim signoff/rodex.toml model --corner $* --samples 0 --out build/signoff/views_model_$*

$(VIEW_CORNERS:%=view-model-%): view-model-%:
	$(VIEW_MODEL)
	mkdir -p build/views
	cp build/signoff/views_model_$*/spec/model/$*/model.card build/views/rodex_$*.card

build/views/rodex.osdi: model/rodex.va
	mkdir -p build/views
	openvaf model/rodex.va -o $@

# ------------------------------------------------------------------------------
# Compression sweep, once outside CI
# ------------------------------------------------------------------------------
SWEEP_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
SWEEP_RUNS    := build/signoff/sweep
SWEEP_TABLES  := build/sweep
SWEEP_SIM      = signoff sim benches/sweep.toml $(1) --corner $(2) --samples 0 -j 2 \
                 --out $(SWEEP_RUNS)_$(1)_$(2) > $(SWEEP_RUNS)_$(1)_$(2).log 2>&1
SWEEP_RUN      = make sweep on $(shell date -u +%Y-%m-%d): sweep bench at tt (circuit), \
                 model_sweep bench at $(words $(SWEEP_CORNERS)) corners (model)

# The circuit runs at tt while the model corners run one after another
# beside it, so two simulations at most run at a time.
sweep: venv layout bias-named
	@mkdir -p $(SWEEP_TABLES)
	@rm -f $(SWEEP_TABLES)/*.csv
	@echo "circuit sweep at tt"; $(call SWEEP_SIM,sweep,tt) & circuit=$$!; \
	failed=""; \
	for corner in $(SWEEP_CORNERS); do \
		echo "model sweep at $$corner"; \
		$(call SWEEP_SIM,model_sweep,$$corner) || failed="$$failed model_sweep/$$corner"; \
	done; \
	wait $$circuit || failed="$$failed sweep/tt"; \
	if [ -n "$$failed" ]; then echo "failed:$$failed, see $(SWEEP_RUNS)_*.log"; exit 1; fi
	$(PYTHON) tools/sweep_table.py table $(SWEEP_RUNS)_sweep_tt/spec/sweep/tt/post.log \
		$(SWEEP_TABLES)/circuit_tt.csv
	@for corner in $(SWEEP_CORNERS); do \
		cp $(SWEEP_RUNS)_model_sweep_$$corner/spec/model_sweep/$$corner/model_sweep.csv \
			$(SWEEP_TABLES)/model_$$corner.csv || exit 1; \
	done
	$(PYTHON) tools/sweep_table.py summary $(SWEEP_TABLES)/circuit_tt.csv \
		$(SWEEP_CORNERS:%=$(SWEEP_TABLES)/model_%.csv)
	$(PYTHON) tools/datasheet_curves.py compression $(SWEEP_TABLES)/circuit_tt.csv \
		$(SWEEP_CORNERS:%=$(SWEEP_TABLES)/model_%.csv) --run "$(SWEEP_RUN)"

# ------------------------------------------------------------------------------
# Tests, as CI runs them
# ------------------------------------------------------------------------------
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout bias-named
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

clean:
	rm -rf build spec
