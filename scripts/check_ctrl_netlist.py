#!/usr/bin/env python3
"""Structural checks of the synthesised controller (Yosys JSON, hierarchy kept), which simulation alone would not catch:
- isolation: every net from the gated part (a g_* input of knotrow_ctrl_aon) enters only a 2-input AND or NAND whose
  other input is iso_n, or the A0 input of a mux2 whose select S is a 2-input gate of iso_n and g_capture (Yosys folds
  the AND of each g_word bit with iso_n into the response's hold mux; with S = 1 the mux's A0 stacks are off);
- reset: every flip-flop of knotrow_ctrl_gated is cleared by its gated_rst_n port (it powers up in any state), and the
  module holds no latch."""

import argparse
import json
import sys

AON, GATED = "knotrow_ctrl_aon", "knotrow_ctrl_gated"
ISO_GATES = {"sg13g2_and2_1", "sg13g2_and2_2", "sg13g2_nand2_1", "sg13g2_nand2_2"}
MUXES = {"sg13g2_mux2_1", "sg13g2_mux2_2"}


def port_bits(module, name):
    return module["ports"][name]["bits"]


def net_bits(module, name):
    info = module["netnames"].get(name)
    if info is None:
        raise KeyError(f"no net {name}")
    return info["bits"]


def sinks(module, bit):
    """[(cell, type, pin)] of every cell input on bit."""
    found = []
    for cell_name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if bit in bits and cell.get("port_directions", {}).get(pin) == "input":
                found.append((cell_name, cell["type"], pin))
    return found


def driver(module, bit):
    for cell_name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if bit in bits and cell.get("port_directions", {}).get(pin) == "output":
                return cell_name, cell
    return None, None


def check_isolation(module):
    errors = []
    iso = net_bits(module, "wake_done")[0]  # iso_n is wake_done
    capture = port_bits(module, "g_capture")[0]
    for port in sorted(p for p in module["ports"] if p.startswith("g_")):
        if module["ports"][port]["direction"] != "input":
            continue
        for k, bit in enumerate(port_bits(module, port)):
            where = f"{AON}.{port}[{k}]"
            found = sinks(module, bit)
            if not found:
                errors.append(f"{where} drives nothing")
            for cell_name, ctype, pin in found:
                cell = module["cells"][cell_name]
                inputs = {p: b[0] for p, b in cell["connections"].items() if cell["port_directions"][p] == "input"}
                if ctype in ISO_GATES and pin in ("A", "B") and inputs["B" if pin == "A" else "A"] == iso:
                    continue
                if ctype in MUXES and pin == "A0":
                    _, select = driver(module, inputs["S"])
                    select_inputs = [] if select is None else sorted(
                        b[0] for p, b in select["connections"].items() if select["port_directions"][p] == "input")
                    if select is not None and select["type"] in ISO_GATES and select_inputs == sorted([iso, capture]):
                        continue
                errors.append(f"{where} enters {ctype} {cell_name} pin {pin}, not an iso_n gate or an isolated mux A0")
    return errors


def check_gated_reset(module):
    errors = []
    clear = port_bits(module, "gated_rst_n")[0]
    flops = 0
    for cell_name, cell in sorted(module["cells"].items()):
        ctype = cell["type"]
        if ctype.startswith("sg13g2_dl"):
            errors.append(f"{GATED}: latch {cell_name} ({ctype})")
        if not ctype.startswith(("sg13g2_df", "sg13g2_sdf")):
            continue
        flops += 1
        reset = cell["connections"].get("RESET_B")
        if reset != [clear]:
            errors.append(f"{GATED}: flop {cell_name} ({ctype}) is not cleared by gated_rst_n")
    if flops == 0:
        errors.append(f"{GATED}: no flip-flop found")
    return errors, flops


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys JSON netlist of knotrow_ctrl, hierarchy kept")
    args = ap.parse_args(argv)
    try:
        with open(args.netlist) as f:
            modules = json.load(f)["modules"]
        errors = check_isolation(modules[AON])
        reset_errors, flops = check_gated_reset(modules[GATED])
        errors += reset_errors
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"check_ctrl_netlist: error: cannot check {args.netlist}: {e!r}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"check_ctrl_netlist: {error}", file=sys.stderr)
    if errors:
        return 1
    print(f"check_ctrl_netlist: isolation holds; {flops} gated flops, all cleared by gated_rst_n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
