#!/usr/bin/env bash
# dont_use.sh MODULE NETLIST LIBERTY: the kit cells the flow may not use in MODULE's block: every cell of LIBERTY that
# MODULE (in the Verilog NETLIST) does not instantiate, but for the flow's own buffers (sg13g2_buf_*), delay cells,
# tie cells, fill and antenna diode. An unknown module or an empty list of its cells is an error.
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: dont_use.sh MODULE NETLIST LIBERTY" >&2; exit 2; }
used=$(awk -v m="$1" '$1 == "module" && index($2, m "(") == 1 { on = 1 } on && $1 ~ /^sg13g2_/ { print $1 }
  on && $1 == "endmodule" { exit }' "$2" | sort -u)
[ -n "$used" ] || { echo "dont_use.sh: no kit cell in module $1 of $2" >&2; exit 1; }
sed -n 's/^ *cell *( *"*\(sg13g2_[a-z0-9_]*\).*/\1/p' "$3" | sort -u |
  grep -v -x -F "$used" | grep -v -E '^sg13g2_(buf_|dlygate|tie|fill_|antennanp$)' | tr '\n' ' '
