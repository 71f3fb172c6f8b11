# ----------------------------------------------------------------------------
# Makefile  segura-ka build, benches and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
PYTHON     ?= /usr/bin/python3
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

BUILD      := build
VENV       := $(BUILD)/venv
VPY        := $(VENV)/bin/python
LEAVES     := lna_stage1 lna_stage2 lna_bias trim_dac
NETLISTS   := $(LEAVES:%=$(BUILD)/circuits/%.spice) $(BUILD)/circuits/lna_core.spice
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS      := $(LEAVES) lna_core
LAYOUTS    := $(CELLS:%=$(BUILD)/layout/%.gds)

export PDK_ROOT PDK KLAYOUT_PYTHON

.DELETE_ON_ERROR:

.PHONY: all venv netlists layout layout-plot test pytest signoff amp feed-sweep coupling crossings population curves p1db iip3 datasheet clean

all: venv netlists layout amp

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Schematics to SPICE
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, so it gets a home of its own under build/.
$(BUILD)/circuits/%.spice: circuits/%.sch $(wildcard circuits/*.sym)
	mkdir -p $(BUILD)/circuits $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath circuits)' \
	    -o $(BUILD)/circuits $<
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

# Each script runs in build/layout, where the kit's PCells are written too.
$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl layout/run.tcl layout/pcell.py
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && CELL=$* LAYOUT_DIR=$(abspath layout) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/run.tcl) > $*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }

$(BUILD)/layout/lna_core.gds: $(LEAVES:%=$(BUILD)/layout/%.gds)

layout-plot: $(BUILD)/layout/lna_core.gds
	$(KLAYOUT_PYTHON) tools/plot_layout.py $< doc/plots/lna_core_layout.png

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

amp: venv netlists
	signoff sim signoff/lna.toml amp --corner typical

feed-sweep: venv netlists
	$(VPY) -m lna.feed_sweep doc/feed_sweep.csv doc/plots/feed_sweep.png

# ----------------------------------------------------------------------------
# Records outside CI, on the extracted core
# ----------------------------------------------------------------------------

# A record is tabulated whatever its verdict, and make then fails with it.
RECORD = signoff run records/$(1).toml; status=$$?; \
	$(VPY) tools/record.py $(1) doc/records/$(1).csv && exit $$status

# The four corners of the coupling record run two at a time.
coupling: venv netlists layout
	signoff run -j 2 records/coupling.toml; status=$$?; \
	$(VPY) tools/record.py coupling doc/records/coupling.csv && exit $$status

crossings: venv netlists layout
	$(call RECORD,crossings)

# Curve records run two simulations at a time, and their tables and plots are
# renewed from whatever the run left before make fails with its verdict.
CURVES = signoff run -j 2 records/$(1).toml; status=$$?; \
	$(VPY) tools/record.py $(1) doc/records/$(1).csv && \
	$(VPY) tools/plot_curves.py $(1) && exit $$status

curves: venv netlists layout
	$(call CURVES,curves)

# Both gain modes, one bench each
p1db: venv netlists layout
	$(call CURVES,compression)

iip3: venv netlists layout
	$(call CURVES,iip3)

# The population's histograms are drawn before make returns the verdict.
population: venv netlists layout
	signoff run records/population.toml; status=$$?; \
	$(VPY) tools/record.py population doc/records/population.csv && \
	$(VPY) tools/plot_population.py build/signoff/population doc/records/population_histograms.csv doc/plots \
	&& exit $$status

# The table of characteristics is taken from the last full run of lna.toml.
datasheet: venv
	$(VPY) tools/datasheet_table.py build/signoff/lna doc/characteristics.rst

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: venv netlists
	$(VPY) -m pytest -q tests

signoff: venv netlists layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
