# =============================================================================
# config.mk    stock-flow settings of the sequencer
# =============================================================================

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

export NUM_CORES = 2

# -----------------------------------------------------------------------------
# Corners and repair
# -----------------------------------------------------------------------------

# The stock flow repairs one corner unless CORNERS names both library corners. The platform's
# SLOW_LIB_FILES and FAST_LIB_FILES are the 1.08 V, 125 C and 1.32 V, -40 C libraries.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cells' grid of 0.48 by 0.42 um.
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# The platform's list adds decap cells, which leave routing violations.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
