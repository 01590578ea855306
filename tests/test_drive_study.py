"""Tests of scripts/drive_study.py: each option changes what it says and nothing else, and the table's counts."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import drive_study as ds  # noqa: E402
from test_statistics_measure import a_wins, b_wins, plan_log  # noqa: E402

DECODER = (ROOT / "cells/knotrow_decoder.spice").read_text()
CORE = (ROOT / "cells/knotrow_core.spice").read_text()
DECK = (ROOT / "benches/sequence_drive.sp").read_text()


def changed(before, after):
    return [(x, y) for x, y in zip(before.splitlines(), after.splitlines()) if x != y]


class Options(unittest.TestCase):
    def test_driver_2_1_resizes_the_drivers_only(self):
        lines = changed(DECODER, ds.driver_2_1(DECODER))
        self.assertEqual(len(lines), 32)
        self.assertTrue(all("_drv_" in x and ("w=2u" in y or "w=1u" in y) for x, y in lines))

    def test_a_garbled_decoder_fails(self):
        with self.assertRaises(ds.Failed):
            ds.driver_2_1(DECODER.replace("Xr7_drv_p", "Xr7_drive_p"))
        with self.assertRaises(ds.Failed):
            ds.shared_rail(DECODER.replace("+ vddv vss\n", "+ vddv gnd\n"), CORE, ds.FEEDS["feed_1u"])

    def test_shared_rail_feeds_every_driver_and_sits_last(self):
        decoder, core = ds.shared_rail(DECODER, CORE, ds.FEEDS["feed_1u"])
        self.assertEqual(decoder.count(" vwl vddv sg13_lv_pmos w=8u"), 16)
        self.assertIn("+ vwl vddv vss\n", decoder)
        body = core[:core.index(".ends knotrow_core")].rstrip().splitlines()
        self.assertTrue(body[-1].startswith("XWLF en_b vwl vddv vss"))   # after the array and every other block
        self.assertIn(".subckt knotrow_wl_feed en_b vwl vddv vss\n" + ds.FEED_WIDE, core)
        self.assertEqual(sum(line.startswith("X") for line in DECODER.splitlines()),
                         sum(line.startswith("X") for line in decoder[:decoder.index(".ends knotrow_decoder")].splitlines()))

    def test_header_goes_last(self):
        deck = ds.behind_header(DECK)
        self.assertIn(" vddv 0 knotrow_core", deck)
        self.assertLess(deck.index("xi0 "), deck.index("xhdr 0 vdd vddv 0 knotrow_header"))
        self.assertEqual(deck.count("min v(vddv)"), len(ds.PLANS[ds.BENCH][1]))

    def test_cells_widened(self):
        column = "\n".join([
            ".subckt knotrow_column bl blb wl_3 vddv vss",
            "X1 xc3_q wl_3 bl vss sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0",
            "X2 vss xc3_qb xc3_q vss sg13_lv_nmos ad=57f pd=0.68u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0",
            "X3 xprech wl_3 bl vss sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0",
            ".ends knotrow_column"])
        with self.assertRaises(ds.Failed):   # one cell, not seventeen
            ds.widen_cells(column)
        # 16 cells and the dummy row's: two access devices and two pull-downs each
        rows = [column.splitlines()[1].replace("xc3", f"xc{r}") for r in range(34)] + \
               [column.splitlines()[2].replace("xc3", f"xc{r}") for r in range(34)]
        wide = ds.widen_cells("\n".join([column.splitlines()[0]] + rows + column.splitlines()[3:]))
        self.assertIn("X1 xc0_q wl_3 bl vss sg13_lv_nmos ad=0.075p pd=0.81u as=0.134p ps=1.44u w=0.2u", wide)
        self.assertIn("X2 vss xc0_qb xc0_q vss sg13_lv_nmos ad=0.076p pd=0.88u as=0.075p ps=0.91u w=0.4u", wide)
        self.assertIn("X3 xprech wl_3 bl vss sg13_lv_nmos ad=56.25f", wide)   # not a cell device

    def test_array_cells_widened(self):
        # the drawn array, flat: each column's nets prefixed xcol<c>_, 34 access devices and 34 pull-downs a column
        access = "X{n} xcol{c}_xc{r}_q wl_3 xcol{c}_bl vss sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u"
        pull = "X{n} vss xcol{c}_xc{r}_qb xcol{c}_xc{r}_q vss sg13_lv_nmos ad=57f pd=0.68u as=56.25f ps=0.71u w=0.3u l=0.13u"
        lines = [".subckt knotrow_array wl_3 vddv vss"]
        for c in range(2):
            for r in range(34):
                lines += [access.format(n=100 * c + 2 * r, c=c, r=r), pull.format(n=100 * c + 2 * r + 1, c=c, r=r)]
        lines.append(".ends knotrow_array")
        text = "\n".join(lines)
        wide = ds.widen_cells(text, columns=2)
        self.assertIn("X100 xcol1_xc0_q wl_3 xcol1_bl vss sg13_lv_nmos ad=0.075p pd=0.81u as=0.134p ps=1.44u w=0.2u", wide)
        self.assertIn("X101 vss xcol1_xc0_qb xcol1_xc0_q vss sg13_lv_nmos ad=0.076p pd=0.88u", wide)
        with self.assertRaises(ds.Failed):   # two columns' devices, sixteen expected
            ds.widen_cells(text, columns=16)

    def test_unknown_option_fails(self):
        self.assertEqual(ds.main(["nokit_drive", "--report-only", "--out", "build/nothing"]), 1)

    def test_no_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(ds.main(["base", "--report-only", "--out", folder]), 1)


class Table(unittest.TestCase):
    def test_pooled_counts_and_interval(self):
        figures = {"reversed_len3_pct": 25.0, "same_value_pct": 75.0, "first_risen_pct": 50.0, "flips_low_cold_pct": 2.0,
                   "flips_high_hot_pct": 4.0, "unequal_columns": 0, "split_min_mv": 1080.0, "wordline_skew_max_ps": 3.0}
        other = dict(figures, reversed_len3_pct=50.0, split_min_mv=900.0, wordline_skew_max_ps=1.0)
        for order in ((figures, other), (other, figures)):
            n, k, bits, same, shorts, first, cold, hot, unequal, split, skew = ds.pooled(
                {1: order[0], 2: order[1], 3: "the log has no level x"})
            self.assertEqual((n, k, bits, same, shorts), (2, 48, 128, 96, 128))
            self.assertEqual((split, skew), (900.0, 3.0))
        low, high = ds.wilson(32, 128)
        self.assertAlmostEqual(low, 18.3, places=1)
        self.assertAlmostEqual(high, 33.2, places=1)

    def test_report_from_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            for option, rule in (("base", a_wins), ("driver_2_1", b_wins)):
                for s in range(1, ds.SAMPLES + 1):
                    log = out / option / "r8" / "spec" / ds.BENCH / f"tt_sample_{s}" / "run.log"
                    log.parent.mkdir(parents=True)
                    if not (option == "driver_2_1" and s == 8):   # one sample lost
                        log.write_text(plan_log(ds.BENCH, {c.name: rule for c in ds.PLANS[ds.BENCH][1]}))
            path, empty = ds.report(out, ["base", "driver_2_1", "header"])
            text = path.read_text()
            self.assertEqual(empty, ["header"])   # no runs at all: the command fails on it
            self.assertIn("| base | the decoder as drawn: 8/4 um driver on vddv | 8 | 0.0 [", text)
            self.assertIn("| driver_2_1 | every row's driver at 2/1 um | 7 |", text)
            self.assertIn("- driver_2_1, sample 8: no figures", text)
            # row a's data wins every fight in one, row b's in the other: every step's bits differ, and the value of
            # a first short follows a row's data, which the swap complements (r = 0 in both)
            self.assertIn("| 0.0 | 100.0 | 0.00 | 0.00 | 0 | 1080 | 1.00 | 0.0 |\n", text)
            self.assertIn("| 0.0 | 0.0 | 0.00 | 0.00 | 0 | 1080 | 1.00 | 100.0 |\n", text)


if __name__ == "__main__":
    unittest.main()
