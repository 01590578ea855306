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
