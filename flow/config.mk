# Jurtex logic on sky130hd

# Find the sources from this file's folder
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JURTEX_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design
export DESIGN_NAME = jurtex_logic
export DESIGN_NICKNAME = jurtex_logic
export PLATFORM = sky130hd

# Read the SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(JURTEX_ROOT)/rtl/*.sv))
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# Keep adders fast: ABC turns them into ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# Leave the carry-save trees to ABC: the kit's full adder cells take 1 ns a level at slow
export ADDER_MAP_FILE :=

# Repair and time both Liberty corners
# The kit has no ss Liberty at 1.71 V. The 1.60 V, 100 C view is the nearest to the lane's slow
# corner (ss, 1.71 V, 105 C). Interpolated to 1.71 V, the -40 C views are faster on all but 84
# of 3,473 arcs, which are up to 5 % slower.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
# The fast view (1.95 V, -40 C) is faster than the lane's fast corner (1.89 V, -20 C).
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Size the core
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Fix the seed
export OR_SEED = 1
