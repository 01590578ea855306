"""Tests of benches/statistics_measure.py on synthetic logs with known answers."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import statistics_measure as sm  # noqa: E402
from knotrow_measure import Garbled  # noqa: E402
from statistics_plan import COLUMNS, PLANS, background_bit  # noqa: E402

VDD = 1.2


def condition_lines(condition, instance, prefix, result, skew_ps=1.0, split=None, vdd=VDD):
    """Log lines of one condition: result(step, row_a, row_b, before_a, before_b) gives the resolved bits of a step;
    row a's wordline leads by skew_ps (negative: row b first)."""
    lines = [f"{prefix}vdd_v = {vdd:.6e}"]
    data = {}
    for s, (_, row_a, row_b) in enumerate(condition.steps()):
        before_a = data.get(row_a, [condition.initial_bit(row_a, c) for c in range(COLUMNS)])
        before_b = data.get(row_b, [condition.initial_bit(row_b, c) for c in range(COLUMNS)])
        bits = result(s, row_a, row_b, before_a, before_b)
        t0 = 10e-9 + s * 15e-9
        key = f"{prefix}i{instance}_s{s}"
        lines += [f"{key}_ta = {t0:.6e}", f"{key}_tb = {t0 + skew_ps * 1e-12:.6e}"]
        for side in "ab":
            for c in range(COLUMNS):
                high = vdd if bits[c] else 1e-8
                low = 1e-8 if bits[c] else vdd
                if split is not None and (s, side, c) in split:
                    high, low = split[(s, side, c)]
                lines += [f"{key}_{side}q_{c} = {high:.6e}", f"{key}_{side}qb_{c} = {low:.6e}"]
        data[row_a] = data[row_b] = list(bits)
    return lines


def a_wins(s, row_a, row_b, before_a, before_b):
    return list(before_a)


def b_wins(s, row_a, row_b, before_a, before_b):
    return list(before_b)


