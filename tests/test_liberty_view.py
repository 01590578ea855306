"""scripts/liberty_view.py on the inputs in tests/cases/liberty/: raw.lib (a reduced write_timing_model output: every
macro pin, two array-side ones, scalar checks of 0.1/0.2 (hold) and 0.3/0.4 ns (set-up), chal_mode's 0.12/0.21 and
0.32/0.41, clock-to-output tables of 1 and 2 ns), figures_none.txt (the same checks measured, two path ends each),
figures_sdc.txt (the worst of each 1.1 times),
mpw.rpt (five pulse width checks) and derate.sdc (0.95 early, 1.05 late)."""
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import liberty_view as lv  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "liberty")


def case(name):
    return os.path.join(CASES, name)


class Worst(unittest.TestCase):
    def test_worst_is_the_largest_in_either_order(self):
        self.assertEqual(lv.worst_checks({("a", "rise", "setup", "rise"): [0.2, 0.5]}), {("a", "rise", "setup", "rise"): 0.5})
        self.assertEqual(lv.worst_checks({("a", "rise", "setup", "rise"): [0.5, 0.2]}), {("a", "rise", "setup", "rise"): 0.5})
        self.assertEqual(lv.worst_checks({("a", "rise", "hold", "rise"): [-0.3, -0.1]}), {("a", "rise", "hold", "rise"): -0.1})

    def test_min_period_same_and_opposite_edges(self):
        # same edge: 5 - 0.5; opposite edge: 5 - 2 x 1.0 (a factor of 2 missing would give 4.0 and win)
        self.assertAlmostEqual(lv.min_period(5.0, {("rise", "rise"): [0.5], ("rise", "fall"): [1.0]}), 4.5)
        self.assertAlmostEqual(lv.min_period(5.0, {("rise", "rise"): [2.0], ("fall", "rise"): [0.4]}), 4.2)
        self.assertAlmostEqual(lv.min_period(5.0, {("fall", "rise"): [0.4], ("rise", "rise"): [2.0]}), 4.2)


class PulseWidths(unittest.TestCase):
    def test_known_widths_and_polarity_from_the_open_edge(self):
        widths = lv.read_pulse_widths(case("mpw.rpt"))
        # clk high: 2.5 - 2.2 and 2.5 - 2.1 (the larger); low: the check that opens on the fall, 2.5 - 2.3
        self.assertAlmostEqual(widths["clk"]["high"], 0.4)
        self.assertAlmostEqual(widths["clk"]["low"], 0.2)
        self.assertAlmostEqual(widths["probe_rst_n"]["low"], 0.3)
        self.assertAlmostEqual(widths["probe_pd"]["high"], 0.6)
        self.assertNotIn("high", widths["probe_rst_n"])

    def test_missing_or_garbled_report_fails(self):
        with self.assertRaises(lv.ViewError):
            lv.read_pulse_widths(case("no_such.rpt"))
        with self.assertRaises(lv.ViewError):
            lv.read_pulse_widths(case("garbled.lib"))


class Derates(unittest.TestCase):
    def test_sdc_derates(self):
        self.assertEqual(lv.sdc_derates(case("derate.sdc")), (0.95, 1.05))

    def test_one_missing_fails(self):
        with self.assertRaises(lv.ViewError):
            lv.sdc_derates(case("derate_late_only.sdc"))


class Figures(unittest.TestCase):
    def test_reads_and_refuses_the_other_derate(self):
        figures = lv.read_figures(case("figures_sdc.txt"), "sdc")
        self.assertEqual(figures["period"], 5.0)
        self.assertEqual(len(figures["checks"][("start", "rise", "setup", "rise")]), 2)
        with self.assertRaises(lv.ViewError):
            lv.read_figures(case("figures_sdc.txt"), "none")

    def test_garbled_line_and_cut_file_fail(self):
        work = tempfile.mkdtemp()
        try:
            text = open(case("figures_sdc.txt")).read()
            bad = os.path.join(work, "figures.txt")
            open(bad, "w").write(text.replace("check start rise setup rise", "check start rise setup rising", 1))
            with self.assertRaises(lv.ViewError):
                lv.read_figures(bad, "sdc")
            open(bad, "w").write("\n".join(line for line in text.splitlines() if not line.startswith("output valid")))
            with self.assertRaises(lv.ViewError):
                lv.read_figures(bad, "sdc")
        finally:
            shutil.rmtree(work)


