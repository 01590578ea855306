"""Tests of scripts/check_routed_spice.py: a small controller with one routed block (a buffer added) that passes with
known counts, differences that must fail (ports, their order, a hand-drawn instance, a block's cells, a kit cell on
another supply), and missing or garbled inputs, which must fail with no figure."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "check_routed_spice.py")
CASES = os.path.join(ROOT, "tests", "cases", "routed_spice")
REFERENCE = os.path.join(CASES, "reference.spice")
ROUTED = os.path.join(CASES, "routed.spice")
CELLS = os.path.join(CASES, "cells.spice")
BLOCK = os.path.join(CASES, "block.v")


def read(path):
    with open(path) as handle:
        return handle.read()


class CheckRoutedSpice(unittest.TestCase):
    def run_check(self, routed_text=None, reference=REFERENCE, block=f"blk={BLOCK}=vddl", cells=CELLS, routed=None):
        with tempfile.TemporaryDirectory() as tmp:
            if routed is None:
                routed = os.path.join(tmp, "routed.spice")
                with open(routed, "w") as handle:
                    handle.write(read(ROUTED) if routed_text is None else routed_text)
            return subprocess.run([sys.executable, SCRIPT, "--reference", reference, "--routed", routed,
                                   "--cells", cells, "--block", block], capture_output=True, text=True)

    def assert_fails(self, proc, message):
        self.assertNotEqual(proc.returncode, 0, proc.stdout)
        self.assertIn(message, proc.stderr)

    def test_known_answer(self):
        proc = self.run_check()
        self.assertEqual(proc.returncode, 0, proc.stderr)
        self.assertEqual(proc.stdout, "ports = 6\nhand_drawn_instances = 1\nblk_cells = 3\nkit_cells = 3\n")

    def test_port_order(self):
        text = read(ROUTED).replace(".subckt knotrow_ctrl a y en", ".subckt knotrow_ctrl y a en")
        self.assert_fails(self.run_check(text), "ports differ")

    def test_port_missing(self):
        text = read(ROUTED).replace(".subckt knotrow_ctrl a y en", ".subckt knotrow_ctrl a y")
        self.assert_fails(self.run_check(text), "not there: en")

    def test_hand_drawn_instance_changed(self):
        text = read(ROUTED).replace("Xu_edge en g vddc", "Xu_edge en h vddc")
        self.assert_fails(self.run_check(text), "hand-drawn instances differ")

    def test_block_cell_missing(self):
        # the netlist's own subcircuit has no added buffer: the routed block's buffer is not in it
        proc = self.run_check(read(REFERENCE))
        self.assert_fails(proc, "sg13g2_buf_1 1 not in the SPICE")

    def test_kit_cell_on_another_supply(self):
        text = read(ROUTED).replace("n2 y vddl vss sg13g2_buf_1", "n2 y vddc vss sg13g2_buf_1")
        self.assert_fails(self.run_check(text), "on no block's rail: sg13g2_buf_1 on vddc 1")

    def test_missing_routed(self):
        proc = self.run_check(routed=os.path.join(CASES, "no_such.spice"))
        self.assert_fails(proc, "no such file")
        self.assertEqual(proc.stdout, "")

    def test_missing_block_netlist(self):
        proc = self.run_check(block=f"blk={os.path.join(CASES, 'no_such.v')}=vddl")
        self.assert_fails(proc, "no such report")
        self.assertEqual(proc.stdout, "")

    def test_garbled_inputs(self):
        for text, message in ((read(ROUTED).replace(".ends knotrow_ctrl\n", ""), "has no .ends"),
                              ("+ a y\n" + read(ROUTED), "continuation line before"),
                              (read(ROUTED).replace("knotrow_ctrl", "other"), "no .subckt knotrow_ctrl"),
                              (read(ROUTED).replace("Xu_blk_output1", "R1 n2 y 1k\n*"), "no subcircuit instance"),
                              (read(ROUTED) + read(ROUTED), "two .subckt"),
                              (read(ROUTED).replace("Xu_blk_output1", "Xu_blk_u1_"), "instance Xu_blk_u1_ twice"),
                              (read(ROUTED).replace("n2 y vddl vss sg13g2_buf_1", "n2 y vddl sg13g2_buf_1"),
                               "3 nodes, the cell 4 pins"),
                              (read(ROUTED).replace("sg13g2_buf_1", "sg13g2_buf_2"), "not in")):
            with self.subTest(message=message):
                proc = self.run_check(text)
                self.assert_fails(proc, message)
                self.assertEqual(proc.stdout, "")

    def test_bad_block_argument(self):
        self.assert_fails(self.run_check(block=f"blk={BLOCK}"), "give MODULE=ROUTED_VERILOG=RAIL")


if __name__ == "__main__":
    unittest.main()
