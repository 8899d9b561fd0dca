# ==============================================================================
# config.mk                        ORFS configuration for the sinc3 decimator
# ==============================================================================
ROVSIG_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROVSIG_ROOT := $(patsubst %/,%,$(dir $(ROVSIG_FLOW)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = rovsig_sinc3
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROVSIG_ROOT)/rtl/rovsig_sinc3.sv
export SDC_FILE           = $(ROVSIG_FLOW)/rovsig_sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# The clock is slow, so area mapping costs no slack, and it leaves fewer
# cells to route.
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------
# The stock flow repairs only the typical corner unless CORNERS is given,
# so hold is fixed here against both extremes with a small margin.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.45
export MAKE_TRACKS       = $(ROVSIG_FLOW)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
# Plain fillers only, without the platform's decap cells.
export FASTROUTE_TCL         = $(ROVSIG_FLOW)/fastroute.tcl
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export POST_FINAL_REPORT_TCL = $(ROVSIG_FLOW)/corner_slack.tcl
