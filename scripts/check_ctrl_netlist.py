#!/usr/bin/env python3
"""Structural checks of the synthesised controller (Yosys JSON, hierarchy kept), which simulation alone would not catch:
- isolation: every isolated output of knotrow_ctrl_gated (response, valid, ready, preb, eqb, wl_en, wen, saen) is the
  output of a 2-input AND whose other input is its iso_n port, or a buffer of such an output;
- reset: every flip-flop of knotrow_ctrl_gated is cleared by its gated_rst_n port and every one of knotrow_ctrl_wake
  by its wake_clr_n port (each powers up in any state), and neither module holds a latch."""

import argparse
import json
import sys

WAKE, GATED = "knotrow_ctrl_wake", "knotrow_ctrl_gated"
ISOLATED = ["response", "valid", "ready", "preb", "eqb", "wl_en", "wen", "saen"]
AND2 = {"sg13g2_and2_1", "sg13g2_and2_2"}
BUFFERS = {"sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4"}


def port_bits(module, name):
    return module["ports"][name]["bits"]


def driver(module, bit):
    for cell_name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if bit in bits and cell.get("port_directions", {}).get(pin) == "output":
                return cell_name, cell
    return None, None


def cell_inputs(cell):
    return {p: b[0] for p, b in cell["connections"].items() if cell["port_directions"][p] == "input"}


def check_isolation(module):
    errors = []
    iso = port_bits(module, "iso_n")[0]
    for port in ISOLATED:
        for k, bit in enumerate(port_bits(module, port)):
            where = f"{GATED}.{port}[{k}]"
            name, cell = driver(module, bit)
            if cell is not None and cell["type"] in BUFFERS:
                name, cell = driver(module, cell_inputs(cell)["A"])
            if cell is None:
                errors.append(f"{where} has no driving cell")
            elif cell["type"] not in AND2 or iso not in cell_inputs(cell).values():
                errors.append(f"{where} comes from {cell['type']} {name}, not an AND with iso_n")
    return errors


def check_clears(module, name, clear_port):
    errors = []
    clear = port_bits(module, clear_port)[0]
    flops = 0
    for cell_name, cell in sorted(module["cells"].items()):
        ctype = cell["type"]
        if ctype.startswith("sg13g2_dl"):
            errors.append(f"{name}: latch {cell_name} ({ctype})")
        if not ctype.startswith(("sg13g2_df", "sg13g2_sdf")):
            continue
        flops += 1
        if cell["connections"].get("RESET_B") != [clear]:
            errors.append(f"{name}: flop {cell_name} ({ctype}) is not cleared by {clear_port}")
    if flops == 0:
        errors.append(f"{name}: no flip-flop found")
    return errors, flops


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys JSON netlist of knotrow_ctrl, hierarchy kept")
    args = ap.parse_args(argv)
    try:
        with open(args.netlist) as f:
            modules = json.load(f)["modules"]
        errors = check_isolation(modules[GATED])
        gated_errors, gated_flops = check_clears(modules[GATED], GATED, "gated_rst_n")
        wake_errors, wake_flops = check_clears(modules[WAKE], WAKE, "wake_clr_n")
        errors += gated_errors + wake_errors
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"check_ctrl_netlist: error: cannot check {args.netlist}: {e!r}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"check_ctrl_netlist: {error}", file=sys.stderr)
    if errors:
        return 1
    print(f"check_ctrl_netlist: isolation holds; {gated_flops} gated flops cleared by gated_rst_n, "
          f"{wake_flops} wake flops by wake_clr_n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
