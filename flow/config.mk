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

# Repair and time three Liberty views
# The specified range is 1.71 to 1.89 V and -20 to 105 C, and the kit has no ss view at 1.71 V or
# -20 C. Its two ss views at 1.60 V bound the slow side: a lower supply is slower at any
# temperature (the median cell arc is 52 % slower at 1.40 V than at 1.60 V, both at 100 C), so each
# view is slower than ss at 1.71 V and its own temperature, and -20 C lies between -40 C and 100 C.
# 105 C lies 5 C beyond the hot view, worth about 0.2 % on the median arc where the 0.11 V below
# 1.71 V is worth 25 to 35 %. At 1.60 V the cold view is the slower (the median arc by 6 %), so
# repair must see it as well as the hot one.
export CORNERS = slow fast cold
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
# The fast view (1.95 V, -40 C) is faster than the lane's fast corner (1.89 V, -20 C): 0.06 V of
# supply is worth about 5 % on the median arc, where temperature moves it by 0.5 % at 1.95 V.
# It does not hold for every arc at 105 C: at 1.95 V, 470 of 2,646 arcs are over 10 % faster at
# 100 C than at -40 C.
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Size the core
# Spread the cells so detailed routing starts with few pin access conflicts
export CORE_UTILIZATION = 30
# Place at a local density just above the repaired cells' share of the core
export PLACE_DENSITY = 0.42

# Keep a site free on each side of every cell
# Abutting cells share rows of access patterns that the router checks pair by pair: unpadded,
# its pin access took 3.2 min on four threads (12.5 CPU min) and ran three times a flow; a site
# of padding made every cell its own row and took it to 0.9 min (3.0 CPU min).
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Gather sym and wclk_sym on one edge
# With sym's pins spread around the die, the 96 sym registers spread with them and wclk_sym's tree
# spanned the core: 1.11 to 1.37 ns at the cold view, which left group 2 only 0.28 ns of setup.
# Gathered, the registers take 48 by 234 um, their tree 0.63 to 0.71 ns, and group 2 has 0.57 ns.
export IO_CONSTRAINTS = $(FLOW_CONFIG_DIR)/pins.tcl

# Route more of the signals on met3 and met4
# With 20 % off every layer, met3 and met4 carried 29,000 and 21,000 of 608,000 um of routed
# wire, and the detailed router began with 7,034 violations, 3,103 of them met1 shorts, and took
# 11.0 min on four threads. With 60 % off met1 and 40 % off met2, met3 carries 105,000 of
# 558,000 um, and the router begins with 4,743 violations, 1,465 of them met1 shorts, and takes 7.2.
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/routing.tcl

# Skip the stock flow's reports between steps
# Each step timed the design at all three views for reports that no bench reads: skipping them took
# floorplanning from 1.12 to 0.38 min, resizing from 1.07 to 0.24, detailed placement from 1.04
# to 0.33, clock tree synthesis from 1.20 to 0.62 and global routing from 3.38 to 3.00, with the
# same routed design. The routed report still times every view.
export SKIP_REPORT_METRICS = 1

# Fix the seed
export OR_SEED = 1
