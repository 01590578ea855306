# What the controller's two kit-cell blocks share in the stock OpenROAD flow (ORFS, ihp-sg13g2), laid out from the
# project's own netlist (make ctrl: build/ctrl/knotrow_ctrl.v), one block a supply: knotrow_ctrl_gated on vddl and
# knotrow_ctrl_wake on vdda (flow/blocks/gated.mk, wake.mk). Run through scripts/ctrl_layout.sh. The settings that are
# not about the netlist or the supply are flow/config.mk's, for the same reasons (notes/flow-setup.md).

KNOTROW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)

# No synthesis: ORFS takes the netlist as given and links DESIGN_NAME, one module of it
export SYNTH_NETLIST_FILES = $(KNOTROW_ROOT)/build/ctrl/knotrow_ctrl.v
export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)
# the constraints read again after the clock tree (flow/post_cts.tcl)
export KNOTROW_SDC = $(SDC_FILE)

# Every cell of the netlist kept as it is: the flow's repairs may add buffers (sg13g2_buf_*, the delay cells for hold)
# and its tie cells and fill, and may not clone, pin-swap or remove a cell of the netlist, nor resize one but a
# buffer (scripts/ctrl_layout_measure.py reports any cell of another type). The kit's other cells are dont_use: each
# kit cell that DESIGN_NAME's module does not instantiate, but for those.
export DONT_USE_CELLS = $(shell bash $(KNOTROW_ROOT)/flow/blocks/dont_use.sh $(DESIGN_NAME) $(SYNTH_NETLIST_FILES) \
  $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib)
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_BUFFER_REMOVAL = 1
# timing-driven global placement starts with remove_buffers, which took the netlist's one buffer (eqb to preb)
export GPL_TIMING_DRIVEN = 0
# no buffer at each port: the pins are driven and loaded by the netlist's own cells, as the benches simulate them
# (gated part with port buffers: 191 cells added, setup slack at slow 0.0757 ns, hold at fast 0.0482 ns; without:
# notes/ctrl-layout.md)
export DONT_BUFFER_PORTS = 1

export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# One supply a block and no ring: Metal1 rails, TopMetal1 straps to the block's edge as its power pins
# (flow/blocks/pdn.tcl), named as the domain's nets
export PDN_TCL = $(KNOTROW_ROOT)/flow/blocks/pdn.tcl
export GND_NETS_VOLTAGES = vss 0.0
# the block's edge: pins on Metal2 and Metal3 there, and room for the straps' ends; no ring to leave space for
export CORE_MARGIN = 4

export PLACE_DENSITY     = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS   = $(KNOTROW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KNOTROW_ROOT)/flow/fastroute.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the tree as flow/config.mk's (CTS_ARGS replaces ORFS's arguments), and no dummy loads: the flow's 'clkload'
# inverters hang on the tree with their outputs open
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 \
  -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KNOTROW_ROOT)/flow/post_cts.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
