# COBLIN controller flow settings

COBLIN_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
FLOW_DIR := $(COBLIN_ROOT)/flow

export DESIGN_NAME = coblin_ctrl
export DESIGN_NICKNAME = coblin_ctrl
export PLATFORM = ihp-sg13g2

# design sources
export VERILOG_FILES = $(COBLIN_ROOT)/rtl/coblin_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is read again after the clock tree is built, when SDC_FILE is no longer set.
export COBLIN_SDC = $(FLOW_DIR)/constraints.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# The kit's fanout limit of 8 applies to the clock too, and on a core this small the root
# drove 16 sinks unless the buffer distance was cut to about 20 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# timing repair after the tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Leave the decap cells out of the fill, because they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# run settings
export OR_SEED = 1
export NUM_CORES = 2
