# ============================================================================
# Makefile  klover-sizer flow for the pixel channel
# ============================================================================

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBRARY  := $(wildcard klover_sizer/*.py)
LAYOUT   := $(wildcard klover_sizer/layout/*.py)

SIZING   := build/sizing/frontend.json
PARAMS   := build/sizing/frontend_params.spice
NETLISTS := build/netlist/preamp.spice
GDS      := build/gds/preamp.gds

.PHONY: all size netlists layout signoff test

all: size netlists layout

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

size: $(SIZING)

$(SIZING) $(PARAMS) &: designs/frontend/sizing.py $(LIBRARY) signoff/frontend.limits.toml
	$(PYTHON) designs/frontend/sizing.py

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/netlist/%.spice: designs/frontend/xschem/%.sch $(SIZING) klover_sizer/netlist.py
	@mkdir -p build/netlist/xschem "$(HOME)/.xschem"
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist/xschem -N $*.spice $<
	@test -s build/netlist/xschem/$*.spice || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	$(PYTHON) -m klover_sizer.netlist $(SIZING) build/netlist/xschem/$*.spice $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(GDS)

build/gds/%.gds: designs/frontend/layout/%.py $(LAYOUT) $(SIZING)
	$(PYTHON) designs/frontend/layout/$*.py --sizing $(SIZING) --out $@

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: all $(PARAMS)
	signoff run signoff/frontend.toml

test: all $(PARAMS)
	$(PYTHON) -m pytest -q tests
	@status=0; $(MAKE) signoff || status=$$?; \
	    echo "signoff/pending:"; cat signoff/pending; exit $$status
