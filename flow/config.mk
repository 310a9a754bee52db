# trim engine on ihp-sg13g2, read by the stock ORFS Makefile
TRIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = trim_engine
export DESIGN_NICKNAME = trim_engine
export PLATFORM = ihp-sg13g2

# sources
export VERILOG_FILES ?= $(TRIM_FLOW_DIR)/../rtl/clock_gate.sv $(TRIM_FLOW_DIR)/../rtl/trim_engine.sv
# the engine's clock gates become the kit's latch clock gate (the platform's OPENROAD_CLKGATE)
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# SDC_FILE is no longer set when POST_CTS_TCL runs, so the path travels under a name of our own
export TRIM_SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# both corners are repaired in one session
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
# Padded and spread cells leave room for pin access on Metal2. At 35% and 0.55 without padding
# the first routing pass left 5771 violations and the route took 54 minutes on two cores.
export PLACE_DENSITY = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The Liberty fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with port budgets counted from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl

# routing tracks on the cells' own grid
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# Filler cells without decaps, placed after detailed routing as the stock flow does, so that the
# antenna repair after routing finds free sites for its diodes.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Diodes go in at global routing with a margin (post_grt.tcl), and the stock repair after
# detailed routing takes what remains; run.sh counts anything left after it.
export POST_GLOBAL_ROUTE_TCL = $(TRIM_FLOW_DIR)/post_grt.tcl

# per-corner slack, violations and power for run.sh
export POST_FINAL_REPORT_TCL = $(TRIM_FLOW_DIR)/final.tcl
