#!/usr/bin/env bash
# check_liberty.sh SLOW.lib FAST.lib [WORK]: the macro's Liberty views read back by OpenSTA (scripts/check_liberty.tcl).
# Exits 0 only when sta ran to its end and printed 'liberty_check: pass' with no failure.
set -uo pipefail
cd "$(dirname "$0")/.."
[ $# -ge 2 ] || { echo "usage: check_liberty.sh SLOW.lib FAST.lib [WORK]" >&2; exit 2; }
command -v sta > /dev/null || { echo "check_liberty: sta is not installed" >&2; exit 1; }
work=${3:-build/liberty/check}
mkdir -p "$work"
log=$work/check_liberty.log
status=0
KNOTROW_LIB_SLOW=$1 KNOTROW_LIB_FAST=$2 KNOTROW_MACRO_SPICE=cells/knotrow_macro.spice KNOTROW_WORK=$work \
  sta -no_init -no_splash -exit scripts/check_liberty.tcl > "$log" 2>&1 || status=$?
grep '^liberty_check:' "$log"
if [ "$status" -ne 0 ] || [ "$(tail -n 1 "$log")" != "liberty_check: pass" ] || grep -q 'liberty_check: FAIL' "$log"; then
  echo "check_liberty: failed (exit $status; see $log)" >&2
  tail -n 5 "$log" >&2
  exit 1
fi
