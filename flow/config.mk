FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rumle_ctrl
export DESIGN_NICKNAME = rumle_ctrl
export PLATFORM        = sky130hd

# SYNTHESIS
# ABC maps for area, because at 6.4 MHz every cell saved is power saved.
export VERILOG_FILES        = $(PROJECT)/rtl/rumle_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SYNTH_ARGS           = -noabc
export ABC_AREA             = 1
export SDC_FILE             = $(FLOW_DIR)constraint.sdc

# CORNERS
# The kit has no library at 1.7 V, so both lie just outside the specification's 1.7 to 1.9 V. The
# cells are slower cold than hot at 1.6 V (0.20 against 0.72 ns of setup slack on the first routed
# design), so the slow corner is the cold one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# Timing-driven placement reads a worst slack of -112.9 ns that no timing report of the design
# shows and rebuffers about 80 nets with buf_4, so it is off.
export CORE_UTILIZATION  = 50
export PLACE_DENSITY     = 0.70
export GPL_TIMING_DRIVEN = 0

# CLOCK TREE
# Only the free-running clock gets a tree, of the smallest buffers. Each clock gate drives its own
# group directly, and the DAC and output groups take the gate of twice the drive for the slew.
export CTS_ARGS = -repair_clock_nets -clk_nets clk \
    -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 \
    -no_insertion_delay -dont_use_dummy_load

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED   = 1
export NUM_CORES ?= 2
