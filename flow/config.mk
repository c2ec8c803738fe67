# ------------------------------------------------------------------
# config.mk   stock OpenROAD flow settings for trim_search
# ------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = trim_search
export DESIGN_NICKNAME    = trim_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)../logic/trim_search.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# A sparse core: at 35 % the placer's routability loop had not ended after four minutes.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.45

# one thread, as the machine is shared with simulations
export NUM_CORES = 1

# Setup and hold are repaired to this margin at both corners, ahead of extraction.
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
