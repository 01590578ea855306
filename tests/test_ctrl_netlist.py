"""Tests of scripts/check_ctrl_netlist.py on the built controller netlist (build/ctrl/knotrow_ctrl.json, make ctrl): it
passes as built, and fails on copies with a gated flop cleared by another net, a crossing net into an unisolated pin,
and a mux whose select is not the isolated capture. Also: the transistor netlist puts every gated cell on vddl."""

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
        self.assertIn("all cleared by gated_rst_n", proc.stdout)

    def test_gated_flop_on_another_clear_fails(self):
        modules = copy.deepcopy(self.modules)
        gated = modules["knotrow_ctrl_gated"]
        flop = next(c for c in gated["cells"].values() if c["type"].startswith("sg13g2_df"))
        flop["connections"]["RESET_B"] = gated["ports"]["start"]["bits"]
        proc = check(modules)
        self.assertNotEqual(proc.returncode, 0)
        self.assertIn("is not cleared by gated_rst_n", proc.stderr)

    def test_crossing_net_into_a_select_fails(self):
        modules = copy.deepcopy(self.modules)
        aon = modules["knotrow_ctrl_aon"]
        mux = next(c for c in aon["cells"].values() if c["type"].startswith("sg13g2_mux2"))
        mux["connections"]["S"] = aon["ports"]["g_word"]["bits"][:1]
        proc = check(modules)
        self.assertNotEqual(proc.returncode, 0)
        self.assertIn("pin S", proc.stderr)

    def test_unisolated_select_fails(self):
        modules = copy.deepcopy(self.modules)
        aon = modules["knotrow_ctrl_aon"]
        bit = aon["ports"]["g_word"]["bits"][0]
        mux = next(c for c in aon["cells"].values() if c["connections"].get("A0") == [bit])
        mux["connections"]["S"] = aon["ports"]["g_capture"]["bits"]  # the raw capture strobe, not isolated
        proc = check(modules)
        self.assertNotEqual(proc.returncode, 0)
        self.assertIn("g_word[0] enters", proc.stderr)

    def test_gated_cells_on_vddl(self):
        with open(BUILT_SPICE) as f:
            lines = [line for line in f.read().replace("\n+", " ").splitlines() if line.startswith("X")]
        gated = [line.split() for line in lines if line.startswith("Xu_gated_")]
        aon = [line.split() for line in lines if line.startswith("Xu_aon_")]
        self.assertEqual(len(gated) + len(aon), len(lines), "a cell outside the two parts")
        self.assertTrue(gated and aon)
        for fields in gated:
            self.assertEqual(fields[-3:-1], ["vddl", "vss"], fields[0])  # kit pins end VDD VSS
        for fields in aon:
            self.assertEqual(fields[-3:-1], ["vdd", "vss"], fields[0])


if __name__ == "__main__":
    unittest.main()
