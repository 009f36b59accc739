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
# The kit has no ss Liberty at 1.71 V. At 1.60 V and 100 C every cell is slower than ss at
# 1.71 V and -40 C (interpolated from the 1.60 V and 1.76 V views), so this one bounds the
# lane's slow corner over the whole temperature range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Size the core
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Fix the seed
export OR_SEED = 1
