# ============================================================================
# Makefile                 javel-quartz build, benches and user commands
# ============================================================================

ROOT    := $(abspath .)
PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    = xo_bias xo_dac xo_pierce xo_loadcap xo_loadcap_unit xo_detector xo_squarer

export PDK_ROOT ?= /opt/pdk

# ----------------------------------------------------------------------------
# Leaf cell netlists from xschem
# ----------------------------------------------------------------------------
NETLISTS = $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlists
all: netlists cosim model-library layout-gds extracted

netlists: $(NETLISTS)

# A missing ~/.xschem folder makes some xschem runs exit 1 with no netlist.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@test -s $@

-include mk/*.mk

# ----------------------------------------------------------------------------
# User commands
# ----------------------------------------------------------------------------
.PHONY: crystal zin run amplitude crossings test

crystal:
	$(PYTHON) -m quartz.crystal $(if $(RS),RS=$(RS)) $(if $(Q),Q=$(Q)) \
	    $(if $(C0),C0=$(C0)) $(if $(CL),CL=$(CL))

zin: netlists extracted
	$(PYTHON) -m quartz.deck zin $(if $(CODE),CODE=$(CODE)) $(if $(CORNER),CORNER=$(CORNER))

run: netlists cosim extracted
	$(PYTHON) -m quartz.deck run $(if $(CORNER),CORNER=$(CORNER))

amplitude: netlists extracted
	$(PYTHON) -m quartz.amplitude $(if $(CORNER),CORNER=$(CORNER)) $(if $(JOBS),JOBS=$(JOBS))

crossings: netlists layout-gds
	$(PYTHON) -m quartz.crossings $(if $(JOBS),JOBS=$(JOBS))

test: netlists cosim extracted
	$(PYTHON) -m pytest -q tests
