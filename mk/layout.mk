# ============================================================================
# layout.mk                 drawn core cells from Magic Tcl scripts
# ============================================================================

# xo_loadcap_unit is one unit of the load array, built only for its own
# sign-off, so it gets no picture and no netlist for the user commands.
CORE_CELLS   = xo_pierce xo_dac xo_loadcap xo_bias xo_detector xo_squarer
LAYOUT_CELLS = $(CORE_CELLS) xo_loadcap_unit
LAYOUT_DIR   = build/layout
MAGICRC      = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE  ?= python3

.PHONY: layout layout-gds layout-pictures

layout: layout-gds layout-pictures

layout-gds: $(patsubst %,$(LAYOUT_DIR)/%.gds,$(LAYOUT_CELLS))

layout-pictures: $(patsubst %,doc/%_layout.png,$(CORE_CELLS))

# Each script runs in its own folder, so the device cells that Magic's
# generators write for one cell never mix with another's.
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_DIR)/$*
	cd $(LAYOUT_DIR)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(ROOT)/layout/$*.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s $(LAYOUT_DIR)/$*/$*.gds || { tail -20 $(LAYOUT_DIR)/$*/magic.log; exit 1; }
	cp $(LAYOUT_DIR)/$*/$*.gds $@

doc/%_layout.png: $(LAYOUT_DIR)/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# ----------------------------------------------------------------------------
# Extracted netlists for the user commands
# ----------------------------------------------------------------------------
.PHONY: extracted

extracted: $(patsubst %,build/extracted/%.spice,$(CORE_CELLS))

build/extracted/%.spice: $(LAYOUT_DIR)/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* > $(LAYOUT_DIR)/$*/extract.log 2>&1 \
	    || { tail -20 $(LAYOUT_DIR)/$*/extract.log; exit 1; }
	test -s $@
