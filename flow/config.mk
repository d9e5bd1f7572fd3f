export DESIGN_NAME = wardscan_seq
export DESIGN_NICKNAME = wardscan_seq
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/wardscan_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slang reads the whole SystemVerilog language, where read_verilog stops at some
# constructs (return in a function), so later RTL edits need no rewrite for synthesis.
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# The Liberty fanout limit of 8 holds on the clock too, so leaves take 8 sinks
# at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.2

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers go in after detailed routing, where decap cells are not clean, so only
# plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
