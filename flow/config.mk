# tmctl on ihp-sg13g2
TMCTL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tmctl
export DESIGN_NICKNAME = tmctl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TMCTL_FLOW)/../rtl/tmctl.sv
export SDC_FILE = $(TMCTL_FLOW)/constraint.sdc

# pass the SDC to post_cts.tcl under a name of its own, because SDC_FILE is unset after synthesis
export TMCTL_SDC = $(SDC_FILE)

# repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# size the core
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# put the tracks on the cells' grid and lighten the global-route adjustment
export MAKE_TRACKS = $(TMCTL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TMCTL_FLOW)/fastroute.tcl

# keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair timing once the port budgets follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TMCTL_FLOW)/post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run on two threads, plenty for a block this small
export NUM_CORES ?= 2
