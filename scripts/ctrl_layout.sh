#!/usr/bin/env bash
# The controller's kit-cell part laid out from the project's own netlist (build/ctrl/knotrow_ctrl.v, make ctrl), one
# block a supply, through the stock OpenROAD flow (ORFS, ihp-sg13g2) to its GDS and LEF abstract:
# knotrow_ctrl_gated on vddl (flow/blocks/gated.mk) and knotrow_ctrl_wake on vdda (flow/blocks/wake.mk). Each routed
# block's GDS is checked by KLayout with the platform's minimal deck (ORFS's make drc), the block is timed at the slow
# and fast corners with the 5 % derate as `make flow` times the flat block, and scripts/ctrl_layout_measure.py prints
# its figures. Usage: scripts/ctrl_layout.sh [gated] [wake] (default both).
# Works in build/ctrl_layout/BLOCK; the GDS and LEF are copied to build/ctrl_layout/BLOCK.gds and .lef, each pin's
# layer and rectangle written to BLOCK_pins.txt. With both blocks routed, scripts/ctrl_routed_spice.sh writes the
# controller's SPICE with them as routed (build/ctrl_layout/knotrow_ctrl_routed.spice).
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
platform=$FLOW_HOME/platforms/ihp-sg13g2
out=$root/build/ctrl_layout
netlist=$root/build/ctrl/knotrow_ctrl.v
stat=$root/build/ctrl/knotrow_ctrl_stat.txt
blocks=("$@")
[ ${#blocks[@]} -gt 0 ] || blocks=(gated wake)

for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || { echo "ctrl_layout: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "ctrl_layout: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
[ -s "$netlist" ] && [ -s "$stat" ] || { echo "ctrl_layout: no $netlist or $stat (make ctrl)" >&2; exit 1; }
mkdir -p "$out"

# the CPU seconds (user and system) of every finished child of this shell, from bash's times written to a file
# (times in a command substitution would count the subshell's children only)
children_cpu() {
  tail -n 1 "$1" | awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.2f", total }'
}

time_corner() {  # time_corner DIR NAME LIBERTY RC_FACTOR ODB SDC
  local status=0
  mkdir -p "$1/timing/$2"
  (cd "$1/timing/$2" && KNOTROW_CORNER=$2 KNOTROW_LIB=$3 KNOTROW_RC_FACTOR=$4 KNOTROW_OUT="$1/timing/$2" \
    KNOTROW_ODB=$5 KNOTROW_SDC=$6 KNOTROW_RCX_RULES="$platform/rcx_patterns.rules" \
    openroad -no_init -threads 2 -exit "$root/flow/blocks/time_block.tcl") > "$1/timing_$2.log" 2>&1 || status=$?
  if [ "$status" -ne 0 ]; then
    echo "ctrl_layout: timing at the $2 corner failed (exit $status); the end of $1/timing_$2.log:" >&2
    tail -n 20 "$1/timing_$2.log" >&2
    return 1
  fi
}

for block in "${blocks[@]}"; do
  case $block in
    gated) design=knotrow_ctrl_gated power=vddl ;;
    wake) design=knotrow_ctrl_wake power=vdda ;;
    *) echo "ctrl_layout: no block $block (gated or wake)" >&2; exit 1 ;;
  esac
  dir=$out/$block
  # a fresh run each time, HOME inside it (ORFS's tools write caches there)
  rm -rf "$dir"
  mkdir -p "$dir/orfs" "$dir/home"
  start=$(date +%s.%N)
  times > "$dir/times_start.txt"
  status=0
  (cd "$dir/orfs" && HOME=$dir/home make -f "$FLOW_HOME/Makefile" --no-print-directory \
     FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/blocks/$block.mk" WORK_HOME="$dir/orfs" NUM_CORES=2 \
     OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" generate_abstract drc) \
     > "$dir/orfs.log" 2>&1 || status=$?
  if [ "$status" -ne 0 ]; then
    echo "ctrl_layout: the ORFS flow of $design failed (exit $status); the end of $dir/orfs.log:" >&2
    tail -n 30 "$dir/orfs.log" >&2
    exit 1
  fi
  results=$dir/orfs/results/ihp-sg13g2/$design/base
  reports=$dir/orfs/reports/ihp-sg13g2/$design/base
  logs=$dir/orfs/logs/ihp-sg13g2/$design/base
  for f in $results/6_final.odb $results/6_final.gds $results/6_final.v $results/$design.lef $reports/6_drc.lyrdb; do
    [ -s "$f" ] || { echo "ctrl_layout: no $f" >&2; exit 1; }
  done
  sdc=$root/flow/blocks/$design.sdc
  time_corner "$dir" slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.11 "$results/6_final.odb" "$sdc"
  time_corner "$dir" fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.89 "$results/6_final.odb" "$sdc"
  cp "$results/6_final.gds" "$out/$design.gds"
  cp "$results/$design.lef" "$out/$design.lef"
  # each pin as placed in the routed block, 'pin NAME LAYER x0 y0 x1 y1' (um, the block's own), from its geometry
  awk '$1 == "pin" { n = split($0, part, " ; "); for (i = 1; i <= n; i++) { split(part[i], w, " ")
         if (i == 1) { name = w[2]; shape = w[4] " " w[5] " " w[6] " " w[7] " " w[8] } else shape = part[i]
         print "pin " name " " shape } }' "$dir/timing/slow/geometry.rpt" > "$out/${design}_pins.txt"
  # pins fixed by the floorplan's IO constraints (their 'pin' lines in its log) must be where it put them
  if grep -q '^pin ' "$logs/2_1_floorplan.log"; then
    if ! diff <(grep '^pin ' "$logs/2_1_floorplan.log" | sort) <(grep -v -E '^pin (vss|'"$power"') ' "$out/${design}_pins.txt" | sort) \
        > "$dir/pins.diff"; then
      echo "ctrl_layout: $design's pins are not where its IO constraints put them ($dir/pins.diff)" >&2
      exit 1
    fi
  fi
  end=$(date +%s.%N)
  # the run's cost: wall time, and the CPU of every tool it ran (its children's user and system time)
  times > "$dir/times_end.txt"
  awk -v s="$start" -v e="$end" -v a="$(children_cpu "$dir/times_start.txt")" -v b="$(children_cpu "$dir/times_end.txt")" \
    'BEGIN { printf "wall_s %.1f\ncpu_s %.1f\n", e - s, b - a }' > "$dir/cost.txt"
  python3 scripts/ctrl_layout_measure.py --block "$design" --netlist "$netlist" --stat "$stat" \
    --power "$power" --final "$results/6_final.v" --timing "$dir/timing" --drc "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" --drc-db "$reports/6_drc.lyrdb" --cost "$dir/cost.txt" | tee "$dir/figures.txt"
done

# both blocks routed: the controller's SPICE with them as routed, for the macro's LVS
if [ -s "$out/gated/orfs/results/ihp-sg13g2/knotrow_ctrl_gated/base/6_final.v" ] && \
   [ -s "$out/wake/orfs/results/ihp-sg13g2/knotrow_ctrl_wake/base/6_final.v" ]; then
  bash scripts/ctrl_routed_spice.sh
fi
