"""Known-answer tests of benches/array_caps.py on flat array netlists made here: each column's bl and blb 18 fF unless
a test says otherwise, 0.4 fF of it between blb of a column and bl of the next."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import array_caps  # noqa: E402



def netlist(bl=None, blb=None, drop=None, garble=False):
    """A flat knotrow_array: per column a capacitor to vss on bl and on a piece of blb (NET__1), and the 0.4 fF between
    neighbours, so that each line totals bl[c] or blb[c] (18 fF by default); drop leaves out every capacitor on that
    net, garble adds a word to one capacitor."""
    bl, blb = bl or {}, blb or {}
    lines = [".subckt knotrow_array wl_0 preb vddv vss"]
    for c in range(16):
        lines.append(f"C{3 * c} xcol{c}_bl vss {bl.get(c, 18.0) - (0.4 if c > 0 else 0.0):.4f}f")
        lines.append(f"C{3 * c + 1} xcol{c}_blb__1 vss {blb.get(c, 18.0) - (0.4 if c < 15 else 0.0):.4f}fF")
        if c < 15:
            lines.append(f"C{3 * c + 2} xcol{c}_blb xcol{c + 1}_bl 0.4f")
    lines = [line for line in lines if drop is None or f" {drop} " not in line]
    if garble:
        lines[1] += " extra"
    lines += ["X1 xcol0_bl wl_0 xcol0_xc0_q vss sg13_lv_nmos w=0.15u l=0.13u", ".ends knotrow_array"]
    return "\n".join(lines) + "\n"


CASES = {
    "balanced.spice": netlist(),
    # column 2 at 1 % and column 9 at 2 %, and the other way round: the worst is 2 % in both orders
    "two_unequal.spice": netlist(blb={2: 18.18, 9: 18.36}),
    "two_unequal_swapped.spice": netlist(blb={2: 18.36, 9: 18.18}),
    "bl_heavy.spice": netlist(bl={5: 20.0}),
    "column_missing.spice": netlist(drop="xcol7_bl"),
    "garbled.spice": netlist(garble=True),
    "no_array.spice": ".subckt knotrow_column bl blb\nC1 bl 0 1f\n.ends knotrow_column\n",
}


def figures(name):
    return array_caps.figures(CASES[name])


def main(*argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = array_caps.main(list(argv))
    return code, out.getvalue()


class Known(unittest.TestCase):
    def test_balanced(self):
        # every line 18 fF: the neighbour's 0.4 fF counts on both of its lines, a piece xcol_blb__1 on blb
        got = figures("balanced.spice")
        for name in ("bl_0_ff", "blb_0_ff", "bl_7_ff", "blb_7_ff", "bl_15_ff", "blb_15_ff"):
            self.assertAlmostEqual(got[name], 18.0, delta=1e-6, msg=name)
        self.assertAlmostEqual(got["neighbour_coupling_max_ff"], 0.4, delta=1e-9)
        self.assertAlmostEqual(got["bitline_imbalance_pct"], 0.0, delta=1e-6)
        self.assertAlmostEqual(got["first_bl_minus_blb_ff"], 0.0, delta=1e-6)
        self.assertAlmostEqual(got["last_bl_minus_blb_ff"], 0.0, delta=1e-6)

    def test_worst_in_both_orders(self):
        for name in ("two_unequal.spice", "two_unequal_swapped.spice"):
            got = figures(name)
            self.assertAlmostEqual(got["bitline_imbalance_pct"], 2.0, delta=1e-6, msg=name)

    def test_bl_heavier(self):
        # 100 |20 - 18| / 20, not / 18 and never negative
        self.assertAlmostEqual(figures("bl_heavy.spice")["bitline_imbalance_pct"], 10.0, delta=1e-6)

    def test_main_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "flat.spice"
            path.write_text(CASES["two_unequal.spice"])
            code, out = main(str(path))
        self.assertEqual(code, 0)
        self.assertIn("bitline_imbalance_pct = 2", out)


class Refused(unittest.TestCase):
    def test_missing_column_line(self):
        with self.assertRaises(array_caps.Unreadable):
            figures("column_missing.spice")

    def test_garbled_capacitor(self):
        with self.assertRaises(array_caps.Unreadable):
            figures("garbled.spice")

    def test_no_array(self):
        with self.assertRaises(array_caps.Unreadable):
            figures("no_array.spice")

    def test_no_netlist(self):
        code, _ = main(str(ROOT / "tests" / "cases" / "absent.spice"))
        self.assertEqual(code, 1)
