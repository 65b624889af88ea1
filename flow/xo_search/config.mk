# ============================================================================
# config.mk                ORFS configuration of the search on sky130hd
# ============================================================================

DESIGN_FOLDER          := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT           := $(abspath $(DESIGN_FOLDER)/../..)
PDK_ROOT               ?= /opt/pdk
LIBERTY_FOLDER          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = xo_search
export PLATFORM           = sky130hd

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/xo_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_FOLDER)/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The corners are the cold views at 1.60 V and 1.95 V, which left less setup
# and hold slack on this block than the views at 100 C. The kit has no view
# above 1.95 V, short of the IP's 1.98 V.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Timing repair after the clock tree
# ----------------------------------------------------------------------------
# The output budgets count from the clock tree's mean arrival, which exists
# only once the tree is built, so the stock repair after the tree is skipped
# and post_cts.tcl sources the constraints again before its own repair. The
# flow unsets SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_FOLDER)/post_cts.tcl
export SEARCH_SDC_FILE        = $(SDC_FILE)
