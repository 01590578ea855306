#!/usr/bin/env bash
# The controller's kit-cell part (knotrow_ctrl_std) through the stock OpenROAD flow (ORFS, ihp-sg13g2): RTL to a
# routed block, then its timing at the slow and fast corners with a 5 % derate (flow/knotrow_ctrl.sdc), and the
# routed block's violations. Prints setup and hold slack at each corner and route_violations, for signoff.
# Works in $SIGNOFF_DIR when set, else build/flow; ORFS's work, results, logs and reports stay there.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2

for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
[ -d "$platform" ] || { echo "flow: no ihp-sg13g2 platform in $FLOW_HOME/platforms" >&2; exit 1; }

# ORFS and its tools write caches and settings under HOME: keep them in the work folder
export HOME=$out/home
mkdir -p "$HOME"

# A fresh run each time: the flow's stages are make targets, and a stale result would be reused.
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"

# make runs in the work folder (the flow writes some files into its working directory), two threads
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")
status=0
(cd "$work" && "${orfs[@]}" route) > "$out/orfs.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  echo "flow: the ORFS flow failed (exit $status); the end of $out/orfs.log:" >&2
  tail -n 30 "$out/orfs.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/knotrow_ctrl_std/base
reports=$work/reports/ihp-sg13g2/knotrow_ctrl_std/base
logs=$work/logs/ihp-sg13g2/knotrow_ctrl_std/base
[ -f "$results/5_route.odb" ] || { echo "flow: no routed database $results/5_route.odb" >&2; exit 1; }

# Each corner in an openroad session of its own, with that corner's Liberty alone and its RC: the
# platform's extraction rules are nominal, and the kit's RC corners lie about 11 % either side of them,
# so slow (1.08 V, 125 C) takes the extracted RC 11 % up and fast (1.32 V, -40 C) 11 % down.
time_corner() {  # time_corner NAME LIBERTY RC_FACTOR
  local status=0
  mkdir -p "$out/timing/$1"
  (cd "$out/timing/$1" && KNOTROW_CORNER=$1 KNOTROW_LIB=$2 KNOTROW_RC_FACTOR=$3 KNOTROW_OUT="$out/timing/$1" \
    KNOTROW_ODB="$results/5_route.odb" KNOTROW_SDC="$root/flow/knotrow_ctrl.sdc" \
    KNOTROW_RCX_RULES="$platform/rcx_patterns.rules" \
    openroad -no_init -threads 2 -exit "$root/flow/time_corners.tcl") > "$out/timing_$1.log" 2>&1 || status=$?
  if [ "$status" -ne 0 ]; then
    echo "flow: timing at the $1 corner failed (exit $status); the end of $out/timing_$1.log:" >&2
    tail -n 20 "$out/timing_$1.log" >&2
    return 1
  fi
}
rm -rf "$out/timing"
time_corner slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.11
time_corner fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.89
# typical (1.2 V, 25 C, nominal RC): only the controls' launch, for the benches' 1.2 V corners
time_corner typ "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" 1.0

python3 benches/flow_measure.py --timing "$out/timing" --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log"

# the run's cost: wall time, and the CPU of every tool it ran (the children's user and system time)
times > "$out/times.txt"
cpu=$(tail -n 1 "$out/times.txt" | awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total }')
echo "flow: $SECONDS s wall, $cpu s CPU (see $out)" >&2
