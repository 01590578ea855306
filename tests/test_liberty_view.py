"""scripts/liberty_view.py on the inputs in tests/cases/liberty/: raw.lib (a reduced write_timing_model output of the
kit-cell block: its clock ports clk_logic and clk_wake with each clock arc written for both, wake_clr_n, iso_n, two
array-side ports, scalar checks of 0.1/0.2 (hold) and 0.3/0.4 ns (set-up), chal_mode's 0.12/0.21 and 0.32/0.41,
clock-to-output tables of 1 and 2 ns, valid's clearing arc from iso_n), figures_none.txt (the same checks measured,
two path ends each), figures_sdc.txt (the worst of each 1.1 times), mpw.rpt (four pulse width checks) and derate.sdc
(0.95 early, 1.05 late; the clock input 0.10 to 0.20 ns)."""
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
        self.assertAlmostEqual(widths["probe_wake_clr_n"]["low"], 0.3)
        self.assertNotIn("high", widths["probe_wake_clr_n"])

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

    def test_clock_input(self):
        self.assertEqual(lv.sdc_clock_input(case("derate.sdc")), (0.10, 0.20))
        with self.assertRaises(lv.ViewError):
            lv.sdc_clock_input(case("derate_late_only.sdc"))
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        bad = os.path.join(work, "swapped.sdc")
        open(bad, "w").write("set clock_input_least 0.20\nset clock_input_largest 0.10\n")
        with self.assertRaises(lv.ViewError):
            lv.sdc_clock_input(bad)


