#!/usr/bin/env bash
# The hostile bench around the macro's timed model (model/hostile_tb.sv) in Icarus: unknowns on every input, pd and
# rst_n pulses at every half cycle, start while busy, fast clocks, setup and hold, a ramp longer than the wake count,
# lost supplies, two instances' draws. Passes when the bench prints PASS hostile_tb and failures = 0.
# Paths are taken from the working directory (the project's root).
set -euo pipefail
out=${1:-build/hostile}
mkdir -p "$out"
iverilog -g2012 -o "$out/hostile_tb.vvp" model/hostile_tb.sv model/knotrow_macro.sv model/knotrow_macro_model.sv \
  rtl/knotrow_ctrl.sv rtl/knotrow_ctrl_aon.sv rtl/knotrow_ctrl_gated.sv
status=0
vvp -n "$out/hostile_tb.vvp" > "$out/hostile_tb.log" 2>&1 || status=$?
count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/hostile_tb.log")
if [ "$status" -ne 0 ] || [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
  echo "hostile_bench: the bench did not run to its end (vvp exit $status, see $out/hostile_tb.log)" >&2
  exit 1
fi
grep 'FAIL:' "$out/hostile_tb.log" | head -n 10 >&2 || true
grep '^hostile_tb:' "$out/hostile_tb.log"
echo "failures = $count"
[ "$count" -eq 0 ] && grep -qx 'PASS hostile_tb' "$out/hostile_tb.log"
