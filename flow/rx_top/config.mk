AKESIL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
AKESIL_RTL := $(abspath $(AKESIL_FLOW)/../rtl)

export DESIGN_NAME = rx_top
export DESIGN_NICKNAME = rx_top
export PLATFORM = ihp-sg13g2

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(AKESIL_RTL)/,rx_gearbox.sv prbs7_check.sv regs.sv sequencer.sv offset_cal.sv delay_search.sv rx_top.sv)
export SDC_FILE = $(AKESIL_FLOW)/rx_top/rx_top.sdc
export AKESIL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AKESIL_FLOW)/post_cts.tcl

# FLOORPLAN
export DIE_AREA = 0 0 340 340
export CORE_AREA = 20 20 320 320
export PLACE_DENSITY = 0.45

# CLOCK TREE AND ROUTING
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(AKESIL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(AKESIL_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 4
export OR_SEED = 7
