"""Every positional list of the controller's pins (macro netlists, knotrow_ctrl_logic and its d_cosim lists, fixtures,
decks) against tests/cases/ctrl_to_spice/knotrow_ctrl_ports.txt and rtl/knotrow_ctrl_cosim.sv: a pin moved or left
out lands on its neighbour with nothing else to show it. The wrapper's d_cosim lists carry the kit-cell part's ports:
the controller's, less those of its hand-drawn cells, and the nets between those cells and the part."""

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS_FILE = ROOT / "tests" / "cases" / "ctrl_to_spice" / "knotrow_ctrl_ports.txt"
COSIM = ROOT / "rtl" / "knotrow_ctrl_cosim.sv"
LOGIC = ROOT / "cells" / "knotrow_ctrl_logic.spice"
MACROS = {"knotrow_macro": ROOT / "cells" / "knotrow_macro.spice",
          "knotrow_macro_mixed": ROOT / "cells" / "knotrow_macro_mixed.spice"}
FIXTURES = {"knotrow_macro": ROOT / "benches" / "macro_pins.inc",
            "knotrow_macro_mixed": ROOT / "benches" / "macro_fixture_mixed.inc"}
CTRL_DECKS = [ROOT / "benches" / "gated_outputs.sp", ROOT / "benches" / "ctrl_smoke.sp", ROOT / "benches" / "power.sp"]
# the nets between the hand-drawn wake switch (transistors in knotrow_ctrl_logic) and the co-simulated part
EDGE_NETS = ["wake_clr_n", "iso_n", "awake", "wake_done"]
# the kit-cell part's two clocks, both the pin clk in the wrapper (the domain drivers' logic view)
CLOCKS = {"clk_wake": "clk", "clk_logic": "clk"}


class Mismatch(Exception):
    pass


def ports():
    return [line for line in PORTS_FILE.read_text().splitlines() if not line.startswith("#")][0].split()


