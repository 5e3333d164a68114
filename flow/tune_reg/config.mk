# tune_reg on IHP SG13G2

CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tune_reg
export DESIGN_NICKNAME = tune_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONFIG_DIR)/../../rtl/tune_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc

# Floorplan
# The core must be wider than about 54 um, or the platform grid has no room for
# its TopMetal1 strap (PDN-0185).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.5

# Both corners repaired
# The flow repairs only the typical library unless the corners are listed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The Liberty fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Fill
# Decaps are left out, and the fillers are placed ahead of detailed routing so
# the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CONFIG_DIR)/fill.tcl

# Corner figures
export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corner_slack.tcl
