export DESIGN_NAME = egret_gray8
export SDC_FILE = $(BLOCK_DIR)/egret_gray8.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# NETLIST AS WRITTEN
# Nothing may add, remove or resize a cell, because signoff's routed check needs every row cell as drawn.
# The kit's tie cells are named by its own platform, not ours, so tie repair is skipped.
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export MATCH_CELL_FOOTPRINT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
# The resizer's repairs would add, remove or swap cells, and with no buffer in the library they stop
# the flow (RSZ-0022), so these hooks turn them into a log line.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/as_written.tcl
export PRE_RESIZE_TCL = $(BLOCK_DIR)/as_written.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_clock_tree.tcl

# The library has no antenna diode.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

export OR_SEED = 1