class MacroChecks(unittest.TestCase):
    CHECKS = {("start", "rise", "setup", "rise"): 0.5, ("start", "rise", "hold", "rise"): 0.1,
              ("wake_clr_n", "rise", "recovery", "rise"): 0.3, ("wake_clr_n", "rise", "removal", "rise"): -0.4}

    def test_known_answers(self):
        found = lv.macro_checks(self.CHECKS, (0.1, 0.2))
        # set-up less the clock input's least delay, hold plus its largest (swapped: 0.3 and 0.2)
        self.assertAlmostEqual(found[("start", "rise", "setup", "rise")], 0.4)
        self.assertAlmostEqual(found[("start", "rise", "hold", "rise")], 0.3)
        # rst_n on its rise: recovery 0.3 + 0.1 - 0.1, removal -0.4 + 0.2 - 0
        self.assertAlmostEqual(found[("rst_n", "rise", "recovery", "rise")], 0.3)
        self.assertAlmostEqual(found[("rst_n", "rise", "removal", "rise")], -0.2)
        # pd on its fall: recovery 0.3 + 2.0 - 0.1 (half the release, 1.0 ns, would give 1.2), removal -0.4 + 0.2 - 0.5
        self.assertAlmostEqual(found[("pd", "fall", "recovery", "rise")], 2.2)
        self.assertAlmostEqual(found[("pd", "fall", "removal", "rise")], -0.7)
        self.assertNotIn(("pd", "rise", "recovery", "rise"), found)
        self.assertNotIn(("wake_clr_n", "rise", "recovery", "rise"), found)

    def test_a_check_from_elsewhere_or_on_the_clear_fails(self):
        with self.assertRaises(lv.ViewError):
            lv.macro_checks({("iso_n", "rise", "setup", "rise"): 0.1}, (0.1, 0.2))
        with self.assertRaises(lv.ViewError):
            lv.macro_checks({("wake_clr_n", "fall", "recovery", "rise"): 0.1}, (0.1, 0.2))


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
        for name, (old, new, *count) in replace.items():  # the first occurrence, or count of them
            path = os.path.join(work, name)
            text = open(path).read()
            self.assertIn(old, text)
            open(path, "w").write(text.replace(old, new, *(count or [1])))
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
        for gone in ('pin("sleep")', "sa_out", "area", "clk_logic", "clk_wake", "wake_clr_n", "iso_n", "awake"):
            self.assertNotIn(gone, body)
        for supply in ("vdd", "vddc", "vss"):
            self.assertIn(f'pg_pin("{supply}")', text)
        # start's worst derated set-up of its rise, 0.3 x 1.1, less the clock input's 0.1; its hold 0.1 x 1.1 plus 0.2
        start = text[text.index('pin("start")'):text.index('pin("chal_bg")')]
        self.assertIn('values("0.23000")', start)
        self.assertIn('values("0.31000")', start)
        self.assertEqual(start.count("timing()"), 2)
        self.assertIn('related_pin : "clk";', start)
        # rst_n and pd from wake_clr_n's recovery (0.33) and removal (0.11): rst_n's rise 0.33 + 0.1 - 0.1 and
        # 0.11 + 0.2 - 0; pd's fall 0.33 + 2.0 - 0.1 and 0.11 + 0.2 - 0.5
        rst = text[text.index('pin("rst_n")'):text.index('pin("pd")')]
        self.assertIn("recovery_rising", rst)
        self.assertIn("removal_rising", rst)
        self.assertNotIn("setup_rising", rst)
        self.assertIn('rise_constraint(scalar) {\n          values("0.33000")', rst)
        self.assertIn('values("0.31000")', rst)
        self.assertIn("min_pulse_width_low : 0.30000;", rst)
        pd = text[text.index('pin("pd")'):text.index('pin("clk")')]
        self.assertIn('fall_constraint(scalar) {\n          values("2.23000")', pd)
        self.assertIn('values("-0.19000")', pd)
        self.assertNotIn("rise_constraint", pd)
        self.assertIn("min_pulse_width_high : 0.30000;", pd)
        # clock to output x 1.05 (late) plus the clock input's 0.2; slews as they were; the clearing arc from iso_n
        # and the clock's copies for clk_wake gone
        valid = text[text.index('pin("valid")'):text.index('pin("ready")')]
        self.assertIn('values("1.25000,2.30000")', valid)
        self.assertIn('values("0.10000,0.50000")', valid)
        self.assertEqual(valid.count("timing()"), 2)
        self.assertNotIn("combinational", valid)
        # the shortest tree path 0.5 x 0.95 + 0.1, the longest 0.6 x 1.05 + 0.2
        clk = text[text.index('pin("clk")'):text.index('pin("valid")')]
        self.assertIn('values("0.57500")', clk)
        self.assertIn('values("0.83000")', clk)
        self.assertIn("min_pulse_width_high : 0.40000;", clk)
        self.assertIn("min_period : 5.00000;", clk)

    def test_clock_copies_that_differ_fail(self):
        # the model's arcs from clk_wake must be clk_logic's: one that is not writes no view
        status, _ = self.build(**{"raw.lib": ('        related_pin : "clk_wake";\n        timing_type : setup_rising;\n'
                                              '        rise_constraint(scalar) {\n          values("0.30000");',
                                              '        related_pin : "clk_wake";\n        timing_type : setup_rising;\n'
                                              '        rise_constraint(scalar) {\n          values("0.60000");')})
        self.assertEqual(status, 1)

    def test_chal_mode_checks(self):
        # chal_mode's own arcs, derated (x 1.1) and moved by the clock input: set-up 0.352 and 0.451 less 0.1, hold
        # 0.132 and 0.231 plus 0.2; the datasheet's table takes the worst edge of each
        status, text = self.build()
        self.assertEqual(status, 0)
        mode = text[text.index('pin("chal_mode")'):text.index('pin("selftest")')]
        for value in ("0.25200", "0.35100", "0.33200", "0.43100"):
            self.assertIn(f'values("{value}")', mode)
        self.assertNotIn('values("0.23000")', mode)
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        for name in ("raw.lib", "figures_none.txt", "figures_sdc.txt", "mpw.rpt"):
            shutil.copy(case(name), work)
        table = os.path.join(work, "table.txt")
        self.assertEqual(lv.main(["--sdc", case("derate.sdc"), "--corner-dir", work, "--out",
                                  os.path.join(work, "v.lib"), "--table", table]), 0)
        lines = open(table).read().splitlines()
        self.assertIn("case setup chal_mode = 0.351", lines)
        self.assertIn("case hold chal_mode = 0.431", lines)
        self.assertIn("case setup chal_bg = 0.340", lines)
        self.assertIn("case recovery pd = 2.230", lines)
        self.assertIn("case clock to valid (rising edge) = 1.300", lines)

    def test_chal_mode_missing_fails(self):
        # a model or a measurement without chal_mode's checks writes no view
        status, _ = self.build(**{"raw.lib": ('pin("chal_mode")', 'pin("chal_mode_gone")')})
        self.assertEqual(status, 1)
        status, _ = self.build(**{"figures_sdc.txt": ("check chal_mode fall setup rise 0.45100 a/D\n"
                                                      "check chal_mode fall setup rise 0.39600 b/D\n", "")})
        self.assertNotEqual(status, 0)

    def test_model_and_measurement_disagree(self):
        # the model's set-up of start (both clock ports' copies) 1 ps off the measurement is accepted, 10 ps is not
        status, _ = self.build(**{"raw.lib": ('values("0.30000")', 'values("0.30090")', 2)})
        self.assertEqual(status, 0)
        status, _ = self.build(**{"raw.lib": ('values("0.30000")', 'values("0.31000")', 2)})
        self.assertEqual(status, 1)

    def test_garbled_or_missing_model_fails(self):
        status, _ = self.build(**{"raw.lib": ('    pin("clk_logic") {', '    pin("clk_logic") {{')})
        self.assertEqual(status, 1)
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        for name in ("figures_none.txt", "figures_sdc.txt", "mpw.rpt"):
            shutil.copy(case(name), work)
        self.assertEqual(lv.main(["--sdc", case("derate.sdc"), "--corner-dir", work, "--out", os.path.join(work, "v.lib")]), 1)


