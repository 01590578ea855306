"""Bitline capacitance of each column of the extracted array in the netlist that signoff simulates (array_caps.py
[NETLIST], by default $SIGNOFF_NETLIST): every capacitor of .subckt knotrow_array with one end on a column's bl,
resp. blb, summed (the couplings to the neighbouring columns counted in each line's total), and the largest
imbalance |C(bl) - C(blb)| / C(bl) over the 16 columns. Column c's lines are the nets xcol<c>_bl and xcol<c>_blb of
the flat extraction (layout/knotrow_array.tcl names the columns' instances xcol0 to xcol15).

Fails on a netlist with no knotrow_array, a column with no capacitor on either line, or a line it cannot read."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column_caps import Unreadable, cards, farads, on_net  # noqa: E402

ARRAY = "knotrow_array"
COLUMNS = 16


def lines_of(column):
    return f"xcol{column}_bl", f"xcol{column}_blb"


def array_lines(text):
    """The element lines of the first .subckt knotrow_array (the one ngspice simulates)."""
    lines, inside, found = [], False, 0
    for line in cards(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == ARRAY:
            inside, found = True, found + 1
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside and found == 1 and words[0][0] != ".":
            lines.append(line)
    if not found or inside:
        raise Unreadable(f"the netlist has no .subckt {ARRAY}" if not found else f".subckt {ARRAY} has no .ends")
    return lines


def net_of(node, nets):
    """The net of nets that node is, or one of its pieces NET__n, else None."""
    return next((net for net in nets if on_net(node, net)), None)


def bitline_caps(text):
    """({net: farads} of every column's bl and blb, {(net, net): farads} of the capacitors between two of them)."""
    nets = [net for c in range(COLUMNS) for net in lines_of(c)]
    total = dict.fromkeys(nets, 0.0)
    counted = dict.fromkeys(nets, 0)
    between = {}
    for line in array_lines(text):
        words = line.split()
        if not re.fullmatch(r"[a-z]\S*", words[0], re.I):
            raise Unreadable(f"cannot read '{line[:80]}'")
        if words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise Unreadable(f"cannot read the capacitor '{line[:80]}' (name, two nodes, value)")
        a, b, value = net_of(words[1].lower(), nets), net_of(words[2].lower(), nets), farads(words[3], line)
        for net in {a, b} - {None}:
            total[net] += value
            counted[net] += 1
        if a and b and a != b:
            key = tuple(sorted((a, b)))
            between[key] = between.get(key, 0.0) + value
    if missing := [net for net in nets if not counted[net]]:
        raise Unreadable(f"no capacitor of {ARRAY} is on {', '.join(missing[:4])}")
    return total, between


def figures(text):
    total, between = bitline_caps(text)
    found, worst = {}, 0.0
    for c in range(COLUMNS):
        bl, blb = (total[net] * 1e15 for net in lines_of(c))
        if bl <= 0:
            raise Unreadable(f"column {c}'s bl carries no capacitance")
        found[f"bl_{c}_ff"], found[f"blb_{c}_ff"] = bl, blb
        worst = max(worst, 100 * abs(bl - blb) / bl)
    # blb of column c against bl of column c + 1, across the vddv strap they share
    neighbour = [between.get(tuple(sorted((lines_of(c)[1], lines_of(c + 1)[0]))), 0.0) * 1e15
                 for c in range(COLUMNS - 1)]
    return {"bitline_imbalance_pct": worst,
            "first_bl_minus_blb_ff": found["bl_0_ff"] - found["blb_0_ff"],
            "last_bl_minus_blb_ff": found[f"bl_{COLUMNS - 1}_ff"] - found[f"blb_{COLUMNS - 1}_ff"],
            "neighbour_coupling_max_ff": max(neighbour), **found}


def main(argv):
    if len(argv) > 1:
        print("array_caps.py [NETLIST]", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("array_caps: no netlist given and $SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        found = figures(Path(path).read_text(errors="replace"))
    except (OSError, Unreadable) as error:
        print(f"array_caps: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
