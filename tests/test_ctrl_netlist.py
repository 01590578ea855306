"""Tests of scripts/check_ctrl_netlist.py on the built controller netlist (build/ctrl/knotrow_ctrl.json, make ctrl): it
passes as built, and fails on copies with a gated or a wake flop cleared by another net, an isolated output whose AND
takes another net than iso_n, and an isolated output from a gate that is no AND. Also: the transistor netlist puts every
gated cell on vddl, every wake cell on vdda and the hand-drawn edge on its own supplies."""

import copy
import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "check_ctrl_netlist.py")
BUILT = os.path.join(ROOT, "build", "ctrl", "knotrow_ctrl.json")
BUILT_SPICE = os.path.join(ROOT, "build", "ctrl", "knotrow_ctrl.spice")


def check(modules):
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "netlist.json")
        with open(path, "w") as f:
            json.dump({"modules": modules}, f)
        return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def driver(module, bit):
    """The cell that drives bit: (name, cell)."""
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if bit in bits and cell["port_directions"][pin] == "output":
                return name, cell
    raise AssertionError(f"no driver of bit {bit}")


def isolation_and(module, port):
    """The AND with iso_n behind an isolated output (through one buffer, as the check allows)."""
    _, cell = driver(module, module["ports"][port]["bits"][0])
    if cell["type"].startswith("sg13g2_buf"):
        _, cell = driver(module, cell["connections"]["A"][0])
    assert cell["type"].startswith("sg13g2_and2"), cell["type"]
    return cell


class CtrlNetlist(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not os.path.exists(BUILT):
            raise AssertionError(f"{BUILT} not built (make ctrl)")  # a check that cannot run fails
        with open(BUILT) as f:
            cls.modules = json.load(f)["modules"]

    def test_built_netlist_passes(self):
        proc = check(self.modules)
        self.assertEqual(proc.returncode, 0, proc.stderr)
        self.assertIn("isolation holds", proc.stdout)
        self.assertIn("gated flops cleared by gated_rst_n", proc.stdout)
        self.assertIn("5 wake flops by wake_clr_n", proc.stdout)

    def flop_on_port(self, module_name, port):
        """The checker's run on a copy whose first flop of module_name has its RESET_B on port."""
        modules = copy.deepcopy(self.modules)
        module = modules[module_name]
        flop = next(c for c in module["cells"].values() if c["type"].startswith("sg13g2_df"))
        flop["connections"]["RESET_B"] = module["ports"][port]["bits"]
        proc = check(modules)
        self.assertNotEqual(proc.returncode, 0)
        return proc

    def test_gated_flop_on_another_clear_fails(self):
        proc = self.flop_on_port("knotrow_ctrl_gated", "start")
        self.assertIn("is not cleared by gated_rst_n", proc.stderr)

    def test_wake_flop_on_another_clear_fails(self):
        proc = self.flop_on_port("knotrow_ctrl_wake", "wake_done")
        self.assertIn("knotrow_ctrl_wake: flop", proc.stderr)
        self.assertIn("is not cleared by wake_clr_n", proc.stderr)

    def test_and_of_another_net_fails(self):
        modules = copy.deepcopy(self.modules)
        gated = modules["knotrow_ctrl_gated"]
        gate = isolation_and(gated, "valid")
        iso = gated["ports"]["iso_n"]["bits"][0]
        pin = next(p for p, b in gate["connections"].items() if b == [iso])
        gate["connections"][pin] = gated["ports"]["start"]["bits"]  # valid ANDed with start, not iso_n
        proc = check(modules)
        self.assertNotEqual(proc.returncode, 0)
        self.assertIn("valid[0] comes from", proc.stderr)

    def test_output_from_another_gate_fails(self):
        modules = copy.deepcopy(self.modules)
        gated = modules["knotrow_ctrl_gated"]
        isolation_and(gated, "response")["type"] = "sg13g2_or2_1"  # response[0] = response_q[0] | iso_n
        proc = check(modules)
        self.assertNotEqual(proc.returncode, 0)
        self.assertIn("response[0] comes from sg13g2_or2_1", proc.stderr)

    def test_cells_on_their_rails(self):
        with open(BUILT_SPICE) as f:
            lines = [line.split() for line in f.read().replace("\n+", " ").splitlines() if line.startswith("X")]
        gated = [fields for fields in lines if fields[0].startswith("Xu_std_u_gated_")]
        wake = [fields for fields in lines if fields[0].startswith("Xu_std_u_wake_")]
        edge = {fields[0]: fields for fields in lines if fields[0] in ("Xu_wake_switch", "Xu_drivers")}
        self.assertEqual(len(gated) + len(wake) + len(edge), len(lines), "a cell outside the parts and the edge")
        self.assertTrue(gated and wake)
        for fields in gated:
            self.assertEqual(fields[-3:-1], ["vddl", "vss"], fields[0])  # kit pins end VDD VSS
        for fields in wake:
            self.assertEqual(fields[-3:-1], ["vdda", "vss"], fields[0])
        # the hand-drawn cells: the wake switch on vddc making vdda, the domain drivers on vdda and vddl
        self.assertEqual(edge["Xu_wake_switch"][-4:], ["vddc", "vdda", "vss", "knotrow_wake_switch"])
        self.assertEqual(edge["Xu_drivers"][-4:], ["vdda", "vddl", "vss", "knotrow_domain_drivers"])


if __name__ == "__main__":
    unittest.main()
