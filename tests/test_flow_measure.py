"""Known-answer tests of benches/flow_measure.py on reports in the flow's layout (tests/cases/flow/).

Each case folder holds only what differs from tests/cases/flow/known: a run is the known reports with the
case's files laid over them, in a scratch folder.
"""

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow_measure as measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SCRATCH = tempfile.TemporaryDirectory(prefix="flow_measure_")


def tearDownModule():
    SCRATCH.cleanup()


def run_folder(case=None, remove=()):
    """The known reports, overlaid with the case's files, less the files in remove."""
    path = Path(tempfile.mkdtemp(dir=SCRATCH.name)) / "run"
    shutil.copytree(CASES / "known", path)
    if case:
        shutil.copytree(CASES / case, path, dirs_exist_ok=True)
    for name in remove:
        (path / name).unlink()
    return path


def run_main(path):
    """flow_measure's exit status, what it printed, and its error text."""
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = measure.main(["--timing", str(path / "timing"), "--drc", str(path / "5_route_drc.rpt"),
                               "--route-log", str(path / "route_log.txt")])
    return status, out.getvalue(), err.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_known_reports(self):
        # slow: 0.1007 / 0.1857; fast: -0.2500 (a miss keeps its sign) / 0.0479; 4 DRC entries + 2 unrouted nets
        status, out, err = run_main(run_folder())
        self.assertEqual(status, 0, err)
        self.assertEqual(out.splitlines(), [
            "setup_slack_slow_ns = 0.1007",
            "hold_slack_slow_ns = 0.1857",
            "setup_slack_fast_ns = -0.2500",
            "hold_slack_fast_ns = 0.0479",
            "route_violations = 6",
            "read_launch_skew_slow_ns = 0.4000",
            "read_launch_skew_fast_ns = 0.2500",
        ])

    def test_known_figures_by_name(self):
        path = run_folder()
        values = dict(measure.figures(path / "timing", path / "5_route_drc.rpt", path / "route_log.txt"))
        self.assertAlmostEqual(values["setup_slack_slow_ns"], 0.1007, places=6)
        self.assertAlmostEqual(values["hold_slack_slow_ns"], 0.1857, places=6)
        self.assertAlmostEqual(values["setup_slack_fast_ns"], -0.2500, places=6)
        self.assertAlmostEqual(values["hold_slack_fast_ns"], 0.0479, places=6)
        self.assertEqual(values["route_violations"], 6)

    def test_clean_route_empty_report(self):
        # the router's empty report and a log ending on 0; a negative hold slack stays negative
        status, out, err = run_main(run_folder("clean"))
        self.assertEqual(status, 0, err)
        self.assertIn("hold_slack_fast_ns = -0.0120", out.splitlines())
        self.assertIn("setup_slack_slow_ns = 0.5342", out.splitlines())
        self.assertIn("route_violations = 0", out.splitlines())

    def test_read_launch_skew_worst_in_either_order(self):
        # slow: eqb's release is the latest (3.65) and saen the earliest (3.25); fast: wl_en the latest (3.10), saen
        # the earliest (2.85): the figure follows whichever control is last
        _, slow = measure.launch_arrivals(CASES / "known" / "timing" / "slow" / "launch.rpt")
        _, fast = measure.launch_arrivals(CASES / "known" / "timing" / "fast" / "launch.rpt")
        self.assertAlmostEqual(measure.read_launch_skew(slow), 0.40, places=6)
        self.assertAlmostEqual(measure.read_launch_skew(fast), 0.25, places=6)
        swapped = {name: dict(edges) for name, edges in slow.items()}
        swapped["wl_en"][("v", "rise")], swapped["eqb"][("v", "rise")] = (3.41, 3.70), (3.42, 3.58)
        self.assertAlmostEqual(measure.read_launch_skew(swapped), 0.45, places=6)

    def test_launch_arrivals_read(self):
        mean, ports = measure.launch_arrivals(CASES / "known" / "timing" / "slow" / "launch.rpt")
        self.assertAlmostEqual(mean, 0.5, places=6)
        self.assertEqual(ports["saen"][("v", "rise")], (3.25, 3.30))
        self.assertNotIn(("^", "rise"), ports["saen"])
        self.assertEqual(ports["wd"][("^", "fall")], (0.73, 0.81))

    def test_drc_entries_counted(self):
        self.assertEqual(measure.drc_violations(CASES / "known" / "5_route_drc.rpt"), 4)
        self.assertEqual(measure.drc_violations(CASES / "clean" / "5_route_drc.rpt"), 0)

    def test_final_count_is_the_last_in_either_order(self):
        self.assertEqual(measure.final_route_violations(CASES / "route_logs" / "falling.txt"), 2)
        self.assertEqual(measure.final_route_violations(CASES / "route_logs" / "rising.txt"), 9)


