"""knotrow_measure.py on logs that ngspice writes here: its print formats, and the wakeup deck's measure lines
on a synthetic deck (tests/wakeup_deck.py) with figures worked out by hand. Fails if ngspice is missing."""

import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE))
import knotrow_measure as measure  # noqa: E402
import wakeup_deck  # noqa: E402
from knotrow_plan import COLUMNS  # noqa: E402

WAKE_FIGURES = ("wake_ns", "pj_per_bit", "vddv_ramp_ns", "vddv_droop_pct", "wake_margin_ns")


def ngspice_log(text, folder):
    """The log of one batch run as signoff takes it: stdout line-buffered, stderr into the same file."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    deck, log = Path(folder) / "deck.sp", Path(folder) / "run.log"
    deck.write_text(text)
    with log.open("w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=120)
    if done.returncode != 0:
        raise AssertionError(f"ngspice exit {done.returncode}: {log.read_text()[-2000:]}")
    return log


def post(log):
    """(exit code, {figure: [printed values]}) of the wakeup post script on a log."""
    done = subprocess.run([sys.executable, str(HERE.parent / "benches" / "knotrow_measure.py"), "wakeup", str(log)],
                          capture_output=True, text=True, timeout=60)
    printed = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed.setdefault(name, []).append(float(value))
    return done.returncode, printed


class PrintFormats(unittest.TestCase):
    def test_what_ngspice_prints_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            text = ngspice_log((HERE / "cases" / "measure" / "print_formats.sp").read_text(), folder).read_text()
        found = measure.read_levels(text)
        want = {"vdd_v": 1.2, "t_rise": 10.5e-9, "t_fall": 20.5e-9, "v_max": 1.2, "t_high": 10e-9,
                "q_load": -5e-12,  # 1 mA for 5 ns, drawn from vvdd
                "rise_ns": 10.5, "tiny": 1.23e-20, "big": 1.23457e6, "small": -0.000123}
        for name, value in want.items():
            self.assertAlmostEqual(found[name] / value, 1.0, places=6, msg=name)
        self.assertIsNone(found["t_never"])   # WHEN never met
        self.assertIsNone(found["v_later"])   # at= a vector the failed measure never made
        self.assertEqual(found["huge"], math.inf)
        self.assertTrue(math.isnan(found["nothing"]))
        levels = measure.Levels(found)
        self.assertFalse(levels.has("t_never") or levels.has("huge") or levels.has("nothing"))
        with self.assertRaises(measure.Garbled):  # echo of a variable that was never made: an empty value
            levels.has("later_ns")


class WakeupDeck(unittest.TestCase):
    """Hand-worked answers of the synthetic deck: pd at half the supply 22.55 ns, valid 130.3 ns rising and 135.3 ns
    falling, ready rising 2.5 ns before valid (the capture edge); 100 uA for 60 ns drawn from vdd between pd falling
    and valid rising (6 pC), more before and after;
    sleep 37.55 ns, vddv 95 % at 47.5 ns, the latest bitline at 49.5 ns, the first wordline at 75.05 ns; vddv dips to short_min in the short window, read_min in the read window
    and deeper outside both."""

    def run_deck(self, **variant):
        with tempfile.TemporaryDirectory() as folder:
            log = ngspice_log(wakeup_deck.deck(**variant), folder)
            return log.read_text(), post(log)

    def test_known_answers(self):
        for short_min, read_min, droop in ((1.16, 1.13, 0.07 / 1.2 * 100), (1.10, 1.13, 0.10 / 1.2 * 100)):
            text, (status, printed) = self.run_deck(short_min=short_min, read_min=read_min)
            self.assertEqual(status, 0)
            for name in WAKE_FIGURES:  # printed once, by the post script and not by the deck
                self.assertEqual(len(printed[name]), 1, msg=name)
                self.assertNotIn(name, measure.read_levels(text))
            got = {name: values[0] for name, values in printed.items()}
            self.assertAlmostEqual(got["wake_ns"], 130.3 - 22.55, delta=1e-3)
            self.assertAlmostEqual(got["pj_per_bit"], 6e-12 * 1.2 / 16 * 1e12, delta=1e-4)
            self.assertAlmostEqual(got["vddv_ramp_ns"], 47.5 - 37.55, delta=1e-3)
            self.assertAlmostEqual(got["vddv_droop_pct"], droop, delta=1e-3)
            self.assertAlmostEqual(got["wake_margin_ns"], 75.05 - 49.5, delta=1e-3)   # the late bitline, not vddv
            self.assertEqual((got["errors"], got["write_errors"], got["unequal_columns"], got["repeat_flips"]),
                             (0, 0, 0, 0))

    def test_second_valid_edge_missing(self):
        # the repeat's `let t_at = repeat_tv ...` fails and ngspice keeps t_at from the first challenge's step, so
        # the repeat's levels are measured and look plausible: only the missing repeat_tv may count them
        text, (status, printed) = self.run_deck(valid_rises=1)
        self.assertIsNone(measure.read_levels(text)["repeat_tv"])
        self.assertEqual(status, 0)
        got = {name: values[0] for name, values in printed.items()}
        # repeat: ready low at the old t_at, 16 bits and valid, 16 flips against the first answer
        self.assertEqual((got["errors"], got["write_errors"], got["unequal_columns"], got["repeat_flips"]),
                         (1 + COLUMNS + 1 + COLUMNS, 2 * COLUMNS, COLUMNS, COLUMNS))
        self.assertAlmostEqual(got["wake_ns"], 130.3 - 22.55, delta=1e-3)

    def test_no_valid_edge_fails(self):
        text, (status, printed) = self.run_deck(valid_rises=0)
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})
        got = measure.challenge_figures(measure.Levels(measure.read_levels(text)), "wakeup")
        self.assertEqual((got["errors"], got["write_errors"], got["unequal_columns"], got["repeat_flips"]),
                         (2 * (1 + COLUMNS + 1) + COLUMNS, 4 * COLUMNS, 2 * COLUMNS, COLUMNS))


if __name__ == "__main__":
    unittest.main()
