#!/usr/bin/env python3
"""Yosys JSON netlist of kit standard cells -> one SPICE subcircuit for ngspice.
Cell pin orders come from the .subckt lines of the kit (and of hand-drawn cells kept as black boxes); a kit cell's VDD
goes on its module's rail, VSS on vss, and a hand-drawn cell's pin named as a supply of the subcircuit on that supply."""

import argparse
import json
import os
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


def read_subckt_pins(path):
    """Pin order of every .subckt in a SPICE library, with '+' continuation lines joined."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read cell library {path}: {e.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [p for p in fields[2:] if "=" not in p]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def plain_name(name, lead="n"):
    """Lower-case identifier: bus bit x[i] -> x_i; no backslash, brackets, dots or slashes."""
    name = name.lstrip("\\").lower()
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^a-z0-9_]", "_", name)
    name = re.sub(r"_+", "_", name)
    if not name or not name[0].isalpha():
        name = lead + name
    return name


def bit_names(bits, offset=0, upto=False):
    """Index of each bit of a vector, LSB first as Yosys lists them."""
    width = len(bits)
    return [offset + (width - 1 - i if upto else i) for i in range(width)]


def load_top(path, top_name):
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        raise NetlistError(f"cannot read netlist {path}: {e.strerror}")
    except json.JSONDecodeError as e:
        raise NetlistError(f"{path} is not valid JSON: {e}")
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} has no modules")
    if top_name:
        if top_name not in modules:
            raise NetlistError(f"module {top_name} not in {path}")
        return top_name, modules[top_name], modules
    tops = [n for n, m in modules.items() if int(str(m.get("attributes", {}).get("top", "0")), 2)]
    if len(tops) != 1:
        raise NetlistError(f"{path}: expected one top module, found {len(tops)}; give --top")
    return tops[0], modules[tops[0]], modules


def is_design_module(modules, ctype):
    """A module of the design (synthesised with the hierarchy kept), not a library cell's black box."""
    info = modules.get(ctype)
    if not isinstance(info, dict) or "cells" not in info:
        return False
    return not int(str(info.get("attributes", {}).get("blackbox", "0")), 2)


def read_cell_libraries(paths):
    """Pin orders of the .subckt lines of every library; a cell in two of them is an error."""
    pins = {}
    for path in paths:
        for name, cell_pins in read_subckt_pins(path).items():
            if name in pins:
                raise NetlistError(f"cell {name} has a .subckt in two libraries (the second in {path})")
            pins[name] = cell_pins
    return pins