class Failures(unittest.TestCase):
    def assert_fails(self, path, words):
        status, out, err = run_main(path)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "", "no figure may be printed from a bad report")
        self.assertIn(words, err)

    def test_missing_fast_report(self):
        self.assert_fails(run_folder(remove=["timing/fast/worst_slack.rpt"]), "no such report")

    def test_missing_drc_report(self):
        self.assert_fails(run_folder(remove=["5_route_drc.rpt"]), "no such report")

    def test_missing_unrouted_report(self):
        self.assert_fails(run_folder(remove=["timing/slow/unrouted.rpt"]), "no such report")

    def test_missing_check_setup_report(self):
        self.assert_fails(run_folder(remove=["timing/slow/check_setup.rpt"]), "no such report")

    def test_unconstrained_input(self):
        # check_setup's warning on an input with no set_input_delay (the flow's run before chal_mode was in the SDC)
        self.assert_fails(run_folder("unconstrained"), "1 input port missing set_input_delay. chal_mode")

    def test_garbled_slack(self):
        self.assert_fails(run_folder("garbled_slack"), "not a number")

    def test_no_constrained_path(self):
        self.assert_fails(run_folder("no_path"), "no constrained path")

    def test_duplicate_slack_line(self):
        self.assert_fails(run_folder("duplicate_slack"), "a second 'worst slack max' line")

    def test_drc_report_cut_short(self):
        self.assert_fails(run_folder("cut_drc"), "no bbox line")

    def test_drc_report_disagrees_with_log(self):
        self.assert_fails(run_folder("count_mismatch"), "ends on 3")

    def test_unrouted_count_missing(self):
        self.assert_fails(run_folder("no_unrouted_line"), "'unrouted nets N' lines")

    def test_router_unfinished(self):
        with self.assertRaisesRegex(measure.ReportError, "did not finish"):
            measure.final_route_violations(CASES / "route_logs" / "unfinished.txt")

    def test_missing_launch_report(self):
        self.assert_fails(run_folder(remove=["timing/fast/launch.rpt"]), "no such report")

    def assert_launch_edit_fails(self, corner, old, new, words):
        """The known reports with one line of a corner's launch report changed must fail with words."""
        path = run_folder()
        report = path / "timing" / corner / "launch.rpt"
        self.assertIn(old, report.read_text())
        report.write_text(report.read_text().replace(old, new, 1))
        self.assert_fails(path, words)

    def test_launch_garbled(self):
        self.assert_launch_edit_fails("slow", "(clk v) r 3.2500:3.3000", "(clk v) r 3.2500:", "unreadable line")

    def test_launch_port_missing(self):
        path = run_folder()
        report = path / "timing" / "fast" / "launch.rpt"
        lines = report.read_text().splitlines(keepends=True)
        start = next(i for i, line in enumerate(lines) if line.startswith("launch saen "))
        report.write_text("".join(lines[:start] + lines[start + 2:]))
        self.assert_fails(path, "no arrival of saen")

    def test_launch_early_after_late(self):
        self.assert_launch_edit_fails("slow", "(clk v) r 3.2500:3.3000", "(clk v) r 3.3500:3.3000", "after the late")

    def test_launch_no_mean(self):
        path = run_folder()
        report = path / "timing" / "slow" / "launch.rpt"
        report.write_text("".join(report.read_text().splitlines(keepends=True)[1:]))
        self.assert_fails(path, "no mean_clock_arrival line")

    def test_missing_slack_line(self):
        path = run_folder()
        text = (path / "timing" / "slow" / "worst_slack.rpt").read_text()
        (path / "timing" / "slow" / "worst_slack.rpt").write_text(text.replace("worst slack min 0.1857\n", ""))
        self.assert_fails(path, "no 'worst slack min' line")


if __name__ == "__main__":
    unittest.main()
