"""Known-answer tests of benches/column_measure.py on logs written here, in ngspice's print format."""

import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import column_measure as measure  # noqa: E402
from make_column_rw import BACKGROUNDS, HALF, ROWS, cell_value, column_schedule, schedule, step_name  # noqa: E402

VDD = 1.2
LOW = 1e-6


def column_levels():
    """A healthy column_rw run: wordline up 2.6 to 5.1 ns into each write, the cell crossing 0.1 ns after it rises;
    every read split 1.1 V the right way, every sense output and cell at its rail."""
    found = {"vdd_v": VDD}
    ops, _ = schedule()
    for kind, background, row, start in ops:
        name, bit = f"b{background}_r{row}", cell_value(background, row)
        t = start * 1e-9
        if kind == "write":
            found[f"w_{name}_rise"], found[f"w_{name}_fall"] = t + 2.6e-9, t + 5.1e-9
            found[f"w_{name}_flip"] = t + 2.7e-9
        else:
            found[f"r_{name}_bl"], found[f"r_{name}_blb"] = (VDD, VDD - 1.1) if bit else (VDD - 1.1, VDD)
            found[f"r_{name}_out"] = VDD if bit else LOW
    for background in BACKGROUNDS:
        for row in range(ROWS):
            bit = cell_value(background, row)
            for prefix in ("w", "h"):
                found[f"{prefix}_b{background}_r{row}_q"] = VDD if bit else LOW
                found[f"{prefix}_b{background}_r{row}_qb"] = LOW if bit else VDD
    return found


# the value each step of column.sp resolves to in the healthy run below, in the schedule's order
RESOLVED_TO = (1, 0, 0, 1)


def short_levels(swap=False):
    """A healthy column run: both rows written (with the other background if swap), the short's wordlines up
    2.5 ns + 0.3 ns to 7.5 ns later, both rows at RESOLVED_TO after it, every read split 1.1 V that way, the sense
    output and the final row at that rail after the read."""
    found = {"vdd_v": VDD}
    steps = [op for op in column_schedule()[0] if op[0] == "short"]
    for (_, background, pair, start), value in zip(steps, RESOLVED_TO):
        name, t = step_name(background, pair), start * 1e-9
        for row in pair:
            bit = cell_value(1 - background if swap else background, row)
            found[f"w_{name}_r{row}_q"], found[f"w_{name}_r{row}_qb"] = (VDD, LOW) if bit else (LOW, VDD)
            found[f"s_{name}_r{row}_rise"], found[f"s_{name}_r{row}_fall"] = t + 5.3e-9, t + 12.8e-9
            found[f"e_{name}_r{row}_q"], found[f"e_{name}_r{row}_qb"] = (VDD, LOW) if value else (LOW, VDD)
        found[f"r_{name}_bl"], found[f"r_{name}_blb"] = (VDD, VDD - 1.1) if value else (VDD - 1.1, VDD)
        found[f"r_{name}_out"] = VDD if value else LOW
        found[f"h_{name}_r{pair[1]}_q"], found[f"h_{name}_r{pair[1]}_qb"] = (VDD, LOW) if value else (LOW, VDD)
    return found


def steps():
    """[(step name, (a, b), background)] of column.sp, in order."""
    return [(step_name(background, pair), pair, background) for kind, background, pair, _ in column_schedule()[0]
            if kind == "short"]


def pair_levels():
    """A healthy pair run: rows 3 and 8 written complementary, both wordlines up 80.3 to 87.8 ns, the cells resolved
    (80 % of vddv apart) at 81.0 and 81.2 ns, both rows at q = 1 after the restore at 90.1 ns."""
    return {"vdd_v": VDD, "p_vddv": 1.19, "p_vddv_min": 1.13,
            "p_w3_q": 1.19, "p_w3_qb": LOW, "p_w8_q": LOW, "p_w8_qb": 1.19,
            "p_rise_3": 80.3e-9, "p_rise_8": 80.3e-9, "p_fall_3": 87.8e-9, "p_fall_8": 87.8e-9, "p_restore": 90.1e-9,
            "p_resolved_3": 81.0e-9, "p_resolved_8": 81.2e-9, "p_dip_3": 0.3, "p_dip_8": 0.2,
            "p_split_3": 1.18, "p_split_8": 1.18,
            "p_end_q3": 1.19, "p_end_qb3": LOW, "p_end_q8": 1.19, "p_end_qb8": 0.05}


