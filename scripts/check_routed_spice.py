#!/usr/bin/env python3
"""Checks the routed controller's SPICE (build/ctrl_layout/knotrow_ctrl_routed.spice) against the netlist's.

  --reference  build/ctrl/knotrow_ctrl.spice, the controller from make ctrl's netlist
  --routed     the same subcircuit written from the routed blocks (scripts/ctrl_routed_netlist.tcl, ctrl_to_spice.py)
  --cells      the kit's standard-cell SPICE library: which node of each kit cell is its VDD
  --block      MODULE=ROUTED_VERILOG=RAIL, once a block: the routed netlist (ORFS's 6_final.v) of a module whose cells
               run on RAIL

Passes when the routed subcircuit has the reference's name, ports and port order, the same instances of every cell
that is no kit cell (the hand-drawn ones, node for node), and on each block's rail exactly the kit cells of that
block's routed netlist, type for type, with no kit cell on any other supply. Prints the counts; on a difference, or
a missing or garbled input, prints what differs and exits non-zero.
"""
import argparse
import os
import sys
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ctrl_layout_measure import ReportError, module_cells  # noqa: E402
from ctrl_to_spice import NetlistError, read_subckt_pins  # noqa: E402

TOP = "knotrow_ctrl"
KIT_PREFIX = "sg13g2_"


def read_subckt(path, name):
    """(ports, [(instance, nodes, cell type)]) of one .subckt in a SPICE file, '+' lines joined."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        raw = handle.read().splitlines()
    lines = []
    for line in raw:
        if line.startswith("+"):
            if not lines:
                raise ReportError(f"{path}: a continuation line before any statement")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ReportError(f"{path}: a .subckt inside {name}")
            if len(words) >= 2 and words[1] == name:
                if ports is not None:
                    raise ReportError(f"{path}: two .subckt {name}")
                ports, inside = words[2:], True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not head.startswith("x") or len(words) < 2:
            raise ReportError(f"{path}: {name} holds a line that is no subcircuit instance: {line!r}")
        instances.append((words[0], tuple(words[1:-1]), words[-1]))
    if ports is None:
        raise ReportError(f"{path}: no .subckt {name}")
    if inside:
        raise ReportError(f"{path}: .subckt {name} has no .ends")
    if not ports:
        raise ReportError(f"{path}: .subckt {name} has no ports")
    names = Counter(instance for instance, _, _ in instances)
    twice = sorted(instance for instance, count in names.items() if count > 1)
    if twice:
        raise ReportError(f"{path}: instance {twice[0]} twice in {name}")
    return ports, instances


def parse_block(text):
    parts = text.split("=")
    if len(parts) != 3 or not all(parts):
        raise ReportError(f"--block {text}: give MODULE=ROUTED_VERILOG=RAIL")
    return parts


def check(reference, routed, cells, blocks):
    """(figures, problems): figures as (name, value) pairs; problems a list of what differs."""
    ref_ports, ref_instances = read_subckt(reference, TOP)
    ports, instances = read_subckt(routed, TOP)
    try:
        kit_pins = read_subckt_pins(cells)
    except NetlistError as error:
        raise ReportError(str(error)) from None
    problems = []
    if ports != ref_ports:
        extra = [p for p in ports if p not in ref_ports]
        lost = [p for p in ref_ports if p not in ports]
        problems.append(f"ports differ from the reference's (not there: {' '.join(lost) or '-'}; "
                        f"new: {' '.join(extra) or '-'}; or in another order)")
    ref_other = sorted(i for i in ref_instances if not i[2].startswith(KIT_PREFIX))
    other = sorted(i for i in instances if not i[2].startswith(KIT_PREFIX))
    if other != ref_other:
        problems.append("the hand-drawn instances differ: reference "
                        + "; ".join(f"{n} {t}" for n, _, t in ref_other) + ", routed "
                        + ("; ".join(f"{n} {t}" for n, _, t in other) or "none"))
    rails = {}
    for module, path, rail in blocks:
        if rail in rails:
            raise ReportError(f"--block: two blocks on {rail}")
        rails[rail] = (module, Counter(module_cells(path, module).values()))
    on_rail = {rail: Counter() for rail in rails}
    elsewhere = Counter()
    for name, nodes, kind in instances:
        if not kind.startswith(KIT_PREFIX):
            continue
        pins = kit_pins.get(kind)
        if pins is None:
            raise ReportError(f"{routed}: {name}'s type {kind} is not in {cells}")
        if len(pins) != len(nodes) or "VDD" not in pins:
            raise ReportError(f"{routed}: {name} ({kind}) has {len(nodes)} nodes, the cell {len(pins)} pins")
        rail = nodes[pins.index("VDD")]
        if rail in on_rail:
            on_rail[rail][kind] += 1
        else:
            elsewhere[f"{kind} on {rail}"] += 1
    figures = [("ports", len(ports)), ("hand_drawn_instances", len(other))]
    for rail, (module, wanted) in rails.items():
        have = on_rail[rail]
        figures.append((f"{module}_cells", sum(have.values())))
        if have != wanted:
            lost, extra = wanted - have, have - wanted
            problems.append(f"{module} on {rail}: the routed netlist's cells "
                            + " ".join(f"{k} {n}" for k, n in sorted(lost.items())) + " not in the SPICE"
                            + (", and " + " ".join(f"{k} {n}" for k, n in sorted(extra.items())) + " more"
                               if extra else ""))
    if elsewhere:
        problems.append("kit cells on no block's rail: " + ", ".join(f"{k} {n}" for k, n in sorted(elsewhere.items())))
    figures.append(("kit_cells", sum(sum(c.values()) for c in on_rail.values()) + sum(elsewhere.values())))
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reference", required=True)
    parser.add_argument("--routed", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--block", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        figures, problems = check(args.reference, args.routed, args.cells, [parse_block(b) for b in args.block])
    except ReportError as error:
        print(f"check_routed_spice: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    for problem in problems:
        print(f"check_routed_spice: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
