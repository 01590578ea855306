#!/usr/bin/env bash
# The self-checking logic bench around the macro's timed model (model/logic_tb.sv) in Icarus; prints failures for
# signoff. The model's cells here are drawn from a fixed seed: the logic is under test, not a corner.
# Paths are taken from the working directory (the project's root, or a copy of it).
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
cat > "$out/logic_params.txt" <<'END'
# the logic bench's model parameters (scripts/logic_bench.sh): cells drawn from a fixed seed, the typical weights
vddv_ramp_ps 7600
sense_ps 650
out_rise_ps 250
out_fall_ps 245
vdd_mv 1200
draw 7
end
END
iverilog -g2012 -o "$out/logic_tb.vvp" model/logic_tb.sv model/knotrow_macro.sv model/knotrow_macro_model.sv \
  rtl/knotrow_wake_switch.sv rtl/knotrow_domain_drivers.sv rtl/knotrow_ctrl_wake.sv rtl/knotrow_ctrl_gated.sv \
  rtl/knotrow_ctrl_std.sv rtl/knotrow_ctrl.sv
status=0
vvp -n "$out/logic_tb.vvp" "+params=$out/logic_params.txt" > "$out/logic_tb.log" 2>&1 || status=$?
count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/logic_tb.log")
if [ "$status" -ne 0 ] || [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
  echo "logic_bench: the bench did not run to its end (vvp exit $status, see $out/logic_tb.log)" >&2
  exit 1
fi
if { [ "$count" -eq 0 ] && ! grep -qx 'PASS logic_tb' "$out/logic_tb.log"; } || { [ "$count" -gt 0 ] && ! grep -qx 'FAIL logic_tb' "$out/logic_tb.log"; }; then
  echo "logic_bench: failures = $count does not match the bench's verdict (see $out/logic_tb.log)" >&2
  exit 1
fi
grep 'FAIL:' "$out/logic_tb.log" | head -n 5 >&2 || true
echo "failures = $count"
