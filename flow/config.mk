here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(filter-out %/pll_cosim.sv,$(wildcard $(here)/../rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/pll_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 3150

# the stock flow repairs one corner unless given both
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# liberty fanout of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# buf_16, the flow's pick, drew 2.3 of the logic's 5.0 mW
export CTS_BUF_LIST = sg13g2_buf_4

# tracks on the cells' grid
export MAKE_TRACKS = $(here)/make_tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# a violation left after 20 passes stays left
export DETAILED_ROUTE_END_ITERATION = 20
