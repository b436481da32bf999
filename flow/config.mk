export PLATFORM    = asap7
export DESIGN_NAME = julep_ctrl

export FLOW_DIR      := $(realpath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES  = $(FLOW_DIR)/../rtl/julep_fb_counter.sv $(FLOW_DIR)/../rtl/julep_ctrl.sv
export SDC_FILE       = $(FLOW_DIR)/constraint.sdc

export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the slow corner. Every later step times slow and fast together.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export HOLD_SLACK_MARGIN = 20

# CLOCK TREE
# The stock step repairs timing before the port delays follow the tree, so the
# repair runs in post_cts.tcl instead. SDC_FILE is unset there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export JULEP_SDC = $(SDC_FILE)

# FLOORPLAN
# About 1300 cells from synthesis. The detailed router took less CPU on a
# smaller core, and 55% still routes clean within a few iterations.
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.70

# Detailed placement keeps a free site on each side of every cell, so pin
# access solves each cell alone instead of whole rows of abutting cells. It
# took about 30 in place of 75 CPU s.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
# The global route step has already computed pin access, and the detailed
# router reuses it instead of spending another minute of CPU on it.
# Every clean run here ended by the fourth router iteration. The later ones
# widen their windows, and one took 6.5 minutes of CPU and 3 GB on a single
# violation, so the router stops after its fifth and the violation row reports
# whatever is left.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 4 -verbose 1

# CPU
# The block is small and routes on M2 to M5. Global placement skips its
# routability passes, and the repair after global route is left out: the
# post-tree repair already closes setup and hold with the port budgets. With
# these the clean run took 537 in place of 606 CPU s, with the same slack.
export MAX_ROUTING_LAYER      = M5
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1

# REPORTS
# Nothing here reads the stock metrics or the IR-drop analysis of the grid.
export SKIP_REPORT_METRICS   = 1
export PWR_NETS_VOLTAGES     =
export GND_NETS_VOLTAGES     =
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