def log(found, drop=()):
    """The levels as ngspice prints them; names in drop as failed measures."""
    lines = ["Circuit: * column", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in found.items():
        if name in drop:
            lines += [f"Error: measure  {name}  when(WHEN) : out of interval",
                      f" meas tran {name} when v(x)=v(y) cross=1 from=5n to=15n failed!"]
        else:
            lines.append(f"{name:<20}=  {value:.6e}")
    return "\n".join(lines) + "\n"


class ColumnKnown(unittest.TestCase):
    def test_healthy_run(self):
        got = measure.figures("column_rw", log(column_levels()))
        self.assertEqual(got["errors"], 0)
        self.assertAlmostEqual(got["read_split_min_mv"], 1100, delta=0.1)
        self.assertAlmostEqual(got["write_flip_max_ns"], 0.1, delta=1e-4)
        self.assertAlmostEqual(got["write_margin_min_ns"], 2.4, delta=1e-4)
        self.assertAlmostEqual(got["cell_split_min_v"], VDD - LOW, delta=1e-6)
        self.assertLess(got["sense_rail_gap_max_mv"], 0.01)

    def test_split_sign_follows_the_cell(self):
        # a 0 read with bl above blb is a split the wrong way: negative
        found = column_levels()
        found["r_b1_r1_bl"], found["r_b1_r1_blb"] = VDD, VDD - 0.2  # cell (1, 0) holds 0 under background 1
        self.assertAlmostEqual(measure.figures("column_rw", log(found))["read_split_min_mv"], -200, delta=0.1)

    def test_worst_write_and_read_in_both_orders(self):
        for first, second in (((0, 2), (1, 9)), ((1, 9), (0, 2))):
            found = column_levels()
            for (background, row), late, split in ((first, 0.3e-9, 0.4), (second, 0.5e-9, 0.3)):
                name = f"b{background}_r{row}"
                found[f"w_{name}_flip"] = found[f"w_{name}_rise"] + late
                high, low = (f"r_{name}_bl", f"r_{name}_blb")[::1 if cell_value(background, row) else -1]
                found[high], found[low] = VDD, VDD - split
            got = measure.figures("column_rw", log(found))
            self.assertAlmostEqual(got["write_flip_max_ns"], 0.5, delta=1e-4)
            self.assertAlmostEqual(got["write_margin_min_ns"], 2.0, delta=1e-4)
            self.assertAlmostEqual(got["read_split_min_mv"], 300, delta=0.1)

    def test_each_kind_of_error_counted(self):
        found = column_levels()
        found["w_b0_r4_q"], found["w_b0_r4_qb"] = VDD, LOW  # cell (4, 0) should hold 0 after background 0's writes
        found["r_b1_r7_out"] = VDD                          # cell (7, 0) holds 0 under background 1
        found["h_b1_r0_qb"] = VDD                           # cell (0, 0) holds 1: qb must be low
        got = measure.figures("column_rw", log(found))
        self.assertEqual((got["write_errors"], got["read_errors"], got["hold_errors"]), (1, 1, 1))
        self.assertEqual(got["errors"], 3)
        self.assertAlmostEqual(got["sense_rail_gap_max_mv"], VDD * 1e3, delta=0.1)

    def test_write_that_never_flips(self):
        got = measure.figures("column_rw", log(column_levels(), drop={"w_b1_r5_flip"}))
        self.assertEqual((got["unflipped"], got["errors"]), (1, 1))
        # taken as crossing at the write's end, 10 ns after it starts: 7.4 ns after the wordline, 4.9 ns after its fall
        self.assertAlmostEqual(got["write_flip_max_ns"], 7.4, delta=1e-4)
        self.assertAlmostEqual(got["write_margin_min_ns"], -4.9, delta=1e-4)


class ColumnGarbled(unittest.TestCase):
    def test_missing_level(self):
        found = column_levels()
        del found["r_b0_r3_out"]
        with self.assertRaises(measure.Garbled):
            measure.figures("column_rw", log(found))

    def test_failed_read_measure(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("column_rw", log(column_levels(), drop={"r_b1_r2_bl"}))

    def test_number_cut_short(self):
        good = log(column_levels())
        text = re.sub(r"^(h_b0_r4_q\s+=\s+)1.000000e-06$", r"\g<1>1.000000e-0", good, flags=re.M)
        self.assertNotEqual(text, good)
        with self.assertRaises(measure.Garbled):
            measure.figures("column_rw", text)

    def test_two_runs_in_one_log(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("column_rw", log(column_levels()) + log({"w_b0_r0_flip": 1e-9}))

    def test_wordline_edges_outside_the_write(self):
        found = column_levels()
        found["w_b0_r6_rise"], found["w_b0_r6_fall"] = found["w_b0_r6_fall"], found["w_b0_r6_rise"]  # swapped edges
        with self.assertRaises(measure.Garbled):
            measure.figures("column_rw", log(found))

    def test_no_supply_level(self):
        found = column_levels()
        del found["vdd_v"]
        with self.assertRaises(measure.Garbled):
            measure.figures("column_rw", log(found))

    def test_main_exit_codes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text(log(column_levels()))
            self.assertEqual(measure.main(["column_rw", str(path)]), 0)
            path.write_text("")
            self.assertEqual(measure.main(["column_rw", str(path)]), 1)
            self.assertEqual(measure.main(["column_rw", str(Path(folder) / "none.log")]), 1)
            self.assertEqual(measure.main(["nobench", str(path)]), 2)


class ShortKnown(unittest.TestCase):
    def test_plan(self):
        # per background the far pair and the mirrored pair, opposite parity, the final row read after the short
        got = [(pair, background) for _, pair, background in steps()]
        self.assertEqual(got, [((0, 15), 0), ((8, 7), 0), ((0, 15), 1), ((8, 7), 1)])
        ops = column_schedule()[0]
        self.assertEqual([op[0] for op in ops[:4]], ["write", "write", "short", "read"])
        self.assertEqual([op[2] for op in ops[:4]], [0, 15, (0, 15), 15])
        self.assertEqual([op[2] for op in ops[4:8]], [7, 8, (8, 7), 7])  # written in ascending order, as the controller

    def test_healthy_run(self):
        got = measure.figures("column", log(short_levels()))
        self.assertEqual((got["errors"], got["write_errors"], got["unequal_rows"], got["read_errors"],
                          got["hold_errors"]), (0, 0, 0, 0, 0))
        self.assertEqual(got["final_ones"], 2)
        self.assertAlmostEqual(got["short_pulse_min_ns"], 7.5, delta=1e-4)
        self.assertAlmostEqual(got["read_split_min_mv"], 1100, delta=0.1)
        self.assertAlmostEqual(got["shorted_split_min_v"], VDD - LOW, delta=1e-6)
        self.assertAlmostEqual(got["written_split_min_v"], VDD - LOW, delta=1e-6)
        self.assertLess(got["sense_rail_gap_max_mv"], 0.01)

    def test_swapped_background(self):
        # every cell written with the other background: all 8 cells wrong
        got = measure.figures("column", log(short_levels(swap=True)))
        self.assertEqual((got["write_errors"], got["errors"]), (8, 8))

    def test_swapped_rows(self):
        # the two rows of one step hold each other's data before the short
        found = short_levels()
        name, (a, b), _ = steps()[1]
        for node in ("q", "qb"):
            found[f"w_{name}_r{a}_{node}"], found[f"w_{name}_r{b}_{node}"] = (found[f"w_{name}_r{b}_{node}"],
                                                                           found[f"w_{name}_r{a}_{node}"])
        got = measure.figures("column", log(found))
        self.assertEqual((got["write_errors"], got["errors"]), (2, 2))

    def test_rows_left_unequal_or_unresolved(self):
        found = short_levels()
        name, (a, b), _ = steps()[0]
        found[f"e_{name}_r{a}_q"], found[f"e_{name}_r{a}_qb"] = LOW, VDD  # row b resolved to 1 (RESOLVED_TO)
        name, (a, b), _ = steps()[2]
        found[f"e_{name}_r{b}_q"], found[f"e_{name}_r{b}_qb"] = 0.5, 0.8  # the same sign as row a, not resolved
        got = measure.figures("column", log(found))
        self.assertEqual((got["unequal_rows"], got["errors"]), (2, 2))
        self.assertAlmostEqual(got["shorted_split_min_v"], 0.3, delta=1e-6)

    def test_read_and_hold_errors(self):
        found = short_levels()
        name, (a, b), _ = steps()[3]  # resolved to 1
        found[f"r_{name}_out"] = LOW
        name, (a, b), _ = steps()[1]  # resolved to 0
        found[f"h_{name}_r{b}_q"], found[f"h_{name}_r{b}_qb"] = VDD, LOW
        got = measure.figures("column", log(found))
        self.assertEqual((got["read_errors"], got["hold_errors"], got["errors"]), (1, 1, 2))
        self.assertAlmostEqual(got["sense_rail_gap_max_mv"], (VDD - LOW) * 1e3, delta=0.1)

    def test_read_split_sign_and_worst_in_both_orders(self):
        for first, second in ((0, 3), (3, 0)):
            found = short_levels()
            for k, split in ((first, 0.4), (second, 0.25)):
                name, _, _ = steps()[k]
                value = RESOLVED_TO[k]
                found[f"r_{name}_bl"], found[f"r_{name}_blb"] = (VDD, VDD - split) if value else (VDD - split, VDD)
            self.assertAlmostEqual(measure.figures("column", log(found))["read_split_min_mv"], 250, delta=0.1)
        found = short_levels()
        name, _, _ = steps()[1]  # resolved to 0: bl above blb is a split the wrong way
        found[f"r_{name}_bl"], found[f"r_{name}_blb"] = VDD, VDD - 0.2
        self.assertAlmostEqual(measure.figures("column", log(found))["read_split_min_mv"], -200, delta=0.1)

    def test_shortest_pulse_in_both_orders(self):
        for rows in ((0, 15), (15, 0)):
            found = short_levels()
            name = steps()[0][0]
            found[f"s_{name}_r{rows[0]}_fall"] -= 1e-9
            found[f"s_{name}_r{rows[1]}_fall"] -= 0.5e-9
            self.assertAlmostEqual(measure.figures("column", log(found))["short_pulse_min_ns"], 6.5, delta=1e-4)


class ShortGarbled(unittest.TestCase):
    def test_missing_level(self):
        found = short_levels()
        del found[f"e_{steps()[2][0]}_r15_qb"]
        with self.assertRaises(measure.Garbled):
            measure.figures("column", log(found))

    def test_failed_measure(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("column", log(short_levels(), drop={f"r_{steps()[3][0]}_out"}))

    def test_wordline_edges_swapped_or_outside_the_short(self):
        name = steps()[1][0]
        found = short_levels()
        found[f"s_{name}_r8_rise"], found[f"s_{name}_r8_fall"] = found[f"s_{name}_r8_fall"], found[f"s_{name}_r8_rise"]
        with self.assertRaises(measure.Garbled):
            measure.figures("column", log(found))
        found = short_levels()
        found[f"s_{name}_r7_fall"] += 5e-9  # past the short's last half cycle
        with self.assertRaises(measure.Garbled):
            measure.figures("column", log(found))

    def test_number_cut_short(self):
        name = steps()[0][0]
        good = log(short_levels())
        text = re.sub(rf"^(w_{name}_r0_q\s+=\s+)1.000000e-06$", r"\g<1>1.000000e-0", good, flags=re.M)
        self.assertNotEqual(text, good)
        with self.assertRaises(measure.Garbled):
            measure.figures("column", text)

    def test_main_exit_codes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text(log(short_levels()))
            self.assertEqual(measure.main(["column", str(path)]), 0)
            path.write_text(log(column_levels()))  # column_rw's levels are not this bench's
            self.assertEqual(measure.main(["column", str(path)]), 1)


class PairKnown(unittest.TestCase):
    def test_healthy_pair(self):
        got = measure.figures("pair", log(pair_levels()))
        self.assertEqual((got["pair_unequal"], got["pair_unwritten"]), (0, 0))
        self.assertAlmostEqual(got["pair_resolve_ns"], 0.9, delta=1e-4)   # 81.2 - 80.3
        self.assertAlmostEqual(got["pair_margin_ns"], 6.6, delta=1e-4)    # 87.8 - 81.2
        self.assertAlmostEqual(got["pair_split_v"], 1.14, delta=1e-4)     # the smaller: row 8, 1.19 - 0.05
        self.assertAlmostEqual(got["pair_vddv_droop_pct"], 0.06 / 1.19 * 100, delta=1e-3)

    def test_later_rise_earlier_fall_later_cell_in_both_orders(self):
        for a, b in ((3, 8), (8, 3)):
            found = pair_levels()
            found[f"p_rise_{a}"], found[f"p_rise_{b}"] = 80.3e-9, 80.5e-9
            found[f"p_fall_{a}"], found[f"p_fall_{b}"] = 87.6e-9, 87.8e-9
            found[f"p_resolved_{a}"], found[f"p_resolved_{b}"] = 81.5e-9, 81.0e-9
            got = measure.figures("pair", log(found))
            self.assertAlmostEqual(got["pair_resolve_ns"], 1.0, delta=1e-4)  # 81.5 - 80.5
            self.assertAlmostEqual(got["pair_margin_ns"], 6.1, delta=1e-4)   # 87.6 - 81.5

    def test_unresolved_until_restore(self):
        got = measure.figures("pair", log(pair_levels(), drop={"p_resolved_8"}))
        self.assertAlmostEqual(got["pair_margin_ns"], -2.3, delta=1e-4)  # 87.8 - 90.1
        found = pair_levels()
        found["p_split_3"] = 0.5  # back under 80 % of vddv at the restore
        self.assertAlmostEqual(measure.figures("pair", log(found))["pair_margin_ns"], -2.3, delta=1e-4)

    def test_cell_that_never_dips_is_resolved_from_the_rise(self):
        # row 3 stays over 80 % of vddv apart (no crossing to measure), row 8 flips: resolved when row 8 is
        for late in (81.2e-9, 80.9e-9):
            found = pair_levels()
            found["p_dip_3"], found["p_resolved_8"] = 0.96, late
            got = measure.figures("pair", log(found, drop={"p_resolved_3"}))
            self.assertAlmostEqual(got["pair_resolve_ns"], (late - 80.3e-9) * 1e9, delta=1e-4)
            self.assertAlmostEqual(got["pair_margin_ns"], (87.8e-9 - late) * 1e9, delta=1e-4)

    def test_unequal_rows(self):
        found = pair_levels()
        found["p_end_q8"], found["p_end_qb8"] = LOW, 1.19
        self.assertEqual(measure.figures("pair", log(found))["pair_unequal"], 1)

    def test_pair_not_written_complementary_fails(self):
        found = pair_levels()
        found["p_w8_q"], found["p_w8_qb"] = 1.19, LOW
        got = measure.figures("pair", log(found))
        self.assertEqual((got["pair_unwritten"], got["pair_unequal"]), (1, 1))


class PairGarbled(unittest.TestCase):
    def test_missing_level(self):
        found = pair_levels()
        del found["p_vddv"]
        with self.assertRaises(measure.Garbled):
            measure.figures("pair", log(found))

    def test_failed_wordline_measure(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("pair", log(pair_levels(), drop={"p_fall_3"}))

    def test_edges_out_of_order(self):
        found = pair_levels()
        found["p_restore"] = 85e-9  # restore before the wordlines fall
        with self.assertRaises(measure.Garbled):
            measure.figures("pair", log(found))

    def test_value_not_a_number(self):
        good = log(pair_levels())
        text = re.sub(r"^(p_end_q3\s+=\s+)1.190000e\+00$", r"\g<1>1.19x", good, flags=re.M)
        self.assertNotEqual(text, good)
        with self.assertRaises(measure.Garbled):
            measure.figures("pair", text)


if __name__ == "__main__":
    unittest.main()
