# Bacwin build and checks. `make` builds from source and runs the typical
# benches; `make test` is the full check that CI runs.

# Python packages live in a project-local environment, made from requirements.txt
# on first use, so a fresh clone with an empty HOME needs nothing else.
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
PYTHON_ENV := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
NGSPICE ?= ngspice
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk

MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined
SIZING := build/sizing
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := gain_switch gain_switch_up compression compression_low wake function function_low wake_count stability stability_weak_ground stability_low stability_low_weak_ground low_gain noise off esd ac
# one ngspice thread a run, as many runs at once as the machine has cores
JOBS ?= $(shell nproc)
LAYOUT_CELLS := bacwin_esd bacwin_core bacwin_follower bacwin_decap bacwin_bias
EXTRACTED := $(foreach cell,$(LAYOUT_CELLS),build/extracted/$(cell).spice)
GMID_TABLES := $(foreach device,n15 n18 n50 p15 p18 p50,$(SIZING)/gmid_$(device).txt)

.PHONY: all sizing gmid chi plots layout typical test unit signoff pending crossings datasheet datasheet-check esd-event ground-sweep charge-count clean

all: seq sizing typical

include mk/seq.mk mk/model.mk mk/flow.mk mk/gates.mk
include mk/sweeps.mk

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

sizing: gmid chi

# tt models, included the way signoff includes them. The kit's start-up file asks
# for ngbehavior=hsa, under which a multi-finger device is binned by its finger width.
$(SIZING)/models.spice:
	mkdir -p $(SIZING)
	test -d $(MODELS) || (echo "no SKY130 models under $(MODELS)"; exit 1)
	{ echo "* tt models for the sizing decks, written by make"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for file in continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice \
	      continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice \
	      continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
	      continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice \
	      rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice; do \
	    echo ".include $(MODELS)/$$file"; done; } > $@
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(SIZING)/.spiceinit

# An ngspice error leaves the batch exit status at 0, so the log is read too.
gmid: $(GMID_TABLES)
$(GMID_TABLES) &: sizing/gmid.sp $(SIZING)/models.spice
	rm -f $(GMID_TABLES)
	cd $(SIZING) && $(NGSPICE) -b ../../sizing/gmid.sp > gmid.log 2>&1 || (cat gmid.log; exit 1)
	! grep -iE "error|fatal" $(SIZING)/gmid.log
	for table in $(GMID_TABLES); do test -s $$table || exit 1; done

# The sweep runs on the drawn blocks as extracted, and on the bias block's schematic.
chi: $(SIZING)/chi.txt
$(SIZING)/chi.txt: sizing/chi_sweep.py sizing/chi_point.sp sizing/chi_cgs.sp sizing/pick_chi.py $(wildcard cells/*.spice) benches/fixture.spice benches/controls_on.spice signoff/bacwin.limits.toml $(EXTRACTED) | $(PYTHON_ENV)
	mkdir -p $(SIZING)
	rm -rf $(SIZING)/chi_runs $(SIZING)/chi_points.txt
	$(PYTHON) sizing/chi_sweep.py $(SIZING) --netlists build/extracted
	$(PYTHON) sizing/pick_chi.py $(SIZING)/chi_points.txt > $@.tmp
	mv $@.tmp $@
	cat $@

# drawn blocks, as GDS in build/gds (never committed)
layout: $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds)
build/gds/%.gds: layout/%.py layout/sky130.py layout/draw.py | $(PYTHON_ENV)
	$(PYTHON) layout/draw.py build/gds $*

# capacitance-only extraction of a drawn block, matched against its schematic
build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*
	test -s $@

# the committed plots, regenerated on request
plots: gmid layout | $(PYTHON_ENV)
	$(PYTHON) sizing/plot_gmid.py $(SIZING) doc/gmid.png
	$(PYTHON) layout/plot_layout.py build/gds doc/layout.png

# every bench at tt side by side, then their rows as one table
typical: seq seq-gates layout
	mkdir -p build/signoff
	$(SIGNOFF) sim signoff/bacwin.toml $(BENCHES) --corner tt -j $(JOBS) --out build/signoff/bacwin.typical > build/signoff/bacwin.typical.log || (tail -20 build/signoff/bacwin.typical.log; exit 1)
	@cat build/signoff/bacwin.typical/spec/table.md

unit: | $(PYTHON_ENV)
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: seq layout seq-flow seq-gates
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# the crossings of the specification's ranges, outside CI (doc/crossings.rst)
crossings: seq seq-gates layout
	$(SIGNOFF) run crossings/bacwin_crossings.toml

# Datasheet curves and table from the last signoff run of signoff/bacwin.toml.
# `make datasheet` writes the committed files in doc/; CI writes them into build/.
DATASHEET_RUN ?= build/signoff/bacwin
datasheet: layout | $(PYTHON_ENV)
	$(PYTHON) doc/plot_datasheet.py $(DATASHEET_RUN) doc
	$(PYTHON) layout/plot_layout.py build/gds doc/layout.png

datasheet-check: | $(PYTHON_ENV)
	mkdir -p build/datasheet
	$(PYTHON) doc/plot_datasheet.py $(DATASHEET_RUN) build/datasheet

# the input network in a 2 kV human-body discharge, schematic at tt, outside CI
esd-event: $(SIZING)/models.spice
	cd $(SIZING) && $(NGSPICE) -b ../../sizing/esd_event.sp > esd_event.log 2>&1 || (cat esd_event.log; exit 1)
	! grep -iE "error|fatal" $(SIZING)/esd_event.log
	grep -E "^(zap_v|pad_peak_a|lsh_peak_a|lg_peak_a|pad_max_v|pad_min_v) = " $(SIZING)/esd_event.log

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The chi sweep runs at the lowest priority beside the sign-off, on the cores that
# the sign-off's last long runs and its planted faults leave idle.
test: seq unit seq-test layout gmid $(EXTRACTED) | $(PYTHON_ENV)
	mkdir -p build
	nice -n 19 $(MAKE) chi > build/chi.log 2>&1 & chi=$$!; \
	$(MAKE) signoff; status=$$?; \
	wait $$chi || status=1; \
	cat build/chi.log; \
	test $$status = 0
	$(MAKE) datasheet-check pending

clean:
	rm -rf build
