"""Merges the parallel fingers of a drawn block's extracted netlist into one device each (merge_fingers.py IN OUT).

Magic extracts every finger of a multi-finger device as a device of its own: the drawn decoder's 332 schematic
devices come out as 1,040. Fingers with the same drain, gate, source (either way round), body, model and length are
one device of as many fingers (ng): their widths add, and so do the junction areas and perimeters on each of their two
nets. Every other
line (capacitors, resistors, the .subckt and .ends) is kept as it is. The result is what the configuration simulates
(its cell's `extracted` key); signoff matches it against the schematic as it does its own extraction.

Fails on a device line it cannot read (nodes, model, w, l, ad, as, pd, ps) or a netlist with no .subckt."""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$", re.I)


class Unreadable(Exception):
    pass


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise Unreadable(f"cannot read '{text}' in '{line[:80]}'")
    return float(match[1]) * SCALE[match[2].lower()]


def parameters(text, line):
    found = {}
    for word in text.split():
        if "=" not in word:
            raise Unreadable(f"cannot read '{word}' in '{line[:80]}'")
        key, _, raw = word.partition("=")
        found[key.lower()] = raw
    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in found]
    if missing:
        raise Unreadable(f"no {', '.join(missing)} on '{line[:80]}'")
    return found


def merge(text):
    """(merged netlist text, devices in, devices out)."""
    lines, groups, order = [], {}, []
    subckt = False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            subckt = True
        match = DEVICE.match(line)
        if not match or not subckt:
            if line[:1] in "Xx" and subckt:
                raise Unreadable(f"cannot read the device '{line[:80]}'")
            lines.append(("line", line))
            continue
        name, d, g, s, b, model, rest = match.groups()
        found = parameters(rest, line)
        key = (min(d, s), max(d, s), g, b, model.lower(), found["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "params": found,
                           "w": 0.0, "area": {d: 0.0, s: 0.0}, "perimeter": {d: 0.0, s: 0.0}, "count": 0}
            order.append(key)
            lines.append(("device", key))
        group = groups[key]
        group["w"] += value(found["w"], line)
        for node, area, perimeter in ((d, "ad", "pd"), (s, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + value(found[area], line)
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + value(found[perimeter], line)
        group["count"] += 1
    if not subckt:
        raise Unreadable("the netlist has no .subckt")
    out = []
    for kind, item in lines:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        d, s = group["d"], group["s"]
        if d == s:
            # a device with both ends on one net: its areas were summed on that net twice over
            ad = as_ = group["area"][d] / 2
            pd = ps = group["perimeter"][d] / 2
        else:
            ad, as_ = group["area"][d], group["area"][s]
            pd, ps = group["perimeter"][d], group["perimeter"][s]
        others = " ".join(f"{k}={v}" for k, v in group["params"].items()
                          if k not in ("w", "ad", "as", "pd", "ps", "l", "ng"))
        # w is the fingers' sum and ng their count: the kit's model takes each finger as w / ng wide, so the narrow
        # fingers' own threshold and mobility stand (one 4 um device is not ten 0.4 um ones)
        fingers = group["count"] * int(group["params"].get("ng", "1"))
        out.append(f"{group['name']} {d} {group['g']} {s} {group['b']} {group['model']} ad={ad * 1e12:.6g}p "
                   f"pd={pd * 1e6:.6g}u as={as_ * 1e12:.6g}p ps={ps * 1e6:.6g}u w={group['w'] * 1e6:.6g}u "
                   f"l={group['params']['l']} ng={fingers}" + (f" {others}" if others else ""))
    devices_in = sum(group["count"] for group in groups.values())
    return "\n".join(out) + "\n", devices_in, len(groups)


def main(argv):
    if len(argv) != 2:
        print("merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    try:
        text, before, after = merge(Path(argv[0]).read_text())
    except (OSError, Unreadable) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(f"* {Path(argv[0]).name} with its parallel fingers merged by scripts/merge_fingers.py: "
                             f"{before} devices to {after}\n" + text)
    print(f"merge_fingers: {before} devices to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
