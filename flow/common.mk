AKESIL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AKESIL_RTL := $(abspath $(AKESIL_FLOW)/../rtl)

export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(AKESIL_RTL)/,$(AKESIL_SOURCES))
export SDC_FILE = $(AKESIL_FLOW)/$(DESIGN_NAME)/$(DESIGN_NAME).sdc
export AKESIL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AKESIL_FLOW)/post_cts.tcl

# CLOCK TREE AND ROUTING
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(AKESIL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(AKESIL_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 4
export OR_SEED = 7