def convert(json_path, cells_path, top_name=None, rails=None, supply="vdd", bus_brackets=False):
    """Flattens the top module into (top, port nets, [(instance, nodes, cell type)]). A submodule's cells are named
    and their internal nets prefixed by the instance path; rails maps a module's name to the supply net its cells
    (and those of the modules below it) run on, in place of vdd. A vector port's bits are NAME_i, or with
    bus_brackets NAME[i], as a routed block's pin labels read."""
    top, module, modules = load_top(json_path, top_name)
    cell_pins = read_cell_libraries([cells_path] if isinstance(cells_path, str) else cells_path)
    rails = dict(rails or {})
    for name, rail in rails.items():
        if not is_design_module(modules, name):
            raise NetlistError(f"--rail {name}={rail}: no module {name} in {json_path}")
        if rail in (supply, "vss"):
            raise NetlistError(f"--rail {name}={rail}: {rail} is already a supply of the top")
    supply_nets = {supply, "vss"} | set(rails.values())
    used = set(supply_nets)
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no '{key}'")

    net_of_bit = {}
    port_nets = []
    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        base = plain_name(port)
        if len(bits) == 1 and not info.get("offset"):
            names = [base]
        else:
            form = "{}[{}]" if bus_brackets else "{}_{}"
            names = [form.format(base, i) for i in bit_names(bits, info.get("offset", 0), info.get("upto", 0))]
        for bit, name in zip(bits, names):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to constant '{bit}'")
            if bit in net_of_bit:
                raise NetlistError(f"ports {net_of_bit[bit]} and {name} are one net: buffer the feed-through")
            if name in used:
                raise NetlistError(f"port net name {name} is used twice")
            net_of_bit[bit] = name
            used.add(name)
            port_nets.append(name)

    instances = []

    def flatten(mod_name, mod, net_of_bit, prefix, module_supply):
        # internal nets: the shortest visible Yosys name of each bit, else n<bit>, after the instance path
        visible_name = {}
        for name, info in sorted(mod.get("netnames", {}).items()):
            if info.get("hide_name", 0):
                continue
            bits = info.get("bits", [])
            for i, bit in zip(bit_names(bits, info.get("offset", 0), info.get("upto", 0)), bits):
                if not isinstance(bit, int) or bit in net_of_bit:
                    continue
                plain = plain_name(name) if len(bits) == 1 else f"{plain_name(name)}_{i}"
                if bit not in visible_name or (len(plain), plain) < (len(visible_name[bit]), visible_name[bit]):
                    visible_name[bit] = plain

        def net(bit):
            if not isinstance(bit, int):
                raise NetlistError(f"constant '{bit}' on a cell pin: map constants to tie cells")
            if bit not in net_of_bit:
                name = prefix + visible_name.get(bit, f"n{bit}")
                if name in used:
                    name = f"{name}_n{bit}"
                net_of_bit[bit] = name
                used.add(name)
            return net_of_bit[bit]

        for cell_name, cell in sorted(mod.get("cells", {}).items()):
            ctype = str(cell.get("type", "")).lstrip("\\")
            conns = cell.get("connections", {})
            if is_design_module(modules, ctype):
                child = modules[ctype]
                child_nets = {}
                for port, info in child.get("ports", {}).items():
                    bits = conns.get(port)
                    if bits is None or len(bits) != len(info.get("bits", [])):
                        raise NetlistError(f"instance {prefix}{cell_name} ({ctype}): port {port} not fully connected")
                    for child_bit, bit in zip(info["bits"], bits):
                        name = net(bit)
                        if child_nets.get(child_bit, name) != name:
                            raise NetlistError(f"module {ctype}: ports {child_nets[child_bit]} and {name} are one net")
                        child_nets[child_bit] = name
                flatten(ctype, child, child_nets, f"{prefix}{plain_name(cell_name)}_", rails.get(ctype, module_supply))
                continue
            if ctype not in cell_pins:
                raise NetlistError(f"cell {cell_name}: type {ctype or '?'} has no .subckt in {cells_path}")
            dirs = cell.get("port_directions") or modules.get(ctype, {}).get("ports", {})
            pins = cell_pins[ctype]
            for pin in conns:
                if pin not in pins:
                    raise NetlistError(f"cell {cell_name} ({ctype}): pin {pin} is not a port of the .subckt")
            inst = "X" + prefix + plain_name(cell_name, lead="")
            nodes = []
            for pin in pins:
                if pin in SUPPLY_PINS or pin in supply_nets:
                    if pin in conns:
                        raise NetlistError(f"cell {cell_name} ({ctype}): supply pin {pin} is wired in the netlist")
                    nodes.append(module_supply if SUPPLY_PINS.get(pin) == "vdd" else SUPPLY_PINS.get(pin, pin))
                    continue
                bits = conns.get(pin)
                if bits is None:
                    direction = dirs.get(pin)
                    if isinstance(direction, dict):
                        direction = direction.get("direction")
                    if direction != "output":
                        raise NetlistError(f"cell {cell_name} ({ctype}): input pin {pin} is not connected")
                    name = prefix + plain_name(f"nc_{cell_name}_{pin}")
                    used.add(name)
                    nodes.append(name)
                    continue
                if len(bits) != 1:
                    raise NetlistError(f"cell {cell_name} ({ctype}): pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            instances.append((inst, nodes, ctype))

    flatten(top, module, net_of_bit, "", supply)
    supplies = [supply] + sorted(set(rails.values()), key=list(rails.values()).index) + ["vss"]
    return top, port_nets, instances, supplies


def wrap(words, first):
    lines, line = [], first
    for w in words:
        if len(line) + 1 + len(w) > LINE_WIDTH:
            lines.append(line)
            line = "+"
        line += " " + w
    lines.append(line)
    return lines


def write_spice(path, json_path, top, port_nets, instances, supplies=("vdd", "vss"), rails=None):
    out = [
        f"* {top}: kit standard cells, generated by scripts/ctrl_to_spice.py from {os.path.basename(json_path)}",
        "* Do not edit: regenerate from the RTL.",
    ]
    for name, rail in (rails or {}).items():
        out.append(f"* the cells of module {name} run on {rail}, the others on {supplies[0]}")
    out += wrap(port_nets + list(supplies), f".subckt {top}")
    for inst, nodes, ctype in instances:
        out += wrap(nodes + [ctype], inst)
    out.append(f".ends {top}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def main(argv=None):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    default_cells = os.path.join(pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys JSON netlist")
    ap.add_argument("output", help="SPICE file to write")
    ap.add_argument("--cells", action="append", default=[], help="a .subckt library: the kit's standard cells "
                    "(the default), hand-drawn cells; repeatable")
    ap.add_argument("--supply", default="vdd", help="the subcircuit's main supply (default vdd)")
    ap.add_argument("--top", help="top module (default: the one Yosys marked top)")
    ap.add_argument("--bus-brackets", action="store_true", help="a vector port's bits as NAME[i], the pin labels of "
                    "a routed block's layout (default NAME_i)")
    ap.add_argument("--rail", action="append", default=[], metavar="MODULE=NET",
                    help="run the cells of MODULE on supply NET (a pin of the subcircuit after the main supply); repeatable")
    args = ap.parse_args(argv)
    try:
        rails = {}
        for item in args.rail:
            name, sep, rail = item.partition("=")
            if not sep or not name or not re.fullmatch(r"[a-z][a-z0-9_]*", rail):
                raise NetlistError(f"--rail {item}: give MODULE=net, the net in lower case")
            rails[name] = rail
        if not re.fullmatch(r"[a-z][a-z0-9_]*", args.supply):
            raise NetlistError(f"--supply {args.supply}: give a net in lower case")
        top, ports, instances, supplies = convert(args.netlist, args.cells or [default_cells], args.top, rails,
                                                  args.supply, args.bus_brackets)
        write_spice(args.output, args.netlist, top, ports, instances, supplies, rails)
    except NetlistError as e:
        print(f"ctrl_to_spice: error: {e}", file=sys.stderr)
        return 1
    print(f"ctrl_to_spice: {top}: {len(ports)} ports, {len(instances)} cells -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