def temp_lines(temps):
    return [f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000" for t in temps]


def hd_log(result0=a_wins, result1=a_wins, skew_ps=1.0, split=None):
    instances, (condition,) = PLANS["hd"]
    lines = temp_lines([27.0]) + condition_lines(condition, 0, "", result0, skew_ps, split)
    lines += [l for l in condition_lines(condition, 1, "", result1, skew_ps) if not l.startswith("vdd_v")]
    return "\n".join(lines) + "\n"


def plan_log(bench, results, temps=None):
    _, conditions = PLANS[bench]
    lines = temp_lines(temps or [c.temp for c in conditions])
    for condition in conditions:
        lines += condition_lines(condition, 0, f"{condition.name}_", results.get(condition.name, a_wins), vdd=condition.vdd)
    return "\n".join(lines) + "\n"


def ber_log(results, temps=None):
    return plan_log("ber", results, temps)


class HammingDistance(unittest.TestCase):
    def test_identical_instances(self):
        figures = sm.hd_figures(sm.Log(hd_log()))
        self.assertEqual(figures["inter_instance_pct"], 0.0)
        self.assertEqual(figures["unequal_columns"], 0)
        self.assertEqual(figures["first_risen_pct"], 100.0)   # row a first, and a's data won every column
        self.assertEqual(figures["ones_pct"], 50.0)           # the even row's checkerboard
        self.assertEqual(figures["neighbour_agree_pct_i0"], 0.0)

    def test_opposite_instances(self):
        figures = sm.hd_figures(sm.Log(hd_log(result1=b_wins)))
        self.assertEqual(figures["inter_instance_pct"], 100.0)
        self.assertEqual(figures["first_risen_pct"], 50.0)    # instance 1 took the later row's data

    def test_quarter_distance(self):
        # instance 1 differs from instance 0 in columns 0 to 3 of every pair: 4 of 16 bits, 25 %
        def some(s, row_a, row_b, before_a, before_b):
            return [before_b[c] if c < 4 else before_a[c] for c in range(COLUMNS)]
        figures = sm.hd_figures(sm.Log(hd_log(result1=some)))
        self.assertAlmostEqual(figures["inter_instance_pct"], 25.0)

    def test_end_columns_ones(self):
        # column 0 always resolves to 1 and column 15 to 0, and the other way round: each end's share is its own
        for first, last in ((1, 0), (0, 1)):
            def ends(s, row_a, row_b, before_a, before_b):
                return [first if c == 0 else last if c == COLUMNS - 1 else before_a[c] for c in range(COLUMNS)]
            figures = sm.hd_figures(sm.Log(hd_log(result0=ends, result1=ends)))
            self.assertEqual(figures["first_column_ones_pct_i0"], 100.0 * first)
            self.assertEqual(figures["last_column_ones_pct_i1"], 100.0 * last)

    def test_first_risen_follows_the_crossing(self):
        self.assertEqual(sm.hd_figures(sm.Log(hd_log(skew_ps=2.0)))["first_risen_pct"], 100.0)
        self.assertEqual(sm.hd_figures(sm.Log(hd_log(skew_ps=-2.0)))["first_risen_pct"], 0.0)
        self.assertAlmostEqual(sm.hd_figures(sm.Log(hd_log(skew_ps=-3.0)))["wordline_skew_max_ps"], 3.0, places=3)

    def test_unequal_and_unresolved_counted(self):
        # step 0: column 5 of row b low where row a is high; step 2: column 7 of row a split only 0.4 V
        split = {(0, "b", 5): (1e-8, VDD), (2, "a", 7): (0.8, 0.4)}
        figures = sm.hd_figures(sm.Log(hd_log(split=split)))
        self.assertEqual(figures["unequal_columns"], 2)
        self.assertAlmostEqual(figures["split_min_mv"], 400.0, places=3)

    def test_smallest_split_either_order(self):
        for first, second in ((0.9, 1.0), (1.0, 0.9)):
            split = {(0, "a", 2): (first, 0.0), (3, "b", 9): (second, 0.0)}
            self.assertAlmostEqual(sm.hd_figures(sm.Log(hd_log(split=split)))["split_min_mv"], 900.0, places=3)

    def test_missing_level_fails(self):
        text = "\n".join(l for l in hd_log().splitlines() if not l.startswith("i1_s3_bq_4 "))
        with self.assertRaises(Garbled):
            sm.hd_figures(sm.Log(text))

    def test_garbled_number_fails(self):
        text = hd_log().replace("i0_s0_aq_0 = ", "i0_s0_aq_0 = 1.2000e-0 ", 1)
        with self.assertRaises(Garbled):
            sm.hd_figures(sm.Log(text))

    def test_no_analysis_fails(self):
        text = "\n".join(l for l in hd_log().splitlines() if not l.startswith("Doing analysis"))
        with self.assertRaises(Garbled):
            sm.hd_figures(sm.Log(text))


class Flips(unittest.TestCase):
    def test_known_flips(self):
        def quarter(s, row_a, row_b, before_a, before_b):
            return [before_b[c] if c < 4 else before_a[c] for c in range(COLUMNS)]
        figures = sm.ber_figures(sm.Log(ber_log({"low_cold": quarter, "high_hot": b_wins})))
        self.assertAlmostEqual(figures["flips_low_cold_pct"], 25.0)
        self.assertAlmostEqual(figures["flips_high_hot_pct"], 100.0)   # the one response, every bit
        self.assertAlmostEqual(sm.ber_figures(sm.Log(ber_log({"low_cold": b_wins, "high_hot": quarter})))[
            "flips_high_hot_pct"], 25.0)   # the two conditions not swapped

    def test_lost_temperature_fails(self):
        temps = [27.0, 27.0, 85.0]   # option temp before reset: -20 C lost
        with self.assertRaises(Garbled):
            sm.ber_figures(sm.Log(ber_log({}, temps=temps)))

    def test_missing_condition_fails(self):
        text = "\n".join(l for l in ber_log({}).splitlines() if not l.startswith("high_hot_"))
        with self.assertRaises(Garbled):
            sm.ber_figures(sm.Log(text))


class Floor(unittest.TestCase):
    def test_draw_kept_and_floor(self):
        def one_step(s, row_a, row_b, before_a, before_b):
            return list(before_b) if s == 0 else list(before_a)
        figures = sm.ber_floor_figures(sm.Log(plan_log("ber_floor", {"golden_fine": one_step})))
        self.assertEqual(figures["golden_again_flips"], 0)
        self.assertAlmostEqual(figures["numerical_floor_pct"], 50.0)   # one of two responses

    def test_draw_lost_shows(self):
        figures = sm.ber_floor_figures(sm.Log(plan_log("ber_floor", {"golden_again": b_wins})))
        self.assertEqual(figures["golden_again_flips"], COLUMNS)   # the one pair it repeats
        self.assertEqual(figures["numerical_floor_pct"], 0.0)

    def test_missing_condition_fails(self):
        text = "\n".join(l for l in plan_log("ber_floor", {}).splitlines() if not l.startswith("golden_fine_"))
        with self.assertRaises(Garbled):
            sm.ber_floor_figures(sm.Log(text))


class Sequence(unittest.TestCase):
    def log(self, result, bench="sequence"):
        return sm.Log(plan_log(bench, {c.name: result for c in PLANS[bench][1]}))

    def both(self, result):
        """(CI's sequence figures, the evidence bench's) with the same bits in every condition."""
        return sm.sequence_figures(self.log(result)), sm.sequence_mode0_figures(self.log(result, "sequence_mode0"))

    def test_first_row_wins_everywhere(self):
        # a (the resolved row) wins every step: every answer is the first row's background, and (a,b,c) against
        # (c,b,a) differ wherever bg(a) differs from bg(c): never, a and c share a parity
        ci, evidence = self.both(a_wins)
        self.assertEqual(ci["reversed_len3_pct"], 0.0)
        self.assertEqual(evidence["reversed_len3_mode0_pct"], 0.0)
        self.assertEqual(evidence["swapped_len3_pct"], 100.0)   # bg(b) against bg(a)
        self.assertEqual(evidence["first_background_len3_pct"], 100.0)
        self.assertEqual(sm.sequence_long_figures(self.log(a_wins, "sequence_long"))["reversed_len4_pct"], 0.0)

    def test_last_row_wins_everywhere(self):
        _, evidence = self.both(b_wins)
        # forward and reversed end on a row of the first row's parity, (b,a,c) does not: 2 of 3 challenges
        self.assertAlmostEqual(evidence["first_background_len3_pct"], 200.0 / 3)
        long = sm.sequence_long_figures(self.log(b_wins, "sequence_long"))
        self.assertEqual(long["first_background_len4_pct"], 100.0)   # (9,10,12,11) ends on a row of 9's parity
        self.assertEqual(long["first_background_len5_pct"], 100.0)   # (3,4,6,8,5) and (5,8,6,4,3) end on a row of 3's

    def test_mode1_reversal_where_the_lower_row_wins(self):
        # the lower-numbered row wins every fight. Mode 0: (0,1,2) and (2,1,0) both answer bg(0). Mode 1, the last
        # row complemented: (0,1,2) meets row 2 holding not bg(0) = bg(1), row 1 wins with bg(0); (2,1,0) leaves
        # bg(1) after (2,1) and meets row 0 holding not bg(0) = bg(1): no fight, bg(1). Every bit differs.
        def lower_wins(s, row_a, row_b, before_a, before_b):
            return list(before_a if row_a < row_b else before_b)
        ci, evidence = self.both(lower_wins)
        for figures in (ci, evidence):
            self.assertEqual(figures["reversed_len3_pct"], 100.0)
            self.assertEqual(figures["first_background_len3_mode1_pct"], 50.0)   # forward bg(0), reversed bg(1)
        self.assertEqual(evidence["reversed_len3_mode0_pct"], 0.0)
        self.assertEqual(evidence["mode1_against_mode0_len3_pct"], 50.0)      # reversed moved, forward did not

    def test_mode1_same_as_mode0_where_the_first_row_wins(self):
        # a wins every fight: mode 1's complemented last row loses, both orders answer bg(0) in both modes
        ci, evidence = self.both(a_wins)
        self.assertEqual(ci["reversed_len3_pct"], 0.0)
        self.assertEqual(evidence["mode1_against_mode0_len3_pct"], 0.0)
        self.assertEqual(ci["first_background_len3_mode1_pct"], 100.0)

    def test_ci_bench_prints_mode1_only(self):
        # CI's deck runs mode 1's two conditions alone: no mode-0 figure, and no order figures (those of mode 0's
        # first condition, printed by the evidence bench); its counts are over its own four steps
        self.assertEqual([c.mode for c in PLANS["sequence"][1]], [1, 1])
        self.assertEqual([c.challenges for c in PLANS["sequence"][1]],
                         [c.challenges for c in PLANS["sequence_mode0"][1] if c.mode == 1])
        ci, evidence = self.both(a_wins)
        self.assertEqual(sorted(ci), ["first_background_len3_mode1_pct", "reversed_len3_pct", "split_min_mv",
                                      "unequal_columns", "wordline_skew_max_ps"])
        self.assertIn("ones_pct", evidence)
        split = {(1, "a", 3): (0.8, 0.4)}   # the second step, column 3: unresolved

        def lines(bench):
            out = temp_lines([c.temp for c in PLANS[bench][1]])
            for k, condition in enumerate(PLANS[bench][1]):
                out += condition_lines(condition, 0, f"{condition.name}_", a_wins,
                                       split=split if condition.name == "reversed_mode1" else None)
            return sm.Log("\n".join(out) + "\n")
        self.assertEqual(sm.sequence_figures(lines("sequence"))["unequal_columns"], 1)
        self.assertEqual(sm.sequence_mode0_figures(lines("sequence_mode0"))["unequal_columns"], 1)

    def test_mode0_conditions_not_read_by_ci(self):
        # a CI log carries no mode-0 condition, and the evidence bench's figures need them
        text = "\n".join(l for l in plan_log("sequence_mode0", {}).splitlines() if not l.startswith("swapped_"))
        with self.assertRaises(Garbled):
            sm.sequence_mode0_figures(sm.Log(text))
        with self.assertRaises(Garbled):
            sm.sequence_figures(sm.Log(plan_log("sequence_mode0", {})))   # five analyses, two planned

    def test_mode1_condition_missing_fails(self):
        for bench, figures in (("sequence", sm.sequence_figures), ("sequence_mode0", sm.sequence_mode0_figures)):
            text = "\n".join(l for l in plan_log(bench, {}).splitlines() if not l.startswith("reversed_mode1_"))
            with self.assertRaises(Garbled, msg=bench):
                figures(sm.Log(text))

    def test_reversal_differs_where_the_last_fight_differs(self):
        # a short of rows 1 and 0 in that order leaves every column 1: the last step of (2,1,0) and the first of
        # (1,0,2), which then carries the ones into row 2; (0,1,2) answers bg(0), the checkerboard: 8 of 16 bits each
        def ones_last(s, row_a, row_b, before_a, before_b):
            return [1] * COLUMNS if (row_a, row_b) == (1, 0) else list(before_a)
        figures = sm.sequence_mode0_figures(self.log(ones_last, "sequence_mode0"))
        self.assertEqual(figures["reversed_len3_mode0_pct"], 50.0)
        self.assertEqual(figures["swapped_len3_pct"], 50.0)


class SequenceDrive(unittest.TestCase):
    def figures(self, results):
        return sm.sequence_drive_figures(sm.Log(plan_log("sequence_drive", results)))

    def test_lower_row_wins(self):
        # mode 1, the lower row wins: each triple (a < b < c) and its reversal differ in every bit, in both data states
        # (test_mode1_reversal_where_the_lower_row_wins); a first short's value follows the lower row's data, which
        # the swap complements: no first short keeps its value
        def lower_wins(s, row_a, row_b, before_a, before_b):
            return list(before_a if row_a < row_b else before_b)
        figures = self.figures({c.name: lower_wins for c in PLANS["sequence_drive"][1]})
        self.assertEqual(figures["reversed_len3_pct"], 100.0)
        self.assertEqual(figures["same_value_pct"], 0.0)
        self.assertEqual(figures["flips_low_cold_pct"], 0.0)

    def test_one_value_whatever_the_data(self):
        # every fight ends 1: the value is the same in both data states, and both orders answer all ones
        def ones(s, row_a, row_b, before_a, before_b):
            return [1 if x != y else x for x, y in zip(before_a, before_b)]
        figures = self.figures({c.name: ones for c in PLANS["sequence_drive"][1]})
        self.assertEqual(figures["same_value_pct"], 100.0)
        self.assertEqual(figures["reversed_len3_pct"], 0.0)
        # row a (first, 1 ps ahead) holds 1 in 8 of a first short's 16 fights and in all 8 fights of the second
        # short, where the resolved row holds ones against the last row's zeros
        self.assertAlmostEqual(figures["first_risen_pct"], 200.0 / 3)

    def test_flips_count_the_steps_that_moved(self):
        # nominal: row a wins; at 1.08 V -20 C row b wins in the second triple's two steps only (32 of 64 step bits),
        # at 1.32 V 85 C in every step
        def b_in_second(s, row_a, row_b, before_a, before_b):
            return list(before_b if s >= 2 else before_a)
        figures = self.figures({"low_cold": b_in_second, "high_hot": b_wins})
        self.assertEqual(figures["flips_low_cold_pct"], 50.0)
        self.assertEqual(figures["flips_high_hot_pct"], 100.0)

    def test_swapped_rows_hold_the_other_data(self):
        by_name = {c.name: c for c in PLANS["sequence_drive"][1]}
        forward, swapped = by_name["forward_bg0"], by_name["forward_bg1"]
        for row in (0, 1, 2, 3, 4, 5):
            self.assertEqual(swapped.initial_bit(row, 0), 1 - forward.initial_bit(row, 0), row)
        self.assertEqual(swapped.initial_bit(9, 0), forward.initial_bit(9, 0))   # a row in no challenge stays

    def test_missing_condition_fails(self):
        text = "\n".join(l for l in plan_log("sequence_drive", {}).splitlines() if not l.startswith("reversed_bg1_"))
        with self.assertRaises(Garbled):
            sm.sequence_drive_figures(sm.Log(text))


class CommandLine(unittest.TestCase):
    def test_exit_codes(self):
        with tempfile.TemporaryDirectory() as folder:
            good, bad = Path(folder, "good.log"), Path(folder, "bad.log")
            good.write_text(hd_log())
            bad.write_text(hd_log().replace("i0_s5_tb", "i0_s5_xx"))
            run = [sys.executable, str(BENCHES / "statistics_measure.py"), "hd"]
            done = subprocess.run(run + [str(good)], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("inter_instance_pct = 0", done.stdout)
            self.assertNotEqual(subprocess.run(run + [str(bad)], capture_output=True).returncode, 0)
            self.assertNotEqual(subprocess.run(run + [str(Path(folder, "none.log"))], capture_output=True).returncode, 0)


if __name__ == "__main__":
    unittest.main()
