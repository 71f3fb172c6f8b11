# ----------------------------------------------------------------------------
# Makefile  segura-ka build, benches and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
PYTHON     ?= /usr/bin/python3
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

BUILD      := build
VENV       := $(BUILD)/venv
VPY        := $(VENV)/bin/python
LEAVES     := lna_stage1 lna_stage2 lna_bias trim_dac
NETLISTS   := $(LEAVES:%=$(BUILD)/circuits/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT PDK

.PHONY: all venv netlists test pytest signoff amp feed-sweep clean

all: venv netlists amp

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
$(BUILD)/circuits/%.spice: circuits/%.sch
	mkdir -p $(BUILD)/circuits $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/circuits $<
	grep -q '^\.subckt $* ' $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

amp: venv netlists
	signoff sim signoff/lna.toml amp --corner typical

feed-sweep: venv netlists
	$(VPY) -m lna.feed_sweep doc/feed_sweep.csv doc/plots/feed_sweep.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: venv netlists
	$(VPY) -m pytest -q tests

signoff: venv netlists
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
