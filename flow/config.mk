# ============================================================================
# config.mk : cal_sar through the stock OpenROAD flow
# ============================================================================
# Paths count from the project's root, where the Makefile runs the flow.

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/cal_sar.sdc

# Slow and fast corners at 1.2 V nominal
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's power ring needs a core of 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Routing
export MAKE_TRACKS   = flow/tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 1
