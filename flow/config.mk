# ORTAB calibration logic on sg13g2_stdcell

export DESIGN_NAME     = ortab_cal
export DESIGN_NICKNAME = ortab_cal
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ortab_cal.sv
export SDC_FILE           = $(FLOW_DIR)/ortab_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Swap the RTL clock gate for the kit's cell
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/clock_gate.tcl

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Liberty's fanout of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export ORTAB_SDC              = $(SDC_FILE)

export NUM_CORES = 2