class View(unittest.TestCase):
    def build(self, **replace):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        for name in ("raw.lib", "figures_none.txt", "figures_sdc.txt", "mpw.rpt"):
            shutil.copy(case(name), work)
        for name, (old, new) in replace.items():
            path = os.path.join(work, name)
            text = open(path).read()
            self.assertIn(old, text)
            open(path, "w").write(text.replace(old, new, 1))
        out = os.path.join(work, "view.lib")
        status = lv.main(["--sdc", case("derate.sdc"), "--corner-dir", work, "--out", out])
        if status:
            return status, ""
        with open(out) as handle:
            return status, handle.read()

    def test_view(self):
        status, text = self.build()
        self.assertEqual(status, 0)
        self.assertIn('cell("knotrow_macro")', text)
        body = text.split("*/", 1)[1]
        self.assertNotIn('pin("sleep")', body)
        self.assertNotIn("sa_out", body)
        self.assertNotIn("area", body)
        for supply in ("vdd", "vddc", "vss"):
            self.assertIn(f'pg_pin("{supply}")', text)
        # the worst derated set-up of start's rise: 0.3 x 1.1; its hold 0.1 x 1.1
        start = text[text.index('pin("start")'):text.index('pin("chal_bg")')]
        self.assertIn('values("0.33000")', start)
        self.assertIn('values("0.11000")', start)
        # rst_n's checks are recovery and removal
        rst = text[text.index('pin("rst_n")'):text.index('pin("pd")')]
        self.assertIn("recovery_rising", rst)
        self.assertIn("removal_rising", rst)
        self.assertNotIn("setup_rising", rst)
        self.assertIn("min_pulse_width_low : 0.30000;", rst)
        # clock to output x 1.05 (late), the shortest tree path x 0.95, the longest x 1.05; slews as they were
        valid = text[text.index('pin("valid")'):text.index('pin("ready")')]
        self.assertIn('values("1.05000,2.10000")', valid)
        self.assertIn('values("0.10000,0.50000")', valid)
        clk = text[text.index('pin("clk")'):text.index('pin("valid")')]
        self.assertIn('values("0.47500")', clk)
        self.assertIn('values("0.63000")', clk)
        self.assertIn("min_pulse_width_high : 0.40000;", clk)
        self.assertIn("min_period : 5.00000;", clk)

    def test_chal_mode_checks(self):
        # chal_mode's own arcs, derated (x 1.1): set-up 0.352 (rise) and 0.451 (fall), hold 0.132 and 0.231; the
        # datasheet's table takes the worst edge of each
        status, text = self.build()
        self.assertEqual(status, 0)
        mode = text[text.index('pin("chal_mode")'):text.index('pin("selftest")')]
        for value in ("0.35200", "0.45100", "0.13200", "0.23100"):
            self.assertIn(f'values("{value}")', mode)
        self.assertNotIn('values("0.33000")', mode)
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        for name in ("raw.lib", "figures_none.txt", "figures_sdc.txt", "mpw.rpt"):
            shutil.copy(case(name), work)
        table = os.path.join(work, "table.txt")
        self.assertEqual(lv.main(["--sdc", case("derate.sdc"), "--corner-dir", work, "--out",
                                  os.path.join(work, "v.lib"), "--table", table]), 0)
        lines = open(table).read().splitlines()
        self.assertIn("case setup chal_mode = 0.451", lines)
        self.assertIn("case hold chal_mode = 0.231", lines)
        self.assertIn("case setup chal_bg = 0.440", lines)

    def test_chal_mode_missing_fails(self):
        # a model or a measurement without chal_mode's checks writes no view
        status, _ = self.build(**{"raw.lib": ('pin("chal_mode")', 'pin("chal_mode_gone")')})
        self.assertEqual(status, 1)
        status, _ = self.build(**{"figures_sdc.txt": ("check chal_mode fall setup rise 0.45100 a/D\n"
                                                      "check chal_mode fall setup rise 0.39600 b/D\n", "")})
        self.assertNotEqual(status, 0)

    def test_model_and_measurement_disagree(self):
        # the model's set-up of start 1 ps off the measurement is accepted, 10 ps is not
        status, _ = self.build(**{"raw.lib": ('values("0.30000")', 'values("0.30090")')})
        self.assertEqual(status, 0)
        status, _ = self.build(**{"raw.lib": ('values("0.30000")', 'values("0.31000")')})
        self.assertEqual(status, 1)

    def test_garbled_or_missing_model_fails(self):
        status, _ = self.build(**{"raw.lib": ('    pin("clk") {', '    pin("clk") {{')})
        self.assertEqual(status, 1)
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        for name in ("figures_none.txt", "figures_sdc.txt", "mpw.rpt"):
            shutil.copy(case(name), work)
        self.assertEqual(lv.main(["--sdc", case("derate.sdc"), "--corner-dir", work, "--out", os.path.join(work, "v.lib")]), 1)


if __name__ == "__main__":
    unittest.main()
