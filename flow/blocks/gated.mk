# knotrow_ctrl_gated on vddl (behind cells/knotrow_logic_switch.spice): 571 cells, 72 flops, 8 394 um2 in the
# project's netlist (build/ctrl/knotrow_ctrl_stat.txt). Laid out to the macro's floorplan (doc/macro_floorplan.md):
# the full width under the core, as short as routes cleanly.
export DESIGN_NAME = knotrow_ctrl_gated
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(KNOTROW_ROOT)/flow/blocks/knotrow_ctrl_gated.sdc
export KNOTROW_POWER_NET = vddl
export PWR_NETS_VOLTAGES = vddl 1.2
# The die: x = 0 .. 179.0, the macro's whole width (its x is the macro's), and 93.0 tall, the floorplan's one free
# figure (the macro's header row is missed above about 101). The core: 23 rows of 3.78 um (86.94) from y = 3.78 (the
# floorplan snaps the core's lower edge to the row grid) and 357 sites of 0.48 um from x = 3.84 (on the 0.48 um Metal2
# grid): 14 898 um2, which the netlist's 8 394 um2 and the flow's buffers fill to 66.7 % (make ctrl-layout,
# 2026-12-22). One row less (the die 89.22 tall) also routed with no violation, but at 69.7 %, the top of the 60 to
# 70 % the floorplan allows, and with setup slack at slow 0.0636 ns against 0.1144 (notes/ctrl-layout.md): 23 rows
# keep the margin. The margins (3.78 below, 2.28 above, 3.84 and 3.80 at the sides) hold the Metal2 pins, 0.80 long
# at the top and bottom edges, and the TopMetal1 straps' ends.
export DIE_AREA  = 0 0 179.0 93.0
export CORE_AREA = 3.84 3.78 175.20 90.72
# the pins at the macro's places (flow/blocks/knotrow_ctrl_gated_pins.tcl): Metal2 on the top and bottom edges
export IO_CONSTRAINTS = $(KNOTROW_ROOT)/flow/blocks/knotrow_ctrl_gated_pins.tcl
# Timing-driven global placement: with the pins fixed across the full width and wirelength-driven placement the chip
# inputs' paths missed setup at slow by 0.323 ns (and by 0.504 with the repairs aimed 0.40 ns past the bar, which
# chained 30 buffers on one net and resized a flop; notes/ctrl-layout.md). Its remove_buffers would take the netlist's
# one buffer (eqb to preb), so that buffer is dont_touch for the placement alone (flow/blocks/keep_buffer.tcl, and
# free_buffer.tcl after it).
export GPL_TIMING_DRIVEN = 1
export PRE_GLOBAL_PLACE_TCL  = $(KNOTROW_ROOT)/flow/blocks/keep_buffer.tcl
export POST_GLOBAL_PLACE_TCL = $(KNOTROW_ROOT)/flow/blocks/free_buffer.tcl
# global placement's density from the core's lower bound (cells and their one-site pads) plus 10 % of what is left:
# the common 0.45 is below this core's fill
export PLACE_DENSITY_LB_ADDON = 0.10
# TopMetal1 straps a 75.6 um pitch, as the platform's grid, 2.2 um wide: vss at x = 16.34, 91.94 and 167.54, vddl at
# 54.14 and 129.74 (the second under the logic switch's vddl output, doc/macro_floorplan.md), from the core's edge
export KNOTROW_STRAP_PITCH  = 75.6
export KNOTROW_STRAP_OFFSET = 13.6
