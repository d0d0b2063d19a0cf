# =============================================================================
# config.mk : stock OpenROAD flow settings for the logic
# =============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME     = denim_logic
export DESIGN_NICKNAME = denim_logic
export PLATFORM        = sky130hd

# Package first, co-simulation wrapper left out
export VERILOG_FILES      = $(RTL_DIR)/denim_pkg.sv \
                            $(filter-out %/denim_pkg.sv %/denim_logic_cosim.sv, \
                                $(sort $(wildcard $(RTL_DIR)/denim_*.sv)))
export SYNTH_HDL_FRONTEND = slang

# Prefix adders in place of the platform's ripple map, swapped by timing.
# The slow corner missed by 8.3 ns with ripple adders and by 7.8 ns with these.
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1

# The SDC goes by a second name because SDC_FILE is unset after the tree
export SDC_FILE    = $(FLOW_DIR)/denim_logic.sdc
export DENIM_SDC   = $(SDC_FILE)

# -----------------------------------------------------------------------------
# Corners and repair
# -----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Repair after the tree runs in post_cts.tcl, with the tree's latencies
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
