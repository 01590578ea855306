"""Tests of scripts/ci_bench_times.py on run folders with set file times."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import ci_bench_times as ct  # noqa: E402


def run(root, path, start, end):
    """A run folder whose command line is written at start and its log last at end (seconds)."""
    folder = Path(root, path)
    folder.mkdir(parents=True)
    cmd, log = folder / "run.log.cmd", folder / "run.log"
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


class BenchTimes(unittest.TestCase):
    def test_known_minutes_both_orders(self):
        for first, second in ((180, 300), (300, 180)):
            with tempfile.TemporaryDirectory() as root:
                run(root, "spec/memtest/tt", 1000, 1000 + first)
                run(root, "spec/memtest/ss_cold", 2000, 2000 + second)
                run(root, "spec/sleep/ff_hot", 1000, 1060)
                rows = {row[1]: row for row in ct.table([root])}
                self.assertEqual(rows["spec/memtest"][2], 2)
                self.assertAlmostEqual(rows["spec/memtest"][3], 5.0)     # the longer run, whichever comes first
                self.assertAlmostEqual(rows["spec/memtest"][4], 8.0)
                self.assertAlmostEqual(rows["spec/sleep"][4], 1.0)
                self.assertEqual(ct.table([root])[0][1], "spec/memtest")  # most core-minutes first

    def test_two_thread_bench_counts_twice(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "spec/flow/tt", 0, 240)
            self.assertAlmostEqual(ct.table([root])[0][4], 8.0)

    def test_fault_runs_grouped(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "faults/header_tenth_width/spec/wake_count/tt", 0, 120)
            self.assertEqual(ct.table([root])[0][1], "faults/header_tenth_width")

    def test_hd_runs_against_the_mean_hd_run(self):
        # hd runs of 3 and 5 minutes: one hd-run is 4 core-minutes; memtest's 8 are 2 hd-runs; a CI of 40, 10
        for first, second in ((180, 300), (300, 180)):
            with tempfile.TemporaryDirectory() as root:
                run(root, "spec/hd/tt_sample_1", 0, first)
                run(root, "spec/hd/tt_sample_2", 0, second)
                run(root, "spec/memtest/tt", 0, 480)
                rows = ct.table([root])
                self.assertAlmostEqual(ct.hd_run_minutes(rows), 4.0)
                done = subprocess.run([sys.executable, str(SCRIPTS / "ci_bench_times.py"), "--total", "40", root],
                                      capture_output=True, text=True)
                self.assertEqual(done.returncode, 0, done.stderr)
                memtest = next(line for line in done.stdout.splitlines() if "spec/memtest" in line)
                self.assertEqual(memtest.split()[-1], "2.0")
                self.assertIn("CI: 40.0 core-minutes, 10.0 hd-runs", done.stdout)

    def test_no_yardstick_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "spec/memtest/tt", 0, 480)
            with self.assertRaises(ct.Missing):
                ct.hd_run_minutes(ct.table([root]))
            done = subprocess.run([sys.executable, str(SCRIPTS / "ci_bench_times.py"), root], capture_output=True)
            self.assertNotEqual(done.returncode, 0)

    def test_garbled_total_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "spec/hd/tt_sample_1", 0, 180)
            done = subprocess.run([sys.executable, str(SCRIPTS / "ci_bench_times.py"), "--total", "many", root],
                                  capture_output=True)
            self.assertNotEqual(done.returncode, 0)

    def test_missing_or_empty_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(ct.Missing):
                ct.table([root])
            with self.assertRaises(ct.Missing):
                ct.table([root + "/none"])
            done = subprocess.run([sys.executable, str(SCRIPTS / "ci_bench_times.py"), root], capture_output=True)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
