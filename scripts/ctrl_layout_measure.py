#!/usr/bin/env python3
"""Figures of one controller block laid out from the project's netlist (scripts/ctrl_layout.sh).

  --netlist    build/ctrl/knotrow_ctrl.v, the project's netlist (make ctrl); the block is its module --block
  --stat       build/ctrl/knotrow_ctrl_stat.txt, Yosys's stat of that netlist: the module's cell count and types
  --final      ORFS's routed netlist of the block (6_final.v), which leaves out the fill cells
  --timing     the block's corner timing (flow/blocks/time_block.tcl): slow/ and fast/ worst_slack.rpt,
               check_setup.rpt, unrouted.rpt, and slow/geometry.rpt (die, core, cell area, cell counts)
  --drc, --route-log   the detailed router's violation report and log
  --drc-db     KLayout's report database of the GDS (ORFS's make drc, the platform's minimal deck, 6_drc.lyrdb)
  --cost       'wall_s N' and 'cpu_s N' of the run
  --power      the block's supply net: its power pins must be that net's alone, its ground pins vss's

Prints the block's size and utilisation, its signal pins and those with no shape at the die's edge, whether its
power pins are named as its supply and vss (power_pins_named = 1), its cell counts against the netlist's, setup and hold slack at slow and
fast, route_violations (the router's violations plus unrouted nets), KLayout's DRC errors of the GDS on density rules
(a chip's, met by its fill) and on the others, the run's wall and core-minutes, and whether
the routed netlist holds every cell of the project's netlist, of its own type and under its own name or as the
clock tree's one copy NAME_N of it, or a tie cell as the flow's own (same_cells = 1), with the cells the flow added (fill, tie, buffers), each type's
count. A cell of the netlist missing or of another type in the routed one, or an added cell that is no fill, tie or
buffer, makes same_cells 0 and is listed. A missing or garbled
input is an error: the script exits non-zero and prints no figure.
"""
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from flow_measure import (ReportError, drc_violations, final_route_violations, read_text,  # noqa: E402
                          setup_clean, unrouted_nets, worst_slacks)

CORNERS = ("slow", "fast")
# what the flow adds: fill, tie cells, buffers (its repairs, the clock tree, hold), and their delay cells
ADDED_KINDS = (("fill", re.compile(r"^sg13g2_(fill_\d+|decap_\d+)$")),
               ("tie", re.compile(r"^sg13g2_tie(hi|lo)$")),
               ("buffer", re.compile(r"^sg13g2_(buf_\d+|dlygate\w+)$")))
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
STAT_HEADER = re.compile(r"^=== (.+?) ===\s*$")
STAT_CELLS = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$")
STAT_TYPE = re.compile(r"^\s*(\d+)\s+\S+\s+(sg13g2_\w+)\s*$")
GEOMETRY = {"die_um": 2, "core_um": 2, "cell_area_um2": 1}


def module_cells(path, module):
    """{instance name: cell type} of the kit cells in one module of a Verilog netlist."""
    text = read_text(path)
    match = re.search(rf"^module {re.escape(module)}\s*\(.*?^endmodule", text, re.S | re.M)
    if not match:
        raise ReportError(f"{path}: no module {module}")
    cells = {}
    for line in match.group(0).splitlines():
        found = INSTANCE.match(line)
        if found:
            kind, name = found.groups()
            name = name[1:] if name.startswith("\\") else name
            if name in cells:
                raise ReportError(f"{path}: instance {name} twice in {module}")
            cells[name] = kind
    if not cells:
        raise ReportError(f"{path}: no kit cell in module {module}")
    return cells


def stat_counts(path, module):
    """(cell count, Counter of types) of one module's section of Yosys's stat."""
    lines = read_text(path).splitlines()
    start = next((i for i, line in enumerate(lines) if (m := STAT_HEADER.match(line)) and m.group(1) == module), None)
    if start is None:
        raise ReportError(f"{path}: no section for {module}")
    total, types = None, Counter()
    for line in lines[start + 1:]:
        if STAT_HEADER.match(line):
            break
        if total is None and (m := STAT_CELLS.match(line)):
            total = int(m.group(1))
        elif total is not None and (m := STAT_TYPE.match(line)):
            types[m.group(2)] += int(m.group(1))
    if total is None:
        raise ReportError(f"{path}: no cell count for {module}")
    if sum(types.values()) != total:
        raise ReportError(f"{path}: {module}'s types add to {sum(types.values())}, its count is {total}")
    return total, types


