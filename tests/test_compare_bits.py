"""Tests of benches/compare_bits.py on run folders with known cell levels."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import compare_bits as cb  # noqa: E402
from knotrow_measure import Garbled  # noqa: E402


def log(levels, vdd=1.2, prefix="golden_"):
    lines = [f"{prefix}vdd_v = {vdd:.6e}"]
    lines += [f"{prefix}i0_s0_aq_{c} = {v:.6e}" for c, v in enumerate(levels)]
    return "\n".join(lines) + "\n"


def folder(root, runs):
    for name, text in runs.items():
        Path(root, name).mkdir(parents=True)
        Path(root, name, "run.log").write_text(text)
    return root


class CompareBits(unittest.TestCase):
    def test_known_differences_both_orders(self):
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as b:
            folder(a, {"tt_sample_1": log([1.2, 0.0, 1.2, 0.0]), "tt_sample_2": log([0.0, 0.0])})
            folder(b, {"tt_sample_1": log([1.2, 1.2, 0.0, 0.0]), "tt_sample_2": log([0.0, 0.0])})
            for x, y in ((a, b), (b, a)):
                figures = cb.compare(x, y)
                self.assertEqual(figures["levels_differ"], 2)
                self.assertEqual(figures["differ_tt_sample_1"], 2)
                self.assertEqual(figures["differ_tt_sample_2"], 0)
                self.assertEqual(figures["levels_compared"], 6)
                self.assertEqual(figures["runs_compared"], 2)

    def test_each_condition_against_its_own_supply(self):
        # 0.6 V is high at 1.08 V (half 0.54) and low at 1.32 V (half 0.66)
        self.assertEqual(cb.cell_bits(log([0.6], vdd=1.08)), {"golden_i0_s0_aq_0": True})
        self.assertEqual(cb.cell_bits(log([0.6], vdd=1.32)), {"golden_i0_s0_aq_0": False})

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as b:
            folder(a, {"tt_sample_1": log([1.2]), "tt_sample_2": log([1.2])})
            folder(b, {"tt_sample_1": log([1.2])})
            with self.assertRaises(Garbled):
                cb.compare(a, b)

    def test_garbled_or_empty_log_fails(self):
        with self.assertRaises(Garbled):
            cb.cell_bits(log([1.2]).replace("golden_vdd_v = ", "golden_vdd_x = "))
        with self.assertRaises(Garbled):
            cb.cell_bits("nothing printed\n")
        with self.assertRaises(Garbled):
            cb.cell_bits(log([1.2]).replace("aq_0 = 1.200000e+00", "aq_0 = 1.2.0"))

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as b:
            folder(a, {"tt_sample_1": log([1.2])})
            folder(b, {"tt_sample_1": log([0.0])})
            done = subprocess.run([sys.executable, str(BENCHES / "compare_bits.py"), a, b], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("levels_differ = 1", done.stdout)
            self.assertNotEqual(subprocess.run([sys.executable, str(BENCHES / "compare_bits.py"), a, a + "x"],
                                               capture_output=True).returncode, 0)


if __name__ == "__main__":
    unittest.main()
