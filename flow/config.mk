FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rumle_ctrl
export DESIGN_NICKNAME = rumle_ctrl
export PLATFORM        = sky130hd

# SYNTHESIS
export VERILOG_FILES        = $(PROJECT)/rtl/rumle_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SYNTH_ARGS           = -noabc
export SDC_FILE             = $(FLOW_DIR)constraint.sdc

# CORNERS
# The kit has no library at 1.7 V, so both lie just outside the specification's 1.7 to 1.9 V. The
# cells are slower cold than hot at 1.6 V (0.20 against 0.72 ns of setup slack on the first routed
# design), so the slow corner is the cold one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED   = 1
export NUM_CORES ?= 2
