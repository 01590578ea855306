"""Tests of scripts/ctrl_to_spice.py: hand-written netlists with a known SPICE answer (one flat, one of two submodules
on two supplies, one with a hand-drawn black box on a named main supply), inputs that must fail, the kit library's pin
orders, and the port order of the built controller netlist."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "ctrl_to_spice.py")
CASES = os.path.join(ROOT, "tests", "cases", "ctrl_to_spice")
TINY_CELLS = os.path.join(CASES, "tiny_cells.spice")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BUILT = os.path.join(ROOT, "build", "ctrl", "knotrow_ctrl.spice")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ctrl_to_spice  # noqa: E402


EDGE_CELLS = os.path.join(CASES, "tiny_edge_cells.spice")
EDGE_OPTIONS = ["--cells", EDGE_CELLS, "--supply", "vddc", "--rail", "part_a=vdda"]


def run(netlist, cells=TINY_CELLS, extra=()):
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "out.spice")
        proc = subprocess.run([sys.executable, SCRIPT, netlist, out, "--cells", cells, *extra],
                              capture_output=True, text=True)
        text = None
        if os.path.exists(out):
            with open(out) as f:
                text = f.read()
    return proc, text


class KnownAnswer(unittest.TestCase):
    def test_tiny_netlist(self):
        proc, text = run(os.path.join(CASES, "tiny.json"))
        self.assertEqual(proc.returncode, 0, proc.stderr)
        with open(os.path.join(CASES, "tiny_expected.spice")) as f:
            self.assertEqual(text, f.read())

    def test_bus_brackets(self):
        # a vector port's bits named as a routed block's pin labels, d[0] and d[1], wherever they appear
        proc, text = run(os.path.join(CASES, "tiny.json"), extra=["--bus-brackets"])
        self.assertEqual(proc.returncode, 0, proc.stderr)
        with open(os.path.join(CASES, "tiny_expected.spice")) as f:
            expected = f.read().replace("d_0", "d[0]").replace("d_1", "d[1]")
        self.assertIn("d[0] d[1]", expected)
        self.assertEqual(text, expected)

    def test_hierarchy_and_rail(self):
        # two submodules flattened, the second's cells on vddl, its inner net named after the instance
        proc, text = run(os.path.join(CASES, "tiny_hier.json"), extra=["--rail", "part_off=vddl"])
        self.assertEqual(proc.returncode, 0, proc.stderr)
        with open(os.path.join(CASES, "tiny_hier_expected.spice")) as f:
            self.assertEqual(text, f.read())

    def test_hand_drawn_cell_and_main_supply(self):
        # the black box from a second library, its supply pins on the subcircuit's supplies of those names; the
        # submodule's cell on vdda, the main supply vddc first in the port list
        proc, text = run(os.path.join(CASES, "tiny_edge.json"), extra=EDGE_OPTIONS)
        self.assertEqual(proc.returncode, 0, proc.stderr)
        with open(os.path.join(CASES, "tiny_edge_expected.spice")) as f:
            self.assertEqual(text, f.read())

    def test_plain_names(self):
        self.assertEqual(ctrl_to_spice.plain_name("\\Core/Mid.x[12]"), "core_mid_x_12")
        self.assertEqual(ctrl_to_spice.plain_name("$abc$3$n7"), "n_abc_3_n7")
        self.assertEqual(ctrl_to_spice.plain_name("_42_", lead=""), "_42_")

    def test_kit_pin_orders(self):
        pins = ctrl_to_spice.read_subckt_pins(KIT_CELLS)
        self.assertEqual(pins["sg13g2_dfrbpq_1"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(pins["sg13g2_a21oi_1"], ["Y", "A1", "A2", "B1", "VDD", "VSS"])
        self.assertEqual(pins["sg13g2_mux2_1"], ["X", "A0", "A1", "S", "VDD", "VSS"])


class MustFail(unittest.TestCase):
    def expect_failure(self, netlist, message, cells=TINY_CELLS):
        proc, text = run(netlist, cells)
        self.assertNotEqual(proc.returncode, 0)
        self.assertIsNone(text, "no output file may be written")
        self.assertIn(message, proc.stderr)

    def test_missing_netlist(self):
        self.expect_failure(os.path.join(CASES, "no_such_netlist.json"), "cannot read netlist")

    def test_garbled_netlist(self):
        self.expect_failure(os.path.join(CASES, "garbled.json"), "not valid JSON")

    def test_missing_cell_library(self):
        self.expect_failure(os.path.join(CASES, "tiny.json"), "cannot read cell library",
                            cells=os.path.join(CASES, "no_such_cells.spice"))

    def test_unknown_cell(self):
        self.expect_failure(os.path.join(CASES, "unknown_cell.json"), "sg13g2_fancy_1 has no .subckt")

    def test_pin_not_in_subckt(self):
        self.expect_failure(os.path.join(CASES, "bad_pin.json"), "pin Z is not a port")

    def test_constant_on_pin(self):
        self.expect_failure(os.path.join(CASES, "constant_pin.json"), "constant '1'")

    def test_open_input(self):
        self.expect_failure(os.path.join(CASES, "open_input.json"), "input pin RESET_B is not connected")

    def test_rail_of_unknown_module(self):
        proc, text = run(os.path.join(CASES, "tiny_hier.json"), extra=["--rail", "part_gone=vddl"])
        self.assertNotEqual(proc.returncode, 0)
        self.assertIsNone(text)
        self.assertIn("no module part_gone", proc.stderr)

    def test_two_ports_one_net(self):
        self.expect_failure(os.path.join(CASES, "shared_port.json"), "are one net")

    def expect_edge_failure(self, extra, message):
        proc, text = run(os.path.join(CASES, "tiny_edge.json"), extra=extra)
        self.assertNotEqual(proc.returncode, 0)
        self.assertIsNone(text, "no output file may be written")
        self.assertIn(message, proc.stderr)

    def test_hand_drawn_cell_without_library(self):
        self.expect_edge_failure(["--supply", "vddc", "--rail", "part_a=vdda"], "tiny_switch has no .subckt")

    def test_cell_in_two_libraries(self):
        self.expect_edge_failure(EDGE_OPTIONS + ["--cells", os.path.join(CASES, "tiny_twice_cells.spice")],
                                 "sg13g2_inv_1 has a .subckt in two libraries")

    def test_rail_on_the_main_supply(self):
        self.expect_edge_failure(["--cells", EDGE_CELLS, "--supply", "vddc", "--rail", "part_a=vddc"],
                                 "vddc is already a supply of the top")

    def test_main_supply_not_a_net_name(self):
        self.expect_edge_failure(["--cells", EDGE_CELLS, "--supply", "VDD C", "--rail", "part_a=vdda"],
                                 "--supply VDD C")


class BuiltController(unittest.TestCase):
    def test_port_order(self):
        self.assertTrue(os.path.exists(BUILT), f"{BUILT} not built")
        with open(os.path.join(CASES, "knotrow_ctrl_ports.txt")) as f:
            expected = [line for line in f if not line.startswith("#")][0].split()
        with open(BUILT) as f:
            lines = f.read().splitlines()
        start = next(i for i, line in enumerate(lines) if line.startswith(".subckt"))
        header = lines[start]
        for line in lines[start + 1:]:
            if not line.startswith("+"):
                break
            header += " " + line[1:]
        fields = header.split()
        self.assertEqual(fields[1], "knotrow_ctrl")
        self.assertEqual(fields[2:], expected)


if __name__ == "__main__":
    unittest.main()
