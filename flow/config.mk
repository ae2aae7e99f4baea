# inval_bist: the March C- controller through OpenROAD-flow-scripts, platform ihp-sg13g2.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG (flow/run.sh); every path is absolute,
# so the flow can run from $(FLOW_HOME) and write only under WORK_HOME (build/flow/).

INVAL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
INVAL_ROOT := $(patsubst %/,%,$(dir $(INVAL_FLOW)))

export DESIGN_NAME     = inval_bist
export DESIGN_NICKNAME = inval_bist
export PLATFORM        = ihp-sg13g2

# SystemVerilog through yosys' built-in slang front end. INVAL_RTL may name another copy
# of the same module (the default is the project's).
INVAL_RTL ?= $(INVAL_ROOT)/rtl/inval_bist.sv
export VERILOG_FILES      = $(INVAL_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(INVAL_FLOW)/constraint.sdc

# Both Liberty corners, so that placement, the clock tree and routing repair setup at the
# slow corner and hold at the fast one (the stock flow repairs a single corner otherwise).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# A small die: a few hundred cells at 35 % utilisation, plus the platform's 17.5 um
# margin for the power rings.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so leaves take 8 sinks at
# most, and the root gets a buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold is repaired at the fast corner to 0.1 ns above zero, a margin for the gap between
# the flow's own timing and the finished layout's extraction.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Routing: tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a
# 0.3 layer adjustment for the global router.
export MAKE_TRACKS   = $(INVAL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(INVAL_FLOW)/fastroute.tcl

# Fill: plain fill cells only, no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