def cards(text):
    """SPICE lines with '+' continuations joined and comments left out."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def instance(text, name):
    """The nodes and subcircuit of the one card whose name is name (case as written), as a list."""
    found = [card.split() for card in cards(text) if card.split()[0] == name]
    if len(found) != 1:
        raise Mismatch(f"{len(found)} cards {name}")
    return found[0][1:]


def subckt_pins(text, cell):
    found = [card.split() for card in cards(text) if card.split()[:2] == [".subckt", cell]]
    if len(found) != 1:
        raise Mismatch(f"{len(found)} .subckt {cell}")
    return [pin for pin in found[0][2:] if "=" not in pin]


def brackets(text, name):
    """The bracketed node lists of an XSPICE card, in order."""
    card = " ".join(instance(text, name))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", card)]


def same(what, got, want):
    if got != want:
        at = next((i for i, (g, w) in enumerate(zip(got, want)) if g != w), min(len(got), len(want)))
        raise Mismatch(f"{what}: {len(got)} nodes against {len(want)}; first difference at {at}: "
                       f"{got[at:at + 3]} against {want[at:at + 3]}")


def cosim_lists(verilog, controller_ports):
    """(inputs, outputs) that the d_cosim node lists must carry, MSB first, from the wrapper's vectors: an input bit
    as the pin cell's net NAME_d (clk, a digital net, as clk), an output bit as NAME_q (sleep_n_q, wl_keep_n_q for the
    inverted two)."""
    widths = {name: int(msb) - int(lsb) + 1 if msb else 1 for direction, msb, lsb, name in
              re.findall(r"(input|output)\s+wire\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)", verilog)}
    concat = re.search(r"wire\s+\[(\d+):0\]\s+pins_in\s*=\s*\{([^}]*)\}", verilog)
    if not concat:
        raise Mismatch("no pins_in concatenation in the wrapper")
    parts = [part.strip() for part in concat[2].split(",")]
    if sum(widths[part] for part in parts) != int(concat[1]) + 1:
        raise Mismatch(f"pins_in is {int(concat[1]) + 1} bits, its ports {sum(widths[p] for p in parts)}")
    bit_name = {}
    for port, vector, msb, lsb in re.findall(r"\.(\w+)\((pins_in|pins_out)\[(\d+)(?::(\d+))?\]\)", verilog):
        lsb = msb if lsb == "" else lsb
        for k, bit in enumerate(range(int(msb), int(lsb) - 1, -1)):
            width = int(msb) - int(lsb) + 1
            name = CLOCKS.get(port, port) if width == 1 else f"{port}_{width - 1 - k}"
            if name not in controller_ports and name not in EDGE_NETS:
                raise Mismatch(f"wrapper: {name} is not a port of the controller or its kit-cell part")
            bit_name[(vector, bit)] = name
    inputs = []
    for bit in range(int(concat[1]), -1, -1):
        if ("pins_in", bit) not in bit_name:
            raise Mismatch(f"pins_in[{bit}] reaches no port")
        name = bit_name[("pins_in", bit)]
        inputs.append(name if name == "clk" else f"{name}_d")
    assign = re.search(r"assign\s+\{out_high,\s*out_low\}\s*=\s*\{([^}]*)\}", verilog)
    if not assign:
        raise Mismatch("no output assignment in the wrapper")
    outputs = []
    for term in (t.strip() for t in assign[1].split(",")):
        vector = re.fullmatch(r"pins_out\[(\d+)(?::(\d+))?\]", term)
        if vector:
            msb, lsb = int(vector[1]), int(vector[2] or vector[1])
            outputs += [f"{bit_name[('pins_out', bit)]}_q" for bit in range(msb, lsb - 1, -1)]
        elif re.fullmatch(r"~\w+", term):
            outputs.append(f"{term[1:]}_n_q")
        else:
            raise Mismatch(f"wrapper output term {term}")
    if len(outputs) != widths["out_high"] + widths["out_low"]:
        raise Mismatch(f"{len(outputs)} output bits for ports of {widths['out_high'] + widths['out_low']}")
    return inputs, outputs


def check_logic(text, verilog, controller_ports):
    """knotrow_ctrl_logic: its pins, and its bridges and d_cosim lists against the wrapper."""
    same("knotrow_ctrl_logic's pins", subckt_pins(text, "knotrow_ctrl_logic"), controller_ports)
    inputs, outputs = cosim_lists(verilog, controller_ports)
    logic_in, logic_out = brackets(text, "ALOGIC")
    same("ALOGIC inputs", logic_in, inputs)
    same("ALOGIC outputs", logic_out, outputs)
    bridge_in, bridge_out = brackets(text, "AIN")
    same("AIN", bridge_out, [name[:-len("_in")] + "_d" if name.endswith("_in") else name for name in bridge_in])
    same("ALOGIC inputs through AIN", sorted(logic_in[1:]), sorted(bridge_out))
    for name in bridge_in:
        pin = name[:-len("_in")]
        same(f"XIN_{pin}", instance(text, f"XIN_{pin}")[:2], [name, pin])
    out_in, out_pins = brackets(text, "AOUT")
    same("AOUT inputs", out_in, logic_out)
    same("AOUT", out_pins, [name[:-len("_q")] + "_m" if name.endswith("_q") else name for name in out_in])
    for name in out_pins:
        net = name[:-len("_m")]
        pin = net[:-len("_n")] if net in ("sleep_n", "wl_keep_n") else net
        same(f"XOUT_{pin}", instance(text, f"XOUT_{pin}")[:2], [pin, name])


def macro_pins(controller_ports):
    """The macro's pins as cells/knotrow_macro.spice orders them: supplies, rst_n, pd, clk, then the controller's
    chip-side inputs and outputs in its own order."""
    inputs = controller_ports[controller_ports.index("start"):controller_ports.index("sa_out_0")]
    outputs = controller_ports[controller_ports.index("response_0"):controller_ports.index("sleep")]
    return ["vdd", "vddc", "vss", "rst_n", "pd", "clk"] + inputs + outputs


def check_macro(text, cell, controller_ports):
    same(f"{cell}'s pins", subckt_pins(text, cell), macro_pins(controller_ports))
    controller = "knotrow_ctrl" if cell == "knotrow_macro" else "knotrow_ctrl_logic"
    want = controller_ports + [controller]
    same(f"{cell}'s XCTRL", instance(text, "XCTRL"), want)


def check_fixture(text, cell, controller_ports):
    want = [{"vss": "0"}.get(pin, pin) for pin in macro_pins(controller_ports)] + [cell]
    same(f"{cell}'s fixture xdut", instance(text, "xdut"), want)


def driven_sources(fixture_text):
    """NAME_src of every pin the fixture drives through a kit buffer."""
    return sorted(card.split()[2] for card in cards(fixture_text) if card.startswith("xdrv_"))


def check_deck_sources(deck_text, fixture_text, deck):
    defined = {card.split()[1] for card in cards(deck_text) if card[0] in "vV"}
    missing = [source for source in driven_sources(fixture_text) if source not in defined]
    if missing:
        raise Mismatch(f"{deck}: no source for {', '.join(missing)}")


def check_ctrl_instance(text, name, controller_ports):
    """A deck's own instance of the transistor controller: one node a port, and the outputs that carry a port's own
    name where that port is."""
    nodes = instance(text, name)
    if nodes[-1] != "knotrow_ctrl" or len(nodes) - 1 != len(controller_ports):
        raise Mismatch(f"{name}: {len(nodes) - 1} nodes for {len(controller_ports)} ports")
    for port in ("valid", "ready", "sleep", "preb", "eqb", "wl_en", "wen", "wd", "saen", "en_b", "wl_keep"):
        if nodes[controller_ports.index(port)] != port:
            raise Mismatch(f"{name}: {nodes[controller_ports.index(port)]} where {port} is")


def decks_with(fixture):
    return sorted(deck for deck in (ROOT / "benches").glob("*.sp")
                  if re.search(rf"^\.include\s+{re.escape(fixture.name)}\s*$", deck.read_text(), re.M))


class Project(unittest.TestCase):
    def test_logic_and_cosim_wrapper(self):
        check_logic(LOGIC.read_text(), COSIM.read_text(), ports())

    def test_macros_and_fixtures(self):
        for cell, path in MACROS.items():
            with self.subTest(cell):
                check_macro(path.read_text(), cell, ports())
                check_fixture(FIXTURES[cell].read_text(), cell, ports())

    def test_fixture_decks_drive_every_pin(self):
        for fixture in FIXTURES.values():
            decks = decks_with(fixture)
            self.assertTrue(decks, f"no deck includes {fixture.name}")
            for deck in decks:
                with self.subTest(deck.name):
                    check_deck_sources(deck.read_text(), fixture.read_text(), deck.name)

    def test_other_controller_instances(self):
        for deck, name in zip(CTRL_DECKS, ("xctrl", "xdut", "xctrl")):
            with self.subTest(deck.name):
                check_ctrl_instance(deck.read_text(), name, ports())


class Broken(unittest.TestCase):
    """Each check fails on a list with one pin moved or left out."""

    def test_moved_pin_in_xctrl(self):
        text = MACROS["knotrow_macro"].read_text()
        moved = re.sub(r"^(XCTRL .*?) chal_bg chal_mode chal_len_0 ", r"\1 chal_bg chal_len_0 chal_mode ", text, flags=re.M)
        self.assertNotEqual(moved, text)
        with self.assertRaises(Mismatch):
            check_macro(moved, "knotrow_macro", ports())

    def test_short_cosim_list(self):
        text = LOGIC.read_text()
        short = text.replace(" chal_mode_d ]\n+ [ response_15_q", " ]\n+ [ response_15_q")
        self.assertNotEqual(short, text)
        with self.assertRaises(Mismatch):
            check_logic(short, COSIM.read_text(), ports())

    def test_wrapper_bit_moved(self):
        verilog = COSIM.read_text()
        moved = verilog.replace(".chal_mode(pins_in[0])", ".chal_mode(pins_in[41])").replace(
            ".chal_bg(pins_in[41])", ".chal_bg(pins_in[0])")
        self.assertNotEqual(moved, verilog)
        with self.assertRaises(Mismatch):
            check_logic(LOGIC.read_text(), moved, ports())

    def test_fixture_pin_left_out(self):
        text = FIXTURES["knotrow_macro_mixed"].read_text()
        short = text.replace(" chal_bg chal_mode chal_len_0 ", " chal_bg chal_len_0 ", 1)
        self.assertNotEqual(short, text)
        with self.assertRaises(Mismatch):
            check_fixture(short, "knotrow_macro_mixed", ports())

    def test_deck_without_a_source(self):
        deck = (ROOT / "benches" / "sleep.sp").read_text()
        short = re.sub(r"^v_chal_mode_src .*\n", "", deck, flags=re.M)
        self.assertNotEqual(short, deck)
        with self.assertRaises(Mismatch):
            check_deck_sources(short, FIXTURES["knotrow_macro"].read_text(), "sleep.sp")

    def test_controller_instance_one_short(self):
        deck = CTRL_DECKS[0].read_text()
        short = deck.replace("xctrl clk rst_n pd lo lo lo lo lo lo\n", "xctrl clk rst_n pd lo lo lo lo lo\n")
        self.assertNotEqual(short, deck)
        with self.assertRaises(Mismatch):
            check_ctrl_instance(short, "xctrl", ports())

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            check_macro((ROOT / "cells" / "no_such.spice").read_text(), "knotrow_macro", ports())


if __name__ == "__main__":
    unittest.main()
