"""Known-answer tests of benches/knotrow_measure.py on logs written here, in ngspice's print format."""

import math
import random
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import knotrow_measure as measure  # noqa: E402
import knotrow_plan  # noqa: E402
from knotrow_plan import COLUMNS, ROWS, SETS, expected_cell  # noqa: E402

VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases" / "measure"


def level(bit):
    return VDD if bit else 1e-8


def challenge_levels(bench, seed=1):
    """Levels of a healthy run: every response equals its final row, every step leaves equal rows."""
    draw = random.Random(seed)
    found = {"vdd_v": VDD, "t_pd": 22.5e-9}
    answers = {}
    for challenge in SETS[bench]["challenges"]:
        name = challenge.name
        found[f"{name}_ready"] = VDD
        if challenge.kind == "invalid":
            found[f"{name}_valid_max"] = 0.002
            continue
        key = tuple(challenge.rows[:2])
        bits = answers.setdefault(tuple(sorted(key)), [draw.randint(0, 1) for _ in range(COLUMNS)])
        found[f"{name}_tv"] = 100e-9
        for row in challenge.rows[:challenge.length]:
            for c in range(COLUMNS):
                found[f"{name}_w_r{row}_c{c}"] = level(expected_cell(challenge.background, row, c))
        for c in range(COLUMNS):
            found[f"{name}_resp_{c}"] = level(bits[c])
            found[f"{name}_q_{c}"] = level(bits[c])
            found[f"{name}_qb_{c}"] = level(1 - bits[c])
            for s in range(1, challenge.length):
                found[f"{name}_s{s}_a_{c}"] = found[f"{name}_s{s}_b_{c}"] = level(bits[c])
    if bench == "wakeup":
        found.update(wakeup_raw())
    return found


def wakeup_raw():
    """The wakeup deck's raw measures. Known answers: wake 100 ns, 0.6 pJ a bit (8 pC at 1.2 V over 16 bits),
    ramp 10 ns, droop 10 % (1.08 V at the read), wake-up margin 30 ns."""
    found = {"first_tv": 122.5e-9, "q_header": -8e-12, "t_sleep": 30e-9, "t_vddv95": 40e-9,
             "vddv_short_min": 1.14, "vddv_read_min": 1.08, "t_wl_first": 70e-9}
    for c in range(COLUMNS):  # bitlines settle by 39 ns, under vddv: margin 30 ns
        found[f"t_bl95_c{c}"], found[f"t_blb95_c{c}"] = 39e-9, 38e-9
    return found


def memtest_levels():
    found = {"vdd_v": VDD}
    for challenge in SETS["memtest"]["challenges"]:
        for row in range(ROWS):
            for c in range(COLUMNS):
                found[f"{challenge.name}_sa_r{row}_c{c}"] = level(expected_cell(challenge.background, row, c))
    return found


