"""Bitline capacitance of the column in the netlist that signoff simulates (column_caps.py [NETLIST], by default
$SIGNOFF_NETLIST): every capacitor of .subckt knotrow_column with one end on bl, resp. blb, summed (a capacitor
between bl and blb counts on both), and the mismatch of the two. On the extracted column these are Magic's wire and
junction capacitances; on the schematic only its estimated wire loads.

Fails on a netlist with no knotrow_column, no capacitor on bl or on blb, or a line of the column it cannot read."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_cards  # noqa: E402

COLUMN = "knotrow_column"
LINES = ("bl", "blb")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a SPICE number: mantissa, exponent, scale (meg before m), then at most the unit F (9f, 0.15fF, 2e-16)
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class Unreadable(Exception):
    pass


def farads(word, line):
    match = VALUE.fullmatch(word)
    if not match:
        raise Unreadable(f"cannot read the value in '{line[:80]}'")
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise Unreadable(f"no capacitance in '{line[:80]}'")
    return value


def cards(text):
    """Whole lines, continuations joined, comments dropped (spice_cards.py)."""
    return spice_cards.cards(text, Unreadable)


def column_lines(text):
    """The element lines of .subckt knotrow_column; of the first, if it is defined again (ngspice simulates that one)."""
    lines, inside, found = [], False, 0
    for line in cards(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == COLUMN:
            inside, found = True, found + 1
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside and found == 1 and words[0][0] != ".":
            lines.append(line)
    if not found or inside:
        raise Unreadable(f"the netlist has no .subckt {COLUMN}" if not found else f".subckt {COLUMN} has no .ends")
    return lines


def on_net(node, net):
    """The net itself, or one of its pieces NET__n (resistance extraction)."""
    return node == net or node.startswith(net + "__")


def bitline_caps(text):
    """({bl, blb, coupling}: farads) of the column."""
    found = {net: 0.0 for net in LINES} | {"coupling": 0.0}
    counted = {net: 0 for net in LINES}
    for line in column_lines(text):
        words = line.split()
        if not re.fullmatch(r"[a-z]\S*", words[0], re.I):
            raise Unreadable(f"cannot read '{line[:80]}'")
        if words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise Unreadable(f"cannot read the capacitor '{line[:80]}' (name, two nodes, value)")
        a, b, value = words[1].lower(), words[2].lower(), farads(words[3], line)
        for net in LINES:
            if on_net(a, net) or on_net(b, net):
                found[net] += value
                counted[net] += 1
        if {a, b} == set(LINES):
            found["coupling"] += value
    if missing := [net for net in LINES if not counted[net]]:
        raise Unreadable(f"no capacitor of {COLUMN} is on {' or '.join(missing)}")
    return found


def figures(text):
    caps = bitline_caps(text)
    bl, blb = caps["bl"] * 1e15, caps["blb"] * 1e15
    if bl + blb <= 0:
        raise Unreadable("bl and blb carry no capacitance")
    return {"bl_ff": bl, "blb_ff": blb, "mismatch_pct": 100 * abs(bl - blb) / ((bl + blb) / 2),
            "coupling_ff": caps["coupling"] * 1e15}


def main(argv):
    if len(argv) > 1:
        print("column_caps.py [NETLIST]", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("column_caps: no netlist given and $SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        found = figures(Path(path).read_text(errors="replace"))
    except (OSError, Unreadable) as error:
        print(f"column_caps: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
