#!/usr/bin/env bash
# Controller reset test in Icarus, on the RTL and on the synthesised netlist; prints reset_unknowns for signoff.
# Paths are taken from the working directory (the project's root, or a copy of rtl/, tests/ and build/ctrl/).
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"
[ -f build/ctrl/knotrow_ctrl.v ] || { echo "logic_figures: build/ctrl/knotrow_ctrl.v missing (make ctrl)" >&2; exit 1; }
edge_rtl="rtl/knotrow_wake_switch.sv rtl/knotrow_domain_drivers.sv"  # logic views of the hand-drawn cells (black boxes)
iverilog -g2012 -o "$out/reset_rtl.vvp" tests/ctrl_reset_tb.sv $edge_rtl rtl/knotrow_ctrl_wake.sv \
  rtl/knotrow_ctrl_gated.sv rtl/knotrow_ctrl_std.sv rtl/knotrow_ctrl.sv
iverilog -g2012 -o "$out/reset_gl.vvp" tests/ctrl_reset_tb.sv build/ctrl/knotrow_ctrl.v $edge_rtl \
  "$stdcell/sg13g2_stdcell.v" "$stdcell/sg13g2_udp.v" 2> "$out/iverilog_gl.log"
worst=0 failed=0
for view in rtl gl; do
  status=0
  vvp -n "$out/reset_$view.vvp" > "$out/reset_$view.log" 2>&1 || status=$?
  count=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/reset_$view.log" | tail -n 1)
  [ -n "$count" ] || { echo "logic_figures: no reset_unknowns in $out/reset_$view.log" >&2; exit 1; }
  echo "reset_unknowns_$view = $count"
  [ "$count" -gt "$worst" ] && worst=$count
  # the count alone misses a test that fails on something else (ready, sleep, a cleared level)
  if [ "$status" -ne 0 ] || grep -q FAIL "$out/reset_$view.log" || ! grep -qx 'PASS ctrl_reset_tb' "$out/reset_$view.log"; then
    echo "logic_figures: reset test failed on the $view view (vvp exit $status, see $out/reset_$view.log)" >&2
    failed=1
  fi
done
echo "reset_unknowns = $worst"
exit $failed
