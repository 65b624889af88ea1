# ============================================================================
# logic.mk                  search logic library for d_cosim
# ============================================================================

COSIM_DIR     := $(ROOT)/build/verilator
COSIM_WORK    := $(COSIM_DIR)/work
COSIM_LIBRARY := $(COSIM_DIR)/xo_search_cosim.so
COSIM_SOURCES := $(ROOT)/rtl/xo_search_cosim.sv $(ROOT)/rtl/xo_search.sv

.PHONY: cosim cosim-smoke

cosim: $(COSIM_LIBRARY)

# The smoke deck changes to $ROOT before its analysis, which ngspice reads
# from the environment.
cosim-smoke: $(COSIM_LIBRARY)
	cd $(ROOT) && ROOT=$(ROOT) ngspice -b benches/cosim_smoke.sp

# --x-initial-edge lets the search's asynchronous reset act on a reset_n held
# low from time zero, as the level-sensitive flops do on silicon; without it
# Verilator sees no edge and a start with no crystal clock keeps code 0.
# vlnggen names its library after the first argument that ends in .v, so the
# sources are linked under that suffix. It also exits 0 when Verilator or the
# compiler fails, so the library is checked before it is moved into place.
$(COSIM_LIBRARY): $(COSIM_SOURCES) $(ROOT)/mk/logic.mk
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	ln -s $(ROOT)/rtl/xo_search_cosim.sv $(COSIM_WORK)/xo_search_cosim.v
	ln -s $(ROOT)/rtl/xo_search.sv $(COSIM_WORK)/xo_search.v
	cd $(COSIM_WORK) && ngspice vlnggen -- --x-initial-edge --top-module xo_search_cosim \
	    xo_search_cosim.v xo_search.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -s $(COSIM_WORK)/xo_search_cosim.so \
	    || { cat $(COSIM_WORK)/vlnggen.log; exit 1; }
	mv $(COSIM_WORK)/xo_search_cosim.so $@
