"""The macro's pins as each of its views gives them, against the ports of cells/knotrow_macro.spice: the timed model
(model/knotrow_macro.sv), the Liberty view's pin lists (scripts/liberty_view.py, which writes every pin of the view from
them), the datasheet's pin table (doc/datasheet.md, Pins) and the drawn macro's LEF abstract
(build/macro/knotrow_macro.lef, make macro: a missing LEF fails). Buses are bit by bit (response[3] is response_3)."""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import liberty_view  # noqa: E402

SUPPLY_NAMES = {"vdd", "vddc", "vss"}


class Unread(Exception):
    pass


def bits(name, msb=None, lsb=None):
    if msb is None:
        return [name]
    low, high = sorted((int(msb), int(lsb)))
    return [f"{name}_{i}" for i in range(low, high + 1)]


def spice_ports(text):
    """The .subckt knotrow_macro's ports, '+' continuations joined."""
    cards, current = [], None
    for line in text.splitlines():
        if line.startswith("+") and current is not None:
            current += " " + line[1:]
            continue
        if current is not None:
            cards.append(current)
        current = line
    if current is not None:
        cards.append(current)
    found = [card.split() for card in cards if card.split()[:2] == [".subckt", "knotrow_macro"]]
    if len(found) != 1:
        raise Unread(f"{len(found)} .subckt knotrow_macro cards")
    return [word for word in found[0][2:] if "=" not in word]


def model_ports(text):
    """{pin: direction} of module knotrow_macro's port list (inout for the supplies' wires)."""
    match = re.search(r"module\s+knotrow_macro\s*#\s*\(.*?\)\s*\((.*?)\);", text, re.S)
    if not match:
        raise Unread("no module knotrow_macro with a parameter list and a port list")
    ports = {}
    for line in match.group(1).split("\n"):
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        decl = re.fullmatch(r"(input|output|inout)\s+(?:wire|logic)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", line)
        if not decl:
            raise Unread(f"cannot read the port '{line}'")
        direction, msb, lsb, name = decl.groups()
        for bit in bits(name, msb, lsb):
            ports[bit] = "supply" if name in SUPPLY_NAMES else direction
    return ports


def liberty_ports():
    """{pin: direction} of the Liberty view from liberty_view.py's lists."""
    ports = {}
    for pins, direction in ((liberty_view.INPUTS, "input"), (liberty_view.OUTPUTS, "output")):
        for pin in pins:
            match = re.fullmatch(r"(\w+?)(?:\[(\d+)\])?", pin)
            ports[f"{match[1]}_{match[2]}" if match[2] else match[1]] = direction
    for name, _, _ in liberty_view.SUPPLIES:
        ports[name] = "supply"
    return ports


def datasheet_ports(text):
    """{pin: direction} from the datasheet's Pins table (| pin | direction | ...)."""
    section = re.search(r"^## Pins\n(.*?)^## ", text, re.S | re.M)
    if not section:
        raise Unread("the datasheet has no Pins section")
    ports = {}
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2 or cells[0] in ("pin", "") or set(cells[0]) <= set("-"):
            continue
        match = re.fullmatch(r"(\w+)(?:\[(\d+):(\d+)\])?", cells[0])
        if not match:
            raise Unread(f"cannot read the pin '{cells[0]}'")
        direction = {"in": "input", "out": "output", "supply": "supply", "ground": "supply"}.get(cells[1])
        if direction is None:
            raise Unread(f"pin {cells[0]}: direction '{cells[1]}'")
        for bit in bits(match[1], match[2], match[3]):
            ports[bit] = direction
    if not ports:
        raise Unread("the Pins table has no rows")
    return ports


def lef_ports(text):
    """{pin: direction} of MACRO knotrow_macro's PINs in a LEF abstract (supply for USE POWER or GROUND)."""
    macro = re.search(r"^\s*MACRO\s+knotrow_macro\s*$(.*?)^\s*END\s+knotrow_macro\s*$", text, re.S | re.M)
    if not macro:
        raise Unread("no MACRO knotrow_macro")
    ports = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+(\S+)\s*$", macro.group(1), re.S | re.M):
        name, body, end = match.groups()
        if end != name:
            raise Unread(f"PIN {name} ends as {end}")
        bit = re.fullmatch(r"(\w+?)(?:\[(\d+)\])?", name)
        if not bit:
            raise Unread(f"cannot read the pin '{name}'")
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.M)
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        if use and use.group(1) in ("POWER", "GROUND"):
            kind = "supply"
        elif direction and direction.group(1) in ("INPUT", "OUTPUT"):
            kind = direction.group(1).lower()
        else:
            raise Unread(f"pin {name}: no input, output or supply use")
        if not re.search(r"^\s*LAYER\s+\S+\s*;\s*$\s*RECT\s", body, re.M):
            raise Unread(f"pin {name} has no shape")
        key = f"{bit[1]}_{bit[2]}" if bit[2] else bit[1]
        if key in ports:
            raise Unread(f"pin {key} twice")
        ports[key] = kind
    if not ports:
        raise Unread("MACRO knotrow_macro has no pins")
    return ports


