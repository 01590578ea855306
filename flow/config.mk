# ORFS design configuration of the controller's kit-cell part (knotrow_ctrl_std: wake part and gated part), IHP
# SG13G2 stock cells. The hand-drawn always-on edge (wake switch, clock input) is not routed here: the SDC models it.
# Run through scripts/flow.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=...

# The project's root, from this file's place, so a fresh clone anywhere works.
KNOTROW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# RTL: the kit-cell part and its two parts only
export VERILOG_FILES = $(addprefix $(KNOTROW_ROOT)/rtl/,knotrow_ctrl_std.sv knotrow_ctrl_wake.sv knotrow_ctrl_gated.sv)

export DESIGN_NAME = knotrow_ctrl_std
export PLATFORM    = ihp-sg13g2
export SDC_FILE    = $(KNOTROW_ROOT)/flow/knotrow_ctrl.sdc
# SDC_FILE is unset by clock tree synthesis; the post-tree hook reads the constraints under this name
export KNOTROW_SDC = $(SDC_FILE)

# The stock flow repairs each corner it is given: slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
export CORNERS = slow fast
# synthesis maps at typical; placement, tree and routing repairs see both corners
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan: 716 cells (86 flops), 10 700 um2 after synthesis. Detailed routing sets the run time, and it
# grows with how tightly the cells sit (notes/flow-setup.md): 35 % of the core, spread evenly (0.45)
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.45
# a site of space either side of each cell: fewer first-pass conflicts at the pins, routing in half the time
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's tracks (0.48 um on Metal1, 0.42 um on Metal2, ...) miss the cells' grid, a site 0.48 um wide
# and rows 3.78 um (9 x 0.42) high: tracks 0.48 um apart in x and 0.42 um in y on Metal1 to Metal5
export MAKE_TRACKS   = $(KNOTROW_ROOT)/flow/make_tracks.tcl
# routing layers Metal2 to Metal5 with a layer adjustment of 0.3
export FASTROUTE_TCL = $(KNOTROW_ROOT)/flow/fastroute.tcl

# Clock tree: the cells' fanout limit of 8 binds the tree too, so at most 8 sinks a leaf buffer
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets count from the built tree's mean arrival: timing repair after the tree runs in the
# post-tree hook, once the constraints are read again against the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KNOTROW_ROOT)/flow/post_cts.tcl

# Fill after detailed routing: filler cells only, the platform's list less its decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
