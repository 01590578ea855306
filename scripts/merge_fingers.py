"""Merges the parallel fingers of a drawn block's extracted netlist into one device each
(merge_fingers.py [--one-finger PREFIX]... IN OUT).

Magic extracts every finger of a multi-finger device as a device of its own: the drawn decoder's 332 schematic
devices come out as 1,040. Fingers with the same drain, gate, source (either way round), body, model and length are
one device of as many fingers (ng): their widths add, and so do the junction areas and perimeters on each of their two
nets. Every other
line (capacitors, resistors, the .subckt and .ends) is kept as it is. The result is what the configuration simulates
(its cell's `extracted` key); signoff matches it against the schematic as it does its own extraction.

--one-finger PREFIX writes each merged device with a drain or source on a net whose name starts with PREFIX as one
finger of the fingers' total width (ng=1), every other device as its fingers. The macro's benches need it for the
decoder's NAND2 pull-down stacks (nand_s_*): with their ten 0.4 um fingers every memtest run at ss_cold stopped on
'timestep too small' (notes/decoder-narrow-fingers.md). One 4 um finger conducts more than ten of 0.4 um (the
narrow fingers' threshold is lost), so the option is an approximation the netlist's header states.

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


def merge(text, one_finger=()):
    """(merged netlist text, devices in, devices out); devices on a net starting with a prefix in one_finger are
    written as one finger."""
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
        if any(node.startswith(prefix) for node in (d, s) for prefix in one_finger):
            fingers = 1
        out.append(f"{group['name']} {d} {group['g']} {s} {group['b']} {group['model']} ad={ad * 1e12:.6g}p "
                   f"pd={pd * 1e6:.6g}u as={as_ * 1e12:.6g}p ps={ps * 1e6:.6g}u w={group['w'] * 1e6:.6g}u "
                   f"l={group['params']['l']} ng={fingers}" + (f" {others}" if others else ""))
    devices_in = sum(group["count"] for group in groups.values())
    return "\n".join(out) + "\n", devices_in, len(groups)


def main(argv):
    one_finger, paths = [], []
    words = list(argv)
    while words:
        word = words.pop(0)
        if word == "--one-finger":
            if not words or not words[0] or words[0].startswith("-"):
                print("merge_fingers: --one-finger needs a net prefix", file=sys.stderr)
                return 2
            one_finger.append(words.pop(0))
        elif word.startswith("-"):
            print(f"merge_fingers: unknown option {word}", file=sys.stderr)
            return 2
        else:
            paths.append(word)
    if len(paths) != 2:
        print("merge_fingers.py [--one-finger PREFIX]... IN OUT", file=sys.stderr)
        return 2
    try:
        text, before, after = merge(Path(paths[0]).read_text(), one_finger)
    except (OSError, Unreadable) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    joined = "".join(f"; the devices on nets {prefix}* as one finger of their total width (an approximation: their "
                     f"narrow fingers' threshold is not simulated)" for prefix in one_finger)
    Path(paths[1]).write_text(f"* {Path(paths[0]).name} with its parallel fingers merged by scripts/merge_fingers.py: "
                              f"{before} devices to {after}{joined}\n" + text)
    print(f"merge_fingers: {before} devices to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
