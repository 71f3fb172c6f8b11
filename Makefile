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
NETLISTS   := $(LEAVES:%=$(BUILD)/circuits/%.spice) $(BUILD)/circuits/lna_core.spice \
              $(BUILD)/circuits/lna_macro.spice
SPIRALS    := spiral_lin spiral_ls1 spiral_ld1 spiral_ld2
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS      := $(LEAVES) lna_core lna_macro
LAYOUTS    := $(CELLS:%=$(BUILD)/layout/%.gds)

export PDK_ROOT PDK KLAYOUT_PYTHON

.DELETE_ON_ERROR:

.PHONY: all venv netlists layout abstracts extract spirals layout-plot test pytest signoff amp feed-sweep coupling crossings population curves p1db iip3 datasheet clean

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
XSCHEM = mkdir -p $(BUILD)/circuits $(BUILD)/home/.xschem && \
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath circuits)' \
	    -o $(BUILD)/circuits $< && \
	grep -q "^\.subckt $(notdir $(basename $@)) " $@ && \
	! grep -q 'IS MISSING' $@

$(BUILD)/circuits/%.spice: circuits/%.sch $(wildcard circuits/*.sym)
	$(XSCHEM)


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

$(BUILD)/layout/lna_macro.gds: $(BUILD)/layout/lna_core.gds

# The spirals' LEF abstracts are written with the macro's GDS.
$(SPIRALS:%=$(BUILD)/layout/%.lef): $(BUILD)/layout/lna_macro.gds

# LEF abstracts of the core and the macro
abstracts: $(BUILD)/layout/lna_core.lef $(BUILD)/layout/lna_macro.lef

$(BUILD)/layout/lna_core.lef $(BUILD)/layout/lna_macro.lef: $(BUILD)/layout/%.lef: $(BUILD)/layout/%.gds layout/abstract.tcl
	cd $(BUILD)/layout && CELL=$* $(MAGIC) $(abspath layout/abstract.tcl) > $*_lef.log 2>&1 \
	    || { tail -20 $*_lef.log; exit 1; }

# The macro's own extraction, with the core and the spirals as black boxes
# drawn from their abstracts, and the sign-off tool's extraction of the core
extract: $(BUILD)/extract/lna_macro.spice

$(BUILD)/extract/lna_macro_top.spice: $(BUILD)/layout/lna_macro.gds $(BUILD)/layout/lna_core.lef \
	    $(SPIRALS:%=$(BUILD)/layout/%.lef) $(BUILD)/circuits/lna_core.spice \
	    layout/extract_macro.tcl layout/black_boxes.py layout/macro_netlist.py
	mkdir -p $(BUILD)/extract
	cp $(BUILD)/layout/lna_macro.gds $(BUILD)/extract/
	$(PYTHON) layout/black_boxes.py $(BUILD)/extract/black_boxes.tcl \
	    $(SPIRALS:%=$(BUILD)/layout/%.lef) $(BUILD)/layout/lna_core.lef
	cd $(BUILD)/extract && $(MAGIC) $(abspath layout/extract_macro.tcl) > extract.log 2>&1 \
	    || { tail -20 extract.log; exit 1; }
	$(PYTHON) layout/macro_netlist.py $(BUILD)/extract/lna_macro_magic.spice $(BUILD)/circuits/lna_core.spice $@

# Spiral models and their coupling, computed from the drawn macro
spirals: $(BUILD)/circuits/coupling.spice

$(BUILD)/circuits/coupling.spice $(BUILD)/circuits/spirals.spice: $(BUILD)/layout/lna_macro.gds \
	    $(BUILD)/extract/lna_macro_top.spice lna/spirals.py circuits/spiral.spice circuits/lna.spice \
	    doc/records/coupling_thresholds.csv doc/records/coupling.csv
	$(KLAYOUT_PYTHON) -m lna.spirals $(BUILD)/layout/lna_macro.gds $(BUILD)/extract/lna_macro_magic.spice \
	    $(BUILD)/circuits > $(BUILD)/circuits/spirals.log || { cat $(BUILD)/circuits/spirals.log; exit 1; }
	cat $(BUILD)/circuits/spirals.log

# The netlist that signoff simulates: the macro's top level, its spiral
# models and the sign-off tool's own extraction of the core
$(BUILD)/extract/lna_macro.spice: $(BUILD)/extract/lna_macro_top.spice $(BUILD)/circuits/spirals.spice \
	    $(BUILD)/layout/lna_core.gds signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core
	cat $(BUILD)/extract/lna_macro_top.spice $(BUILD)/circuits/spirals.spice \
	    $(BUILD)/extracted/lna_core.spice > $@

layout-plot: $(BUILD)/layout/lna_core.gds $(BUILD)/layout/lna_macro.gds
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(BUILD)/layout/lna_core.gds doc/plots/lna_core_layout.png
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(BUILD)/layout/lna_macro.gds doc/plots/lna_macro_layout.png \
	    --cell lna_macro --scale 50 --width 900 --height 600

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

signoff: venv netlists layout abstracts extract spirals
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