if __name__ == "__main__":
    unittest.main()


class MacroArea(unittest.TestCase):
    LEF = "VERSION 5.7 ;\nMACRO knotrow_macro\n  CLASS BLOCK ;\n  SIZE 179.000 BY 210.500 ;\n  PIN vss\n  END vss\nEND knotrow_macro\nEND LIBRARY\n"

    def lef(self, text):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        path = os.path.join(work, "knotrow_macro.lef")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_area(self):
        self.assertAlmostEqual(lv.lef_area(self.lef(self.LEF)), 179.0 * 210.5, places=6)
        # width and height swapped give the same area; half the height gives half of it
        self.assertAlmostEqual(lv.lef_area(self.lef(self.LEF.replace("179.000 BY 210.500", "210.500 BY 179.000"))),
                               179.0 * 210.5, places=6)
        self.assertAlmostEqual(lv.lef_area(self.lef(self.LEF.replace("210.500", "105.250"))), 179.0 * 105.25, places=6)

    def test_missing_or_garbled_lef_fails(self):
        with self.assertRaises(lv.ViewError):
            lv.lef_area(os.path.join(tempfile.gettempdir(), "no_such_knotrow_macro.lef"))
        for text in (self.LEF.replace("  SIZE 179.000 BY 210.500 ;\n", ""), self.LEF.replace("179.000", "wide"),
                     self.LEF.replace("MACRO knotrow_macro", "MACRO other").replace("END knotrow_macro", "END other"),
                     self.LEF.replace("210.500", "0"), ""):
            with self.assertRaises(lv.ViewError):
                lv.lef_area(self.lef(text))

    def test_view_carries_the_area(self):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        for name in ("raw.lib", "figures_none.txt", "figures_sdc.txt", "mpw.rpt"):
            shutil.copy(case(name), work)
        out = os.path.join(work, "view.lib")
        status = lv.main(["--sdc", case("derate.sdc"), "--corner-dir", work, "--out", out, "--lef", self.lef(self.LEF)])
        self.assertEqual(status, 0)
        text = open(out).read()
        self.assertEqual(text.count("area :"), 1)
        self.assertIn("area : 37679.5000;", text)
        status = lv.main(["--sdc", case("derate.sdc"), "--corner-dir", work, "--out", out,
                          "--lef", self.lef(self.LEF.replace("179.000", "x"))])
        self.assertEqual(status, 1)
