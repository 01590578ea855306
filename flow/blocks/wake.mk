# knotrow_ctrl_wake on vdda (behind the wake switch, cells/knotrow_wake_switch.spice): 6 cells, 5 flops and a tie-high,
# 252 um2 in the project's netlist. The top's always-on cells on vddc are hand-drawn (cells/knotrow_wake_switch.spice,
# knotrow_domain_drivers.spice): no kit cell of the netlist is on vddc, so this is the always-on part's one block.
export DESIGN_NAME = knotrow_ctrl_wake
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(KNOTROW_ROOT)/flow/blocks/knotrow_ctrl_wake.sdc
export KNOTROW_POWER_NET = vdda
export PWR_NETS_VOLTAGES = vdda 1.2
# a core of about 30 um square: room for the clock buffer and the straps
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export KNOTROW_STRAP_PITCH  = 16.0
export KNOTROW_STRAP_OFFSET = 3.0
