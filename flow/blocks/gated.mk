# knotrow_ctrl_gated on vddl (behind cells/knotrow_logic_switch.spice): 571 cells, 72 flops, 8 394 um2 in the
# project's netlist (build/ctrl/knotrow_ctrl_stat.txt). 35 % of the core, as flow/config.mk.
export DESIGN_NAME = knotrow_ctrl_gated
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(KNOTROW_ROOT)/flow/blocks/knotrow_ctrl_gated.sdc
export KNOTROW_POWER_NET = vddl
export PWR_NETS_VOLTAGES = vddl 1.2
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
# two pairs of straps a 75.6 um pitch, as the platform's grid
export KNOTROW_STRAP_PITCH  = 75.6
export KNOTROW_STRAP_OFFSET = 13.6
