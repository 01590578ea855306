"""Known-answer tests of benches/column_caps.py on the hand-written netlists in tests/cases/column_caps/."""

import io
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import column_caps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "column_caps"


def figures(name):
    return column_caps.figures((CASES / name).read_text())


def main(*argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = column_caps.main(list(argv))
    return code, out.getvalue()


class Known(unittest.TestCase):
    def test_flat_column(self):
        # units f, fF and none, a continuation line, a name in capitals, the bl-blb capacitor on both lines
        got = figures("known.spice")
        self.assertAlmostEqual(got["bl_ff"], 2.0, delta=1e-6)
        self.assertAlmostEqual(got["blb_ff"], 2.0, delta=1e-6)
        self.assertAlmostEqual(got["mismatch_pct"], 0.0, delta=1e-6)
        self.assertAlmostEqual(got["coupling_ff"], 0.05, delta=1e-9)

    def test_schematic_column(self):
        # only the column's own capacitors: its 9 fF of estimated wire, not the cells' 1 fF
        got = figures("schematic.spice")
        self.assertAlmostEqual(got["bl_ff"], 9.0, delta=1e-6)
        self.assertAlmostEqual(got["blb_ff"], 9.0, delta=1e-6)

    def test_unequal_both_ways(self):
        got, swapped = figures("unequal.spice"), figures("unequal_swapped.spice")
        self.assertAlmostEqual(got["bl_ff"], 3.0, delta=1e-6)
        self.assertAlmostEqual(got["blb_ff"], 2.0, delta=1e-6)
        self.assertAlmostEqual(swapped["bl_ff"], 2.0, delta=1e-6)
        self.assertAlmostEqual(swapped["blb_ff"], 3.0, delta=1e-6)
        # 100 |3 - 2| / 2.5, the same in both orders, never negative
        self.assertAlmostEqual(got["mismatch_pct"], 40.0, delta=1e-6)
        self.assertAlmostEqual(swapped["mismatch_pct"], 40.0, delta=1e-6)

    def test_column_twice(self):
        # ngspice simulates the first definition: 2 fF on each line, not the second's 3 fF
        got = figures("two_columns.spice")
        self.assertAlmostEqual(got["bl_ff"], 2.0, delta=1e-6)
        self.assertAlmostEqual(got["blb_ff"], 2.0, delta=1e-6)

    def test_main_prints_figures(self):
        code, out = main(str(CASES / "unequal.spice"))
        self.assertEqual(code, 0)
        self.assertIn("bl_ff = 3\n", out)
        self.assertIn("blb_ff = 2\n", out)
        self.assertIn("mismatch_pct = 40\n", out)


class Refused(unittest.TestCase):
    def assert_fails(self, name):
        with self.assertRaises(column_caps.Unreadable):
            figures(name)
        self.assertEqual(main(str(CASES / name))[0], 1)

    def test_no_column(self):
        self.assert_fails("no_column.spice")


    def test_no_capacitor_on_blb(self):
        self.assert_fails("no_blb.spice")

    def test_value_not_a_number(self):
        self.assert_fails("garbled_value.spice")

    def test_cut_short(self):
        self.assert_fails("cut_short.spice")

    def test_missing_or_empty_file(self):
        self.assertEqual(main(str(CASES / "none.spice"))[0], 1)
        with self.assertRaises(column_caps.Unreadable):
            column_caps.figures("")


if __name__ == "__main__":
    unittest.main()
