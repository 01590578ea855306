#!/usr/bin/env bash
# The macro's Liberty view (make liberty): build/liberty/knotrow_macro_slow.lib and knotrow_macro_fast.lib, from the
# routed controller of build/flow, timed as the flow's corner timing times it (flow/liberty.tcl), then
# scripts/liberty_view.py. Runs scripts/flow.sh first when build/flow holds no routed database or one older than the
# flow's inputs. Prints the datasheet's timing figures (also in build/liberty/timing_CORNER.txt).
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
platform=$FLOW_HOME/platforms/ihp-sg13g2
flow=$root/build/flow
odb=$flow/orfs/results/ihp-sg13g2/knotrow_ctrl_std/base/5_route.odb
out=$root/build/liberty
# the macro's outline, the view's area (make macro)
lef=$root/build/macro/knotrow_macro.lef

for tool in openroad python3 git; do
  command -v "$tool" > /dev/null || { echo "liberty: $tool is not installed" >&2; exit 1; }
done

# the routed block: reused while it is newer than everything the flow reads
inputs=(rtl/knotrow_ctrl_std.sv rtl/knotrow_ctrl_wake.sv rtl/knotrow_ctrl_gated.sv flow/config.mk flow/knotrow_ctrl.sdc
        flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl flow/time_corners.tcl flow/launch.tcl flow/corner_rc.tcl scripts/flow.sh)
stale=""
if [ ! -f "$odb" ]; then stale="no routed database"
else
  for file in "${inputs[@]}"; do
    if [ "$file" -nt "$odb" ]; then stale="$file is newer than the routed database"; break; fi
  done
fi
if [ -n "$stale" ]; then
  echo "liberty: running the flow ($stale)" >&2
  env -u SIGNOFF_DIR bash scripts/flow.sh
fi
[ -f "$odb" ] || { echo "liberty: no routed database $odb" >&2; exit 1; }
[ -s "$lef" ] || { echo "liberty: no macro LEF $lef (make macro)" >&2; exit 1; }

commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain -- rtl flow scripts cells)" ] || commit="$commit with uncommitted changes"
label="make liberty on commit $commit, routed controller, STA"

rm -rf "$out"
mkdir -p "$out"
corner() {  # corner NAME LIBERTY RC_FACTOR
  local dir=$out/$1 mode status
  mkdir -p "$dir"
  for mode in none sdc; do
    status=0
    (cd "$dir" && KNOTROW_CORNER=$1 KNOTROW_LIB=$2 KNOTROW_RC_FACTOR=$3 KNOTROW_DERATE=$mode KNOTROW_OUT="$dir" \
      KNOTROW_ODB="$odb" KNOTROW_SDC="$root/flow/knotrow_ctrl.sdc" KNOTROW_RCX_RULES="$platform/rcx_patterns.rules" \
      openroad -no_init -threads 1 -exit "$root/flow/liberty.tcl") > "$dir/session_$mode.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ] || grep -q '^\[ERROR' "$dir/session_$mode.log"; then
      echo "liberty: the $1 corner's session ($mode) failed; the end of $dir/session_$mode.log:" >&2
      tail -n 20 "$dir/session_$mode.log" >&2
      return 1
    fi
  done
  python3 scripts/liberty_view.py --sdc flow/knotrow_ctrl.sdc --corner-dir "$dir" --out "$out/knotrow_macro_$1.lib" \
    --label "$label" --lib-name "$(basename "$2")" --table "$out/timing_$1.txt" --lef "$lef"
}
corner slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.11
corner fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.89
echo "liberty: $SECONDS s wall; $out/knotrow_macro_slow.lib, $out/knotrow_macro_fast.lib" >&2
