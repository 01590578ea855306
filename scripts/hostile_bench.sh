#!/usr/bin/env bash
# The hostile bench around the macro's timed model (model/hostile_tb.sv) in Icarus: unknowns on every input, pd and
# rst_n pulses at every half cycle, start while busy, fast clocks, setup and hold, the clock stopped inside an
# operation, a sense slower than the capture, a ramp longer than the wake count, lost supplies, two instances' draws;
# then the parameter-file runs (hostile_params_tb), one file of tests/cases/model_params/ or derived from one a run:
# the good ones must load with a warning for each instance whose SEED or PARAMS +params overrides, the bad ones must
# stop at the load with a $fatal naming the file and the line's key. Passes when the bench prints PASS hostile_tb and
# failures = 0 and every parameter-file run does what its case wants. Paths are taken from the working directory
# (the project's root).
set -euo pipefail
out=${1:-build/hostile}
mkdir -p "$out"
sources="model/knotrow_macro.sv model/knotrow_macro_model.sv rtl/knotrow_wake_switch.sv rtl/knotrow_domain_drivers.sv
  rtl/knotrow_ctrl_wake.sv rtl/knotrow_ctrl_gated.sv rtl/knotrow_ctrl_std.sv rtl/knotrow_ctrl.sv"
iverilog -g2012 -s hostile_tb -o "$out/hostile_tb.vvp" model/hostile_tb.sv $sources
iverilog -g2012 -s hostile_params_tb -o "$out/hostile_params_tb.vvp" model/hostile_tb.sv $sources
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

# ---- parameter files: the device-line files from draw_weights.txt (its draw line out), every cell device's threshold
# a fixed value from -20 to 20 mV; each bad one a single slip
cases=tests/cases/model_params
work=$out/params
mkdir -p "$work"
{
  grep -v -e '^draw ' -e '^end' "$cases/draw_weights.txt"
  awk 'BEGIN { split("pg_q pd_q pu_q pg_qb pd_qb pu_qb", dev, " ");
               for (r = 0; r < 16; r++) for (c = 0; c < 16; c++) for (d = 1; d <= 6; d++)
                 printf "device %d %d %s %d 0 0 0\n", r, c, dev[d], ((r * 16 + c) * 6 + d) * 7 % 41 - 20 }'
  echo end
} > "$work/full.txt"
line_of() { grep -m1 "^$1 " "$2"; }   # line_of KEY FILE: the first line of FILE with KEY
# a line repeated in place of another: the second key's line replaced by a copy of the first's
repeat_in_place() {  # repeat_in_place KEPT LOST FILE
  local kept
  kept=$(line_of "$1" "$3")
  awk -v lost="$2 " -v kept="$kept" 'index($0, lost) == 1 { print kept; next } { print }' "$3"
}
repeat_in_place "device 3 5 pu_q" "device 3 4 pu_q" "$work/full.txt" > "$work/device_repeat.txt"
repeat_in_place "weight pd_q vt" "weight pd_q w" "$work/full.txt" > "$work/weight_repeat.txt"
grep -v '^weight ' "$work/full.txt" > "$work/no_weights.txt"
repeat_in_place "weight pd_q vt" "weight pd_q w" "$cases/draw_weights.txt" > "$work/draw_weight_repeat.txt"
repeat_in_place "neighbour 1" "neighbour 2" "$work/full.txt" > "$work/neighbour_repeat.txt"
grep -v '^neighbour 1 ' "$work/full.txt" > "$work/no_neighbour.txt"

runs=0 run_failures=0
params_case() {  # params_case NAME FILE loads|'refused KEY': one run of hostile_params_tb on FILE
  local name=$1 file=$2 want=$3 log=$work/$1.log status=0 why=""
  runs=$((runs + 1))
  vvp -n "$out/hostile_params_tb.vvp" +params="$file" > "$log" 2>&1 || status=$?
  if [ "$want" = loads ]; then
    local answers
    answers=$(sed -n 's/^hostile_params_tb: [a-z_0-9]* valid 1 response \([0-9a-f]\{4\}\) errors 0$/\1/p' "$log" |
      sort -u)
    if [ "$status" -ne 0 ]; then why="vvp exit $status"
    elif [ "$(grep -c '^hostile_params_tb: ' "$log")" -ne 4 ]; then why="not every instance printed its answer"
    elif [ "$(grep -c '^hostile_params_tb: .* valid 1 response [0-9a-f]\{4\} errors 0$' "$log")" -ne 4 ]; then
      why="an instance gave no definite answer or reported errors"
    elif [ "$(printf '%s\n' "$answers" | grep -c .)" -ne 1 ]; then why="the instances on one file answer differently"
    elif [ "$(grep -c "+params=$file overrides" "$log")" -ne 3 ] || grep -q 'plain.*overrides' "$log"; then
      why="not one warning for each of seed_3, seed_5 and named, or one for plain"
    fi
  else
    local key=${want#refused }
    if [ "$status" -eq 0 ]; then why="loaded: no \$fatal"
    elif ! grep 'FATAL' "$log" | grep -F "$file" | grep -qF "$key"; then why="no \$fatal naming $file and '$key'"
    fi
  fi
  if [ -z "$why" ]; then echo "pass  params $name"
  else
    run_failures=$((run_failures + 1))
    echo "FAIL  params $name: $why (see $log)"
    tail -n 6 "$log" | sed 's/^/      /'
  fi
}
params_case typical "$cases/typical.txt" loads
params_case draw_weights "$cases/draw_weights.txt" loads
params_case full "$work/full.txt" loads
params_case sense_slip "$cases/sense_slip.txt" "refused sense_ps 10880"
params_case device_repeat "$work/device_repeat.txt" "refused device 3 5 pu_q"
params_case weight_repeat "$work/weight_repeat.txt" "refused weight pd_q vt"
params_case no_weights "$work/no_weights.txt" "refused weight pg_q vt"
params_case draw_weight_repeat "$work/draw_weight_repeat.txt" "refused weight pd_q vt"
params_case neighbour_repeat "$work/neighbour_repeat.txt" "refused neighbour 1"
params_case no_neighbour "$work/no_neighbour.txt" "refused neighbour 1"
echo "hostile_bench: parameter files: $runs runs, $run_failures failures"

[ "$count" -eq 0 ] && grep -qx 'PASS hostile_tb' "$out/hostile_tb.log" && [ "$run_failures" -eq 0 ]
