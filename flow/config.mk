# Stock OpenROAD flow settings for pll_logic on ihp-sg13g2
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(project_dir)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(project_dir)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/pll_logic.sdc
export POST_SYNTH_TCL = $(flow_dir)/clock_roots.tcl
export POST_CTS_TCL = $(flow_dir)/bypass_clock.tcl
# The flow reads no period from an SDC that sets it through a variable
export ABC_CLOCK_PERIOD_IN_PS = 4545

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Clock tree, leaves within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
