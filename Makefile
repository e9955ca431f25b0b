# ============================================================================
# Makefile  klover-sizer flow for the pixel channel
# ============================================================================

VENV     ?= .venv
PYTHON   ?= $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBRARY  := $(wildcard klover_sizer/*.py)
LAYOUT   := $(wildcard klover_sizer/layout/*.py)

SIZING   := build/sizing/frontend.json
PARAMS   := build/sizing/frontend_params.spice
NETLISTS := build/netlist/preamp.spice build/netlist/shaper.spice build/netlist/channel.spice \
            build/netlist/disc.spice
GDS      := build/gds/preamp.gds build/gds/shaper.gds build/gds/channel.gds build/gds/disc.gds
EXTRACTED := build/extracted/preamp.spice build/extracted/channel.spice

# the environment is made here only when PYTHON is left to its default
ENV      := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)

JOBS     ?= $(shell nproc)

.PHONY: all env tables mismatch size netlists layout extract check-sizing signoff test

all: tables mismatch size netlists layout

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

env: $(ENV)

$(VENV)/.installed: pyproject.toml
	@echo "make: setting up $(VENV) with klover-sizer and its test extras"
	@python3 -m venv $(VENV) || { echo "make: python3 -m venv could not create $(VENV)" >&2; exit 1; }
	@$(VENV)/bin/python -m pip install --quiet --upgrade pip \
	    || { echo "make: pip could not upgrade itself in $(VENV)" >&2; exit 1; }
	@$(VENV)/bin/python -m pip install --quiet -e ".[test]" \
	    || { echo "make: pip could not install klover-sizer with its test extras into $(VENV)" >&2; exit 1; }
	@touch $@

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

# klover-sizer keeps every table whose header matches the grid, models and ngspice
tables: | $(ENV)
	$(PYTHON) -m klover_sizer.cli tables --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Mismatch coefficients
# ----------------------------------------------------------------------------

# kept, as the tables are, while the header matches the sizes, seeds, models and ngspice
mismatch: | $(ENV)
	$(PYTHON) -m klover_sizer.cli mismatch --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

size: $(SIZING)

$(SIZING) $(PARAMS) &: $(wildcard designs/frontend/*.py) $(LIBRARY) signoff/frontend.limits.toml | $(ENV)
	$(PYTHON) designs/frontend/sizing.py

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/netlist/%.spice: designs/frontend/xschem/%.sch $(SIZING) klover_sizer/netlist.py | $(ENV)
	@mkdir -p build/netlist/xschem "$(HOME)/.xschem"
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist/xschem -N $*.spice $<
	@test -s build/netlist/xschem/$*.spice || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	$(PYTHON) -m klover_sizer.netlist $(SIZING) build/netlist/xschem/$*.spice $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(GDS)

build/gds/%.gds: designs/frontend/layout/%.py $(LAYOUT) $(SIZING) | $(ENV)
	$(PYTHON) designs/frontend/layout/$*.py --sizing $(SIZING) --out $@

# the channel places the preamplifier and the shaper as drawn by their own generators
build/gds/channel.gds: designs/frontend/layout/preamp.py designs/frontend/layout/shaper.py

# xschem writes the channel with the subcircuits of its instances
build/netlist/channel.spice: designs/frontend/xschem/preamp.sch designs/frontend/xschem/shaper.sch \
    designs/frontend/xschem/preamp.sym designs/frontend/xschem/shaper.sym

# the symbol's pin order is the port order of the discriminator's .subckt
build/netlist/disc.spice: designs/frontend/xschem/disc.sym

# ----------------------------------------------------------------------------
# Extraction for the own noise tests
# ----------------------------------------------------------------------------

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract signoff/frontend.toml $*

# ----------------------------------------------------------------------------
# Predicted against simulated figures
# ----------------------------------------------------------------------------

check-sizing: $(SIZING) $(PARAMS) $(NETLISTS) | $(ENV)
	$(PYTHON) -m klover_sizer.cli check frontend

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: all $(PARAMS)
	signoff run signoff/frontend.toml

test: all $(PARAMS) $(EXTRACTED) | $(ENV)
	$(PYTHON) -m pytest -q tests
	$(MAKE) check-sizing
	@status=0; $(MAKE) signoff || status=$$?; \
	    echo "signoff/pending:"; cat signoff/pending; exit $$status
