# knotrow_ctrl_wake on vdda (behind the wake switch, cells/knotrow_wake_switch.spice): 6 cells, 5 flops and a tie-high,
# 252 um2 in the project's netlist. The top's always-on cells on vddc are hand-drawn (cells/knotrow_wake_switch.spice,
# knotrow_domain_drivers.spice): no kit cell of the netlist is on vddc, so this is the always-on part's one block.
export DESIGN_NAME = knotrow_ctrl_wake
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(KNOTROW_ROOT)/flow/blocks/knotrow_ctrl_wake.sdc
export KNOTROW_POWER_NET = vdda
export PWR_NETS_VOLTAGES = vdda 1.2
# The die 33.6 x 18.9 um, for the macro's top row beside the wake switch (doc/macro_floorplan.md): a core of 3 rows of
# 3.78 um from y = 3.78 (the row grid) and 64 sites of 0.48 um from x = 1.44, 30.72 x 11.34 um (348 um2), for the
# 252 um2 of cells and the clock tree's buffers: two 12.96 um flops a row. Under the wake switch's 22.85 um, so the
# macro's top band runs over both at the header's height (24.0 x 24.66, one flop a row, put 1.1 um on the macro's
# height: 39,420 um2). 3.78 um below and above and 1.44 at the sides for the pins (Metal2 on the top and bottom,
# Metal3 at the sides, placed by the flow) and the straps' ends.
export DIE_AREA  = 0 0 33.6 18.9
export CORE_AREA = 1.44 3.78 32.16 15.12
export PLACE_DENSITY_LB_ADDON = 0.10
# two pairs of straps, vdda at x = 3.0 and 19.0, vss at 11.0 and 27.0 (half the pitch on)
export KNOTROW_STRAP_PITCH  = 16.0
export KNOTROW_STRAP_OFFSET = 3.0
