#!/usr/bin/env bash
# The routed controller's SPICE for the macro's LVS, from make ctrl-layout's two routed blocks:
# build/ctrl_layout/knotrow_ctrl_routed.spice, one .subckt knotrow_ctrl with the ports and port order of make ctrl's
# build/ctrl/knotrow_ctrl.spice, its kit cells those of the routed netlists (ORFS's 6_final.v: the netlist's cells and
# the buffers, delay cells and tie cells the flow added; fill has no devices) and its hand-drawn cells (the domain
# drivers, the wake switch) as there. Also each block alone, build/ctrl_layout/BLOCK_routed.spice (its cells on its
# own supply, its vector ports' bits named as the layout's pin labels, addr_a[0]), for the block's LVS.
# scripts/check_routed_spice.py checks the first against the netlist's.
# Usage: scripts/ctrl_routed_spice.sh (after scripts/ctrl_layout.sh gated wake).
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
out=build/ctrl_layout
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
gated=$out/gated/orfs/results/ihp-sg13g2/knotrow_ctrl_gated/base/6_final.v
wake=$out/wake/orfs/results/ihp-sg13g2/knotrow_ctrl_wake/base/6_final.v
for f in build/ctrl/knotrow_ctrl.v build/ctrl/knotrow_ctrl.spice "$gated" "$wake"; do
  [ -s "$f" ] || { echo "ctrl_routed_spice: no $f (make ctrl, make ctrl-layout)" >&2; exit 1; }
done
KNOTROW_NETLIST=build/ctrl/knotrow_ctrl.v KNOTROW_GATED_V=$gated KNOTROW_WAKE_V=$wake \
  KNOTROW_JSON=$out/knotrow_ctrl_routed.json TMPDIR=/tmp \
  yosys -q -l $out/ctrl_routed_netlist.log -c scripts/ctrl_routed_netlist.tcl
# as the Makefile writes build/ctrl/knotrow_ctrl.spice
python3 scripts/ctrl_to_spice.py --cells "$kit" --cells cells/knotrow_wake_switch.spice \
  --cells cells/knotrow_domain_drivers.spice --supply vddc --rail knotrow_ctrl_wake=vdda \
  --rail knotrow_ctrl_gated=vddl $out/knotrow_ctrl_routed.json $out/knotrow_ctrl_routed.spice
python3 scripts/check_routed_spice.py --reference build/ctrl/knotrow_ctrl.spice --routed $out/knotrow_ctrl_routed.spice \
  --cells "$kit" --block "knotrow_ctrl_gated=$gated=vddl" --block "knotrow_ctrl_wake=$wake=vdda"
python3 scripts/ctrl_to_spice.py --cells "$kit" --supply vddl --top knotrow_ctrl_gated --bus-brackets \
  $out/knotrow_ctrl_routed.json $out/knotrow_ctrl_gated_routed.spice
python3 scripts/ctrl_to_spice.py --cells "$kit" --supply vdda --top knotrow_ctrl_wake --bus-brackets \
  $out/knotrow_ctrl_routed.json $out/knotrow_ctrl_wake_routed.spice
