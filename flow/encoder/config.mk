ENCODER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ENCODER_ROOT := $(abspath $(ENCODER_FLOW)/../..)

# DESIGN
export DESIGN_NAME = coptiq_encoder
export DESIGN_NICKNAME = coptiq_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/coptiq_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The flow unsets SDC_FILE before CTS, so post_cts.tcl reads it under this name
export SDC_FILE = $(ENCODER_FLOW)/coptiq_encoder.sdc
export ENCODER_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(ENCODER_FLOW)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ENCODER_FLOW)/post_cts.tcl

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(ENCODER_FLOW)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
