# knotrow_ctrl_wake on vdda (behind the wake switch, cells/knotrow_wake_switch.spice): 6 cells, 5 flops and a tie-high,
# 252 um2 in the project's netlist. The top's always-on cells on vddc are hand-drawn (cells/knotrow_wake_switch.spice,
# knotrow_domain_drivers.spice): no kit cell of the netlist is on vddc, so this is the always-on part's one block.
export DESIGN_NAME = knotrow_ctrl_wake
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(KNOTROW_ROOT)/flow/blocks/knotrow_ctrl_wake.sdc
export KNOTROW_POWER_NET = vdda
export PWR_NETS_VOLTAGES = vdda 1.2
# The die 24.0 x 24.66 um, for the macro's top row (doc/macro_floorplan.md): a core of 5 rows of 3.78 um from y = 3.78
# (the row grid) and 44 sites of 0.48 um from x = 1.44, 21.12 x 18.90 um (399 um2), for the 252 um2 of cells and the
# clock tree's buffers. Each flop is 12.96 um wide, so a row of this core holds one: with 4 rows the five flops did
# not legalise (DPL-0036; notes/ctrl-layout.md). 3.78 um below, 1.98 above and 1.44 at the sides for the pins
# (Metal2 on the top and bottom, Metal3 at the sides, placed by the flow) and the straps' ends.
export DIE_AREA  = 0 0 24.0 24.66
export CORE_AREA = 1.44 3.78 22.56 22.68
export PLACE_DENSITY_LB_ADDON = 0.10
# one pair of straps, vdda at x = 3.0 and vss at 11.0 (half the pitch on)
export KNOTROW_STRAP_PITCH  = 16.0
export KNOTROW_STRAP_OFFSET = 3.0
