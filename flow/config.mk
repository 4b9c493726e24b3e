# Sinc-cubed decimator in the stock OpenROAD flow on sg13g2_stdcell
flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = vouqa_decimator
export DESIGN_NICKNAME = vouqa_decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(flow_dir)../rtl/vouqa_decimator.sv)
export SDC_FILE = $(flow_dir)vouqa_decimator.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -flatten

# Timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(flow_dir)tracks.tcl

# Pins stay off the left and right edges, where the ring's via stacks meet every row.
# A Metal3 pin beside one left a spacing fault that held the detailed router for minutes.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree
# The Liberty fanout limit of 8 holds on the clock net too, so leaves get at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so the SDC is read again before timing repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)post_cts.tcl
export VOUQA_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl
export OR_SEED = 7

# Fill goes in after detailed routing, so decap cells, whose Metal1 the router never saw, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