def geometry(path):
    """{'die_um': (w, h), 'core_um': (w, h), 'cell_area_um2': a, 'cells': Counter} of flow/blocks/time_block.tcl's
    geometry report."""
    found, cells, pins = {}, Counter(), {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "pin" and len(words) >= 3 and words[2] in ("SIGNAL", "POWER", "GROUND", "CLOCK"):
                shapes = []
                for shape in " ".join(words[3:]).split(";"):
                    parts = shape.split()
                    if parts:
                        if len(parts) != 5:
                            raise ValueError
                        shapes.append((parts[0], *(float(v) for v in parts[1:])))
                if words[1] in pins:
                    raise ValueError
                pins[words[1]] = (words[2], shapes)
                continue
            if words[0] == "cell" and len(words) == 3:
                cells[words[1]] += int(words[2])
                continue
            if words[0] in GEOMETRY and len(words) == 1 + GEOMETRY[words[0]] and words[0] not in found:
                values = tuple(float(w) for w in words[1:])
                if min(values) <= 0:
                    raise ValueError
                found[words[0]] = values if len(values) > 1 else values[0]
                continue
        except ValueError:
            pass
        raise ReportError(f"{path}:{number}: unreadable line {line!r}")
    for name in GEOMETRY:
        if name not in found:
            raise ReportError(f"{path}: no {name} line")
    if not cells:
        raise ReportError(f"{path}: no cell lines")
    if not pins:
        raise ReportError(f"{path}: no pin lines")
    found["cells"] = cells
    found["pins"] = pins
    return found


def pin_figures(pins, width, height):
    """(signal pins, signal pins with no shape, or none at the die's edge, {'POWER': names, 'GROUND': names})."""
    edge_tol = 1e-3
    signal, off_edge, supplies = 0, [], {"POWER": [], "GROUND": []}
    for name, (use, shapes) in sorted(pins.items()):
        if use in supplies:
            supplies[use].append(name)
            continue
        signal += 1
        at_edge = any(x0 <= edge_tol or y0 <= edge_tol or x1 >= width - edge_tol or y1 >= height - edge_tol
                      for _, x0, y0, x1, y1 in shapes)
        if not at_edge:
            off_edge.append(name)
    return signal, off_edge, supplies


def cost(path):
    """(wall seconds, CPU seconds) from the run's cost file."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in ("wall_s", "cpu_s") or words[0] in values:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ReportError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if values[words[0]] < 0:
            raise ReportError(f"{path}:{number}: negative {words[0]}")
    if set(values) != {"wall_s", "cpu_s"}:
        raise ReportError(f"{path}: needs wall_s and cpu_s")
    return values["wall_s"], values["cpu_s"]


def klayout_drc(path):
    """(density errors, other errors, Counter of the other errors' rules) of a KLayout report database. A density or
    coverage rule (its description says so) is a chip's rule, met by the chip's fill; a block alone fails it."""
    text = read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{path}: not a report database (no categories or items)")
    density = set()
    rules = set()
    for category in root.find("categories").iter("category"):
        name, description = category.findtext("name"), category.findtext("description") or ""
        if not name:
            raise ReportError(f"{path}: a category with no name")
        rules.add(name)
        if re.search(r"density|coverage", description, re.I):
            density.add(name)
    if not rules:
        raise ReportError(f"{path}: no rules")
    found, other = 0, Counter()
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise ReportError(f"{path}: an error of an unknown rule {name!r}")
        if name in density:
            found += 1
        else:
            other[name] += 1
    return found, sum(other.values()), other


def compare(project, routed):
    """(kept, renamed, changed, missing, added): the netlist's instances in the routed one under the same name and
    type; those there under a new name of the same type ({name: routed name}: the clock tree's repair_clock_inverters
    replaces a clock inverter NAME by its copy NAME_N beside its flops, one copy here, and the floorplan's
    repair_tie_fanout a tie cell by one of its own); those of another type there
    ({name: (project type, routed type)}); those gone; and the routed netlist's other cells, {kind: Counter of types},
    kind fill, tie, buffer or other."""
    kept = sum(1 for name, kind in project.items() if routed.get(name) == kind)
    changed = {name: (kind, routed[name]) for name, kind in project.items() if name in routed and routed[name] != kind}
    renamed, missing = {}, []
    for name in sorted(name for name in project if name not in routed):
        copies = [other for other, kind in routed.items() if other not in project and kind == project[name]
                  and other.startswith(name + "_") and other[len(name) + 1:].isdigit()]
        if len(copies) == 1:
            renamed[name] = copies[0]
        else:
            missing.append(name)
    # a tie cell of the netlist that the flow's repair_tie_fanout replaced by one of its own, of the same type
    for name in list(missing):
        if not ADDED_KINDS[1][1].match(project[name]):
            continue
        spare = sorted(other for other, kind in routed.items() if other not in project and kind == project[name]
                       and other not in renamed.values())
        if spare:
            renamed[name] = spare[0]
            missing.remove(name)
    added = {"fill": Counter(), "tie": Counter(), "buffer": Counter(), "other": Counter()}
    for name, kind in routed.items():
        if name in project or name in renamed.values():
            continue
        label = next((label for label, pattern in ADDED_KINDS if pattern.match(kind)), "other")
        added[label][kind] += 1
    return kept, renamed, changed, missing, added


def figures(args):
    project = module_cells(args.netlist, args.block)
    stat_total, stat_types = stat_counts(args.stat, args.block)
    if Counter(project.values()) != stat_types:
        raise ReportError(f"{args.netlist} and {args.stat} disagree on {args.block}'s cells")
    routed = module_cells(args.final, args.block)
    result = []
    shape = geometry(os.path.join(args.timing, "slow", "geometry.rpt"))
    # the routed netlist leaves out fill (no logic): its other cells must be the database's
    fill_cells = Counter({kind: n for kind, n in shape["cells"].items() if ADDED_KINDS[0][1].match(kind)})
    if Counter(routed.values()) != shape["cells"] - fill_cells:
        raise ReportError(f"{args.final} and the routed database's cell counts disagree")
    die_w, die_h = shape["die_um"]
    core_w, core_h = shape["core_um"]
    result += [("die_width_um", die_w), ("die_height_um", die_h), ("die_area_um2", die_w * die_h),
               ("core_area_um2", core_w * core_h), ("cell_area_um2", shape["cell_area_um2"]),
               ("utilisation_pct", 100.0 * shape["cell_area_um2"] / (core_w * core_h))]
    signal, off_edge, supplies = pin_figures(shape["pins"], die_w, die_h)
    named = int(supplies["POWER"] == [args.power] and supplies["GROUND"] == ["vss"])
    result += [("signal_pins", signal), ("signal_pins_off_edge", len(off_edge)), ("power_pins_named", named)]
    kept, renamed, changed, missing, added = compare(project, routed)
    added["fill"] += fill_cells
    fill = sum(fill_cells.values())
    result += [("netlist_cells", stat_total), ("routed_cells", len(routed) + fill), ("routed_cells_less_fill", len(routed)),
               ("netlist_cells_kept", kept), ("netlist_cells_renamed", len(renamed)), ("netlist_cells_changed", len(changed)),
               ("netlist_cells_missing", len(missing))]
    for label in ("fill", "tie", "buffer", "other"):
        result.append((f"added_{label}", sum(added[label].values())))
    same = int(not changed and not missing and not added["other"])
    result.append(("same_cells", same))
    for corner in CORNERS:
        setup_clean(os.path.join(args.timing, corner, "check_setup.rpt"))
        slacks = worst_slacks(os.path.join(args.timing, corner, "worst_slack.rpt"))
        result += [(f"setup_slack_{corner}_ns", slacks["max"]), (f"hold_slack_{corner}_ns", slacks["min"])]
    drc = drc_violations(args.drc)
    logged = final_route_violations(args.route_log)
    if drc != logged:
        raise ReportError(f"{args.drc} lists {drc} violations, {args.route_log} ends on {logged}")
    result.append(("route_violations", drc + unrouted_nets(os.path.join(args.timing, "slow", "unrouted.rpt"))))
    density, drc_other, drc_rules = klayout_drc(args.drc_db)
    result += [("drc_density_errors", density), ("drc_other_errors", drc_other)]
    wall, cpu = cost(args.cost)
    result += [("wall_s", wall), ("core_minutes", cpu / 60.0)]
    notes = [f"power pins {' '.join(supplies['POWER']) or '-'}, ground pins {' '.join(supplies['GROUND']) or '-'}"]
    notes += [f"pin off the edge {name}" for name in off_edge]
    for label in ("fill", "tie", "buffer", "other"):
        for kind, count in sorted(added[label].items()):
            notes.append(f"added {label} {kind} {count}")
    notes += [f"drc {rule} {count}" for rule, count in sorted(drc_rules.items())]
    for name, now in sorted(renamed.items()):
        notes.append(f"renamed {name} {project[name]} -> {now}")
    for name, (was, now) in sorted(changed.items()):
        notes.append(f"changed {name} {was} -> {now}")
    for name in missing:
        notes.append(f"missing {name} {project[name]}")
    return result, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for name in ("--block", "--power", "--netlist", "--stat", "--final", "--timing", "--drc", "--route-log", "--drc-db", "--cost"):
        parser.add_argument(name, required=True)
    args = parser.parse_args(argv)
    try:
        result, notes = figures(args)
    except ReportError as error:
        print(f"ctrl_layout_measure: {error}", file=sys.stderr)
        return 1
    print(f"block = {args.block}")
    for name, value in result:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for line in notes:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