class Views(unittest.TestCase):
    def setUp(self):
        self.spice = spice_ports((ROOT / "cells" / "knotrow_macro.spice").read_text())

    def test_spice_has_the_supplies_and_no_repeat(self):
        self.assertEqual(len(self.spice), len(set(self.spice)))
        self.assertTrue(SUPPLY_NAMES <= set(self.spice))

    def test_model(self):
        model = model_ports((ROOT / "model" / "knotrow_macro.sv").read_text())
        self.assertEqual(sorted(model), sorted(self.spice))
        self.assertEqual(model, liberty_ports())

    def test_liberty(self):
        self.assertEqual(sorted(liberty_ports()), sorted(self.spice))

    def test_lef(self):
        path = ROOT / "build" / "macro" / "knotrow_macro.lef"
        self.assertTrue(path.is_file(), f"{path} is missing (make macro)")
        lef = lef_ports(path.read_text())
        self.assertEqual(sorted(lef), sorted(self.spice))
        self.assertEqual(lef, liberty_ports())

    def test_datasheet(self):
        sheet = datasheet_ports((ROOT / "doc" / "datasheet.md").read_text())
        self.assertEqual(sorted(sheet), sorted(self.spice))
        self.assertEqual(sheet, liberty_ports())


class Readers(unittest.TestCase):
    """The readers on texts made here: a known list, and a garbled or missing one refused."""

    def test_spice_continuation(self):
        text = "* x\n.subckt knotrow_macro vdd vss\n+ clk response_0 response_1 w=1\n.ends\n"
        self.assertEqual(spice_ports(text), ["vdd", "vss", "clk", "response_0", "response_1"])
        with self.assertRaises(Unread):
            spice_ports(".subckt other a b\n.ends\n")

    def test_model_buses_and_directions(self):
        text = ("module knotrow_macro #(parameter int A = 1) (\n  input  wire vdd,\n  input logic clk, // c\n"
                "  output logic [2:0] response\n);\nendmodule\n")
        self.assertEqual(model_ports(text), {"vdd": "supply", "clk": "input", "response_0": "output",
                                             "response_1": "output", "response_2": "output"})
        with self.assertRaises(Unread):
            model_ports("module knotrow_macro #(parameter int A = 1) (\n  input clk mystery,\n);\n")
        with self.assertRaises(Unread):
            model_ports("module other (input clk);\nendmodule\n")

    def test_lef_pins(self):
        pin = "  PIN {n}\n    DIRECTION {d} ;\n{u}    PORT\n      LAYER Metal2 ;\n        RECT 0 0 0.2 0.5 ;\n    END\n  END {e}\n"
        body = (pin.format(n="vss", d="INOUT", u="    USE GROUND ;\n", e="vss")
                + pin.format(n="response[1]", d="OUTPUT", u="", e="response[1]")
                + pin.format(n="clk", d="INPUT", u="    USE SIGNAL ;\n", e="clk"))
        text = f"VERSION 5.7 ;\nMACRO knotrow_macro\n  CLASS BLOCK ;\n{body}END knotrow_macro\nEND LIBRARY\n"
        self.assertEqual(lef_ports(text), {"vss": "supply", "response_1": "output", "clk": "input"})
        for bad in (text.replace("OUTPUT", "SIDEWAYS"), text.replace("END clk", "END clock"),
                    text.replace("MACRO knotrow_macro", "MACRO other"), text.replace("response[1]", "response_1", 1),
                    text.replace("      LAYER Metal2 ;\n        RECT 0 0 0.2 0.5 ;\n", "", 1)):
            with self.assertRaises(Unread):
                lef_ports(bad)

    def test_datasheet_table(self):
        text = ("## Pins\n\n| pin | direction | received by | description |\n|---|---|---|---|\n"
                "| vss | supply | - | ground |\n| chal_len[2:0] | in | vddc | length |\n| valid | out | vddl | v |\n"
                "\n## Next\n")
        self.assertEqual(datasheet_ports(text), {"vss": "supply", "chal_len_0": "input", "chal_len_1": "input",
                                                 "chal_len_2": "input", "valid": "output"})
        with self.assertRaises(Unread):
            datasheet_ports(text.replace("| out |", "| sideways |"))
        with self.assertRaises(Unread):
            datasheet_ports("## Other\n\n## Next\n")


if __name__ == "__main__":
    unittest.main()