def log(found, drop=()):
    """The levels as ngspice prints them: meas results padded, echo lines plain, failures marked."""
    lines = ["Circuit: * challenge", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in found.items():
        if name in drop:
            lines.append(f" meas tran {name} when v(valid)=vexprint1 rise=1 failed!")
        elif name.endswith("_max"):
            lines.append(f"{name:<20}=  {value:.6e} at=  1.000000e-07")
        else:
            lines.append(f"{name:<20}=  {value:.6e}")
    return "\n".join(lines) + "\n"


class Challenge(unittest.TestCase):
    def test_healthy_run_has_no_errors(self):
        got = measure.figures("challenge", log(challenge_levels("challenge")))
        self.assertEqual((got["errors"], got["write_errors"], got["unequal_columns"], got["powerup_flips"],
                          got["order_flips"]), (0, 0, 0, 0, 0))
        self.assertAlmostEqual(got["final_split_min_v"], VDD, places=6)

    def test_one_wrong_response_bit(self):
        found = challenge_levels("challenge")
        found["len3_resp_5"] = VDD - found["len3_resp_5"]
        self.assertEqual(measure.figures("challenge", log(found))["errors"], 1)

    def test_inverted_response_counts_every_bit(self):
        found = challenge_levels("challenge")
        for c in range(COLUMNS):
            found[f"len4_resp_{c}"] = VDD - found[f"len4_resp_{c}"]
        self.assertEqual(measure.figures("challenge", log(found))["errors"], COLUMNS)

    def test_threshold_is_half_the_supply(self):
        found = challenge_levels("challenge")
        bit = found["first_q_0"] > VDD / 2
        found["first_resp_0"] = 0.65 if bit else 0.55  # just on the right side of 0.6 V
        got = measure.figures("challenge", log(found))
        self.assertEqual(got["errors"], 0)
        self.assertAlmostEqual(got["response_margin_v"], 0.05, places=6)
        found["first_resp_0"] = 0.55 if bit else 0.65  # just on the wrong side
        self.assertEqual(measure.figures("challenge", log(found))["errors"], 1)

    def test_unequal_step_and_worst_difference_in_both_orders(self):
        for first, second in ((0.9, 0.3), (0.3, 0.9)):
            found = challenge_levels("challenge")
            found["len5_s2_a_7"], found["len5_s2_b_7"] = first, second      # unequal: 0.6 V apart
            found["len5_s3_a_2"], found["len5_s3_b_2"] = 1.0, 0.8           # equal bits, 0.2 V apart
            got = measure.figures("challenge", log(found))
            self.assertEqual(got["unequal_columns"], 1)
            self.assertAlmostEqual(got["step_diff_max_v"], 0.6, places=6)

    def test_rows_written_without_their_parity(self):
        # wd = background for every row: each row holds the pattern of an even row, so the odd rows of the
        # first 2-row challenge (3, 8) are wrong in all 16 columns, while responses and steps stay consistent
        found = challenge_levels("challenge")
        for c in range(COLUMNS):
            found[f"first_w_r3_c{c}"] = level(expected_cell(0, 8, c))
        got = measure.figures("challenge", log(found))
        self.assertEqual((got["write_errors"], got["errors"], got["unequal_columns"]), (COLUMNS, COLUMNS, 0))

    def test_one_written_cell_wrong_in_each_background(self):
        for name, row in (("len3", 10), ("len4", 2)):  # background 1 and background 0
            found = challenge_levels("challenge")
            want = expected_cell(1 if name == "len3" else 0, row, 6)
            found[f"{name}_w_r{row}_c6"] = level(1 - want)
            got = measure.figures("challenge", log(found))
            self.assertEqual((got["write_errors"], got["errors"]), (1, 1))
            found[f"{name}_w_r{row}_c6"] = 0.55 if want else 0.65  # on the wrong side of half the supply
            self.assertEqual(measure.figures("challenge", log(found))["write_errors"], 1)

    def test_cosim_port_count_warning_fails(self):
        """d_cosim's warning on a node list one short (as ngspice prints it for the controller's ALOGIC) fails a run
        whose levels are all healthy, in both mixed benches."""
        warning = "Instance: a.xdut.xctrl.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 45/46.\n"
        for bench in ("challenge", "wakeup"):
            text = log(challenge_levels(bench))
            measure.figures(bench, text)
            with self.assertRaises(measure.Garbled):
                measure.figures(bench, text + warning)
            with self.assertRaises(measure.Garbled):
                measure.figures(bench, warning.replace("input", "output").replace("45/46", "36/35") + text)

    def test_written_rows_in_mode_1(self):
        """len3 (5, 10, 1) on background 1 with row 1 (slot 2) complemented: no error if the challenge is in mode 1,
        16 in mode 0; the rows of slots 0 and 1 as in mode 0."""
        found = challenge_levels("challenge")
        for c in range(COLUMNS):
            found[f"len3_w_r1_c{c}"] = level(1 - expected_cell(1, 1, c))
        levels = measure.Levels(measure.read_levels(log(found)))
        rows = [5, 10, 1]
        self.assertEqual(measure.written(levels, knotrow_plan.Challenge("len3", rows, background=1, mode=1)), 0)
        self.assertEqual(measure.written(levels, knotrow_plan.Challenge("len3", rows, background=1)), COLUMNS)
        found[f"len3_w_r10_c3"] = level(1 - expected_cell(1, 10, 3))
        levels = measure.Levels(measure.read_levels(log(found)))
        self.assertEqual(measure.written(levels, knotrow_plan.Challenge("len3", rows, background=1, mode=1)), 1)

    def test_flips_between_answers(self):
        found = challenge_levels("challenge")
        for c in (1, 9):
            for node in ("resp", "q"):
                found[f"again_{node}_{c}"] = VDD - found[f"again_{node}_{c}"]
        found["reversed_resp_4"] = found["reversed_q_4"] = VDD - found["reversed_q_4"]
        got = measure.figures("challenge", log(found))
        self.assertEqual((got["powerup_flips"], got["order_flips"], got["errors"]), (2, 1, 0))

    def test_missing_valid_counts_every_figure_it_feeds(self):
        # len4: 4 rows written, 3 steps; the levels measured against the missing time are all healthy
        got = measure.figures("challenge", log(challenge_levels("challenge"), drop={"len4_tv"}))
        self.assertEqual((got["errors"], got["write_errors"], got["unequal_columns"]),
                         (COLUMNS + 1, 4 * COLUMNS, 3 * COLUMNS))
        self.assertEqual((got["step_diff_max_v"], got["final_split_min_v"], got["response_margin_v"]), (VDD, 0, 0))
        self.assertEqual((got["powerup_flips"], got["order_flips"]), (0, 0))

    def test_missing_first_valid_counts_both_flips(self):
        got = measure.figures("challenge", log(challenge_levels("challenge"), drop={"first_tv"}))
        self.assertEqual((got["write_errors"], got["unequal_columns"], got["powerup_flips"], got["order_flips"]),
                         (2 * COLUMNS, COLUMNS, COLUMNS, COLUMNS))

    def test_nan_valid_counts_as_missing(self):
        for text in ("nan", "-nan", "NAN", "-NAN"):  # %e and echo's %G
            found = challenge_levels("challenge")
            lines = log(found).replace(f"len4_tv             =  {found['len4_tv']:.6e}", f"len4_tv = {text}")
            self.assertIn(f"len4_tv = {text}\n", lines)
            got = measure.figures("challenge", lines)
            self.assertEqual((got["errors"], got["write_errors"], got["unequal_columns"]),
                             (COLUMNS + 1, 4 * COLUMNS, 3 * COLUMNS))

    def test_failed_level_a_figure_needs_fails(self):
        for name in ("len3_q_2", "len5_s4_b_0", "parity_valid_max"):
            with self.assertRaises(measure.Garbled):
                measure.figures("challenge", log(challenge_levels("challenge"), drop={name}))

    def test_invalid_challenge_raising_valid(self):
        found = challenge_levels("challenge")
        found["parity_valid_max"] = VDD
        found["duplicate_ready"] = 0.01
        self.assertEqual(measure.figures("challenge", log(found))["errors"], 2)

    def test_wakeup_repeat_that_differs(self):
        found = challenge_levels("wakeup")
        found["repeat_resp_3"] = found["repeat_q_3"] = VDD - found["repeat_q_3"]
        got = measure.figures("wakeup", log(found))
        self.assertEqual((got["repeat_flips"], got["errors"]), (1, 1))


class Wakeup(unittest.TestCase):
    def test_known_answers(self):
        got = measure.figures("wakeup", log(challenge_levels("wakeup")))
        self.assertEqual((got["errors"], got["write_errors"], got["unequal_columns"], got["repeat_flips"]), (0, 0, 0, 0))
        self.assertAlmostEqual(got["wake_ns"], 100.0, places=6)
        self.assertAlmostEqual(got["pj_per_bit"], 0.6, places=9)
        self.assertAlmostEqual(got["vddv_ramp_ns"], 10.0, places=6)
        self.assertAlmostEqual(got["vddv_droop_pct"], 10.0, places=6)
        self.assertAlmostEqual(got["wake_margin_ns"], 30.0, places=6)

    def test_margin_takes_the_latest_settling_in_both_orders(self):
        for late, other in (("t_vddv95", "t_blb95_c7"), ("t_blb95_c7", "t_vddv95")):
            found = challenge_levels("wakeup")
            found[late], found[other] = 55e-9, 41e-9
            self.assertAlmostEqual(measure.figures("wakeup", log(found))["wake_margin_ns"], 15.0, places=6)

    def test_wordline_before_the_rail_is_a_negative_margin(self):
        found = challenge_levels("wakeup")
        found["t_wl_first"] = 35e-9
        self.assertAlmostEqual(measure.figures("wakeup", log(found))["wake_margin_ns"], -5.0, places=6)

    def test_droop_is_the_lower_minimum_in_both_orders(self):
        for short_min, read_min in ((1.08, 1.14), (1.14, 1.08)):
            found = challenge_levels("wakeup")
            found["vddv_short_min"], found["vddv_read_min"] = short_min, read_min
            self.assertAlmostEqual(measure.figures("wakeup", log(found))["vddv_droop_pct"], 10.0, places=6)

    def test_swapped_edge_or_sign_fails(self):
        for name, value in (("q_header", 8e-12), ("t_pd", 130e-9), ("t_sleep", 45e-9)):
            found = challenge_levels("wakeup")
            found[name] = value
            with self.assertRaises(measure.Garbled):
                measure.figures("wakeup", log(found))

    def test_missing_raw_measure_fails(self):
        for name in ("t_pd", "q_header", "t_sleep", "t_vddv95", "vddv_short_min", "vddv_read_min", "t_wl_first",
                     "t_bl95_c0", "t_blb95_c15"):
            with self.assertRaises(measure.Garbled):
                measure.figures("wakeup", log(challenge_levels("wakeup"), drop={name}))

    def test_no_valid_edge_counts_and_fails(self):
        text = log(challenge_levels("wakeup"), drop={"first_tv"})
        got = measure.challenge_figures(measure.Levels(measure.read_levels(text)), "wakeup")
        self.assertEqual((got["errors"], got["write_errors"], got["unequal_columns"], got["repeat_flips"]),
                         (COLUMNS + 1 + COLUMNS, 2 * COLUMNS, COLUMNS, COLUMNS))
        with self.assertRaises(measure.Garbled):
            measure.figures("wakeup", text)


class Memtest(unittest.TestCase):
    def test_healthy(self):
        got = measure.figures("memtest", log(memtest_levels()))
        self.assertEqual(got["errors"], 0)
        self.assertLess(got["sa_worst_v"], 0.01)

    def test_wrong_cells_each_background_and_the_worst_either_order(self):
        for first, second in ((0.7, 0.9), (0.9, 0.7)):
            found = memtest_levels()
            # cell (9, 4) of the complement and (2, 6) of the checker read on the wrong side, first and second volts
            # from the level they should hold
            for name, bg, row, c, off in (("complement", 1, 9, 4, first), ("checker", 0, 2, 6, second)):
                found[f"{name}_sa_r{row}_c{c}"] = VDD - off if expected_cell(bg, row, c) else off
            got = measure.figures("memtest", log(found))
            self.assertEqual(got["errors"], 2)
            self.assertAlmostEqual(got["sa_worst_v"], 0.9, places=6)

    def test_missing_or_nan_level_fails(self):
        for name in ("checker_sa_r0_c0", "complement_sa_r15_c15"):
            with self.assertRaises(measure.Garbled):
                measure.figures("memtest", log(memtest_levels(), drop={name}))
            found = memtest_levels()
            found[name] = math.nan
            with self.assertRaises(measure.Garbled):
                measure.figures("memtest", log(found))

    def test_full_macro_bench_log_refused(self):
        """A memtest log with the old full-macro bench's pin measures beside its healthy sense levels is that bench's
        log, not the core's: refused, and the script exits 1; each pin measure alone is enough."""
        pins = (CASES / "full_macro_memtest_pins.txt").read_text()
        text = log(memtest_levels()) + pins
        with self.assertRaisesRegex(measure.Garbled, "another bench"):
            measure.figures("memtest", text)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text(text)
            self.assertEqual(measure.main(["memtest", str(path)]), 1)
        for name in ("checker_tv", "complement_ready", "t_pd", "complement_resp_15"):
            line = next(line for line in pins.splitlines() if line.startswith(name + " "))
            with self.assertRaises(measure.Garbled, msg=name):
                measure.figures("memtest", log(memtest_levels()) + line + "\n")

    def test_sense_levels_in_a_macro_bench_log_refused(self):
        """The memtest deck's sense levels in a challenge or wakeup log: another bench's log, refused."""
        for bench in ("challenge", "wakeup"):
            text = log(challenge_levels(bench)) + f"{'checker_sa_r0_c0':<20}=  1.000000e-08\n"
            with self.assertRaisesRegex(measure.Garbled, "another bench", msg=bench):
                measure.figures(bench, text)


class Garbled(unittest.TestCase):
    def test_no_supply_level(self):
        found = challenge_levels("challenge")
        del found["vdd_v"]
        with self.assertRaises(measure.Garbled):
            measure.figures("challenge", log(found))

    def test_missing_cell_level(self):
        found = challenge_levels("challenge")
        del found["len3_q_2"]
        with self.assertRaises(measure.Garbled):
            measure.figures("challenge", log(found))

    def test_missing_written_level(self):
        found = challenge_levels("wakeup")
        del found["first_w_r8_c15"]
        with self.assertRaises(measure.Garbled):
            measure.figures("wakeup", log(found))

    def test_unreadable_value(self):
        text = re.sub(r"(?m)^(len4_s1_a_3 *=  )", r"\1x", log(challenge_levels("challenge")))
        self.assertIn("=  x", text)
        with self.assertRaises(measure.Garbled):
            measure.figures("challenge", text)

    def test_number_cut_short(self):
        healthy = log(challenge_levels("challenge"))
        for cut in ("1.000000e-0", "1.000000e", "1.000000", "1.00000", "1.0E-0", "1.2 at=  1.0000", ""):
            text = re.sub(r"(?m)^(len4_s1_a_3 *=  )\S+$", lambda m: m[1] + cut, healthy)
            self.assertIn(f"len4_s1_a_3         =  {cut}\n", text)
            with self.assertRaises(measure.Garbled, msg=cut):
                measure.figures("challenge", text)

    def test_ngspice_prints_parse(self):
        lines = ["t_rise              =  1.050000e-08",
                 "v_max               =  1.200000e+00 at=  2.000000e-08",
                 "q_load              =  -6.00000e-12 from=  2.25500e-08 to=  1.30300e-07",
                 "t_high              =  1.000000e-08 targ=  2.050000e-08 trig=  1.050000e-08",
                 "a_name_of_twenty_one=  -3.000000e-03",
                 "wake_ns = 9.5", "tiny = 1.23E-20", "big = 1.23457E+07", "small = -0.000123", "zero = 0",
                 " meas tran t_never when v(valid)=6.000000e-01 rise=3 failed!",
                 " meas tran v_later find v(valid) at=vexprint3 failed!"]
        self.assertEqual(measure.read_levels("\n".join(lines)),
                         {"t_rise": 1.05e-8, "v_max": 1.2, "q_load": -6e-12, "t_high": 1e-8, "a_name_of_twenty_one": -3e-3,
                          "wake_ns": 9.5, "tiny": 1.23e-20, "big": 1.23457e7, "small": -0.000123, "zero": 0.0,
                          "t_never": None, "v_later": None})

    def test_name_printed_twice(self):
        failing = challenge_levels("challenge")
        failing["len3_resp_5"] = VDD - failing["len3_resp_5"]
        with self.assertRaises(measure.Garbled):  # two runs in one log, the failing one first
            measure.figures("challenge", log(failing) + log(challenge_levels("challenge")))
        text = log(challenge_levels("challenge"))
        for repeat in ("len3_resp_5         =  1.200000e+00", " meas tran len3_resp_5 find v(response_5) at=vexprint9 failed!",
                       "len3_resp_5         =  1.2000"):
            with self.assertRaises(measure.Garbled):
                measure.figures("challenge", text + repeat + "\n")
        # what rusage prints, twice: no number, read by no figure
        self.assertEqual(measure.figures("challenge", text + "Stack = 0 bytes.\n" * 2)["errors"], 0)

    def test_empty_log_and_missing_file_fail(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("memtest", "")
        self.assertEqual(measure.main(["memtest", "/nonexistent/run.log"]), 1)

    def test_unknown_bench(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("nobench", log(memtest_levels()))


if __name__ == "__main__":
    unittest.main()
