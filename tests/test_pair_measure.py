"""Known-answer tests of benches/pair_measure.py on waveforms written here in wrdata's layout."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pair_measure as measure  # noqa: E402

VDD = 1.2
STEP = 10e-12


def wave(resolved_ns, high=True, agree=True, end_ns=17.0):
    """A run: wordline 5.0 to 12.5 ns, preb falls at 15 ns; both cells' splits fall to 0 at the wordline rise and
    climb linearly back to the supply, crossing 80 % of it at resolved_ns. high: cell 3 ends at q = 1."""
    rows = []
    n = round(end_ns * 1e-9 / STEP)
    for k in range(n + 1):
        t = k * STEP
        ns = t * 1e9
        wl = VDD if 5.0 <= ns < 12.5 else 0.0
        preb = VDD if ns < 15.0 else 0.0
        if ns < 5.0:
            split = VDD
        else:  # 0 at 5 ns, 0.8 VDD at resolved_ns
            split = min(VDD, 0.8 * VDD * (ns - 5.0) / (resolved_ns - 5.0))
        q3 = VDD / 2 + (split / 2 if high else -split / 2)
        q8 = q3 if agree else VDD - q3
        state3 = (VDD - 1e-9, 1e-9) if ns < 5.0 else (q3, VDD - q3)
        state8 = (1e-9, VDD - 1e-9) if ns < 5.0 else (q8, VDD - q8)
        rows.append([t, wl, preb, *state3, *state8, VDD])
    lines = [" ".join(f"{name:<17}" for name in measure.COLUMNS)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


SCRATCH = tempfile.TemporaryDirectory(prefix="pair_measure_")


def tearDownModule():
    SCRATCH.cleanup()


def folder(runs, found="1", log_extra=""):
    path = Path(tempfile.mkdtemp(dir=SCRATCH.name))
    (path / "run.log").write_text(f"search 3: d = 1e-5 V\npair_balanced_found = {found}\n{log_extra}")
    for k, text in enumerate(runs, 1):
        if text is not None:
            (path / f"pair_run{k}").write_text(text)
    return path


class Known(unittest.TestCase):
    def test_margin_resolve_pulse_and_tau(self):
        got = measure.figures(folder([wave(7.0), wave(7.0, high=False), wave(6.0)]))
        self.assertAlmostEqual(got["pair_balanced_margin_ns"], 5.5, delta=0.02)   # 12.5 - 7.0
        self.assertAlmostEqual(got["pair_balanced_resolve_ns"], 2.0, delta=0.02)  # 7.0 - 5.0
        self.assertAlmostEqual(got["pair_balanced_pulse_ns"], 7.5, delta=0.02)
        self.assertAlmostEqual(got["pair_balanced_tau_ps"], 1000 / math.log(1000), delta=5)  # (2.0 - 1.0) ns / ln 1000
        self.assertEqual((got["pair_balanced_unequal"], got["pair_balanced_undecided"]), (0, 0))

    def test_worst_run_in_both_orders(self):
        for first, second in ((6.0, 9.0), (9.0, 6.0)):
            got = measure.figures(folder([wave(first), wave(second, high=False), wave(5.5)]))
            self.assertAlmostEqual(got["pair_balanced_margin_ns"], 3.5, delta=0.02)
            self.assertAlmostEqual(got["pair_balanced_resolve_ns"], 4.0, delta=0.02)

    def test_unresolved_until_restore_gives_negative_margin(self):
        got = measure.figures(folder([wave(16.0), wave(7.0, high=False), wave(6.0)]))
        self.assertAlmostEqual(got["pair_balanced_margin_ns"], -2.5, delta=0.02)  # open up to the restore at 15 ns

    def test_same_outcome_for_both_signs_is_undecided(self):
        got = measure.figures(folder([wave(7.0), wave(7.0), wave(6.0)]))
        self.assertEqual(got["pair_balanced_undecided"], 1)

    def test_search_not_found_is_undecided(self):
        got = measure.figures(folder([wave(7.0), wave(7.0, high=False), wave(6.0)], found="0"))
        self.assertEqual(got["pair_balanced_undecided"], 1)

    def test_unequal_rows_counted(self):
        got = measure.figures(folder([wave(7.0, agree=False), wave(7.0, high=False), wave(6.0, agree=False)]))
        self.assertEqual((got["pair_balanced_unequal"], got["pair_balanced_wide_unequal"]), (1, 1))


class Garbled(unittest.TestCase):
    def test_missing_run_file(self):
        self.assertEqual(measure.main([str(folder([wave(7.0), None, wave(6.0)]))]), 1)

    def test_missing_found_line(self):
        path = folder([wave(7.0), wave(7.0, high=False), wave(6.0)])
        (path / "run.log").write_text("search 3: d = 1e-5 V\n")
        self.assertEqual(measure.main([str(path)]), 1)

    def test_unreadable_value(self):
        text = wave(7.0).replace(" 1.2000000000e+00", " nan", 1)
        with self.assertRaises(measure.Garbled):
            measure.figures(folder([text, wave(7.0, high=False), wave(6.0)]))

    def test_wrong_columns(self):
        text = wave(7.0).replace("v(preb)", "v(eqb)", 1)
        with self.assertRaises(measure.Garbled):
            measure.figures(folder([wave(7.0), text, wave(6.0)]))

    def test_extracted_column_names(self):
        # on the extracted column the cells are flat nets, v(xcol.xc3_q): the same figures
        flat = [text.replace("xc3.q", "xc3_q").replace("xc8.q", "xc8_q")
                for text in (wave(7.0), wave(7.0, high=False), wave(6.0))]
        self.assertIn("v(xcol.xc8_qb)", flat[0].split("\n")[0])
        got = measure.figures(folder(flat))
        self.assertAlmostEqual(got["pair_balanced_margin_ns"], 5.5, delta=0.02)
        with self.assertRaises(measure.Garbled):  # a flat name of another cell is still a wrong column
            measure.figures(folder([flat[0].replace("xc8_qb", "xc9_qb"), *flat[1:]]))

    def test_wordline_that_never_falls(self):
        lines = wave(7.0).split("\n")
        fixed = [lines[0]] + [" ".join(line.split()[:1] + [f"{VDD: .10e}"] + line.split()[2:]) for line in lines[1:] if line]
        with self.assertRaises(measure.Garbled):
            measure.figures(folder(["\n".join(fixed) + "\n", wave(7.0, high=False), wave(6.0)]))


if __name__ == "__main__":
    unittest.main()
