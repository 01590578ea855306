"""Known-answer tests of benches/array_measure.py on levels written here, in ngspice's print format."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import array_measure as measure  # noqa: E402
from knotrow_measure import Garbled, Levels  # noqa: E402
from make_array_bench import COLUMNS, schedule  # noqa: E402
from make_column_rw import cell_value, step_name  # noqa: E402

VDD = 1.2
LOW = 1e-6


def resolved(step, column):
    """The value each column of each step resolves to in the healthy run: alternating, so a swapped pair shows."""
    return (step + column) % 2


def healthy():
    """Both rows of every column written, the short's wordlines up 7.5 ns, both rows at resolved() after it, every
    read split 1.1 V that way, the sense output and the final row at that rail."""
    found = {"vdd_v": VDD}
    steps = [op for op in schedule()[0] if op[0] == "short"]
    for k, (_, background, pair, start) in enumerate(steps):
        name, t = step_name(background, pair), start * 1e-9
        for row in pair:
            found[f"s_{name}_r{row}_rise"], found[f"s_{name}_r{row}_fall"] = t + 5.3e-9, t + 12.8e-9
        for c in range(COLUMNS):
            step, value = f"{name}_c{c}", resolved(k, c)
            for row in pair:
                bit = cell_value(background, row, c)
                found[f"w_{step}_r{row}_q"], found[f"w_{step}_r{row}_qb"] = (VDD, LOW) if bit else (LOW, VDD)
                found[f"e_{step}_r{row}_q"], found[f"e_{step}_r{row}_qb"] = (VDD, LOW) if value else (LOW, VDD)
            found[f"r_{step}_bl"], found[f"r_{step}_blb"] = (VDD, VDD - 1.1) if value else (VDD - 1.1, VDD)
            found[f"r_{step}_out"] = VDD if value else LOW
            found[f"h_{step}_r{pair[1]}_q"], found[f"h_{step}_r{pair[1]}_qb"] = (VDD, LOW) if value else (LOW, VDD)
    return found


def first_step():
    _, background, pair, _ = next(op for op in schedule()[0] if op[0] == "short")
    return step_name(background, pair), pair, background


def figures(found):
    return measure.figures(Levels(found))


class Known(unittest.TestCase):
    def test_healthy(self):
        got = figures(healthy())
        self.assertEqual(got["errors"], 0)
        self.assertAlmostEqual(got["read_split_min_mv"], 1100.0, delta=1e-6)
        self.assertAlmostEqual(got["short_pulse_min_ns"], 7.5, delta=1e-6)
        self.assertEqual(got["final_ones"], COLUMNS)  # half of the 2 x 16 columns resolve to 1

    def test_cell_not_written(self):
        found = healthy()
        name, (a, _), background = first_step()
        bit = cell_value(background, a, 3)
        found[f"w_{name}_c3_r{a}_q"] = LOW if bit else VDD
        found[f"w_{name}_c3_r{a}_qb"] = VDD if bit else LOW
        got = figures(found)
        self.assertEqual((got["write_errors"], got["errors"]), (1, 1))

    def test_rows_unequal(self):
        found = healthy()
        name, (a, _), _ = first_step()
        q, qb = found[f"e_{name}_c5_r{a}_q"], found[f"e_{name}_c5_r{a}_qb"]
        found[f"e_{name}_c5_r{a}_q"], found[f"e_{name}_c5_r{a}_qb"] = qb, q
        got = figures(found)
        self.assertEqual((got["unequal_rows"], got["errors"]), (1, 1))

    def test_read_wrong_and_hold(self):
        found = healthy()
        name, (_, b), _ = first_step()
        found[f"r_{name}_c15_out"] = LOW if found[f"r_{name}_c15_out"] > VDD / 2 else VDD
        got = figures(found)
        self.assertEqual((got["read_errors"], got["errors"]), (1, 1))

    def test_smallest_split_both_orders(self):
        # two columns split 0.2 and 0.4 V, in either order the smallest is taken, with its sign
        for first, second in ((0.2, 0.4), (0.4, 0.2)):
            found = healthy()
            name, _, _ = first_step()
            for c, split in ((2, first), (9, second)):
                value = found[f"r_{name}_c{c}_out"] > VDD / 2
                found[f"r_{name}_c{c}_bl"], found[f"r_{name}_c{c}_blb"] = (VDD, VDD - split) if value else (VDD - split, VDD)
            self.assertAlmostEqual(figures(found)["read_split_min_mv"], 200.0, delta=1e-6)

    def test_split_the_wrong_way(self):
        found = healthy()
        name, _, _ = first_step()
        found[f"r_{name}_c4_bl"], found[f"r_{name}_c4_blb"] = found[f"r_{name}_c4_blb"], found[f"r_{name}_c4_bl"]
        self.assertAlmostEqual(figures(found)["read_split_min_mv"], -1100.0, delta=1e-6)


class Refused(unittest.TestCase):
    def test_missing_level(self):
        found = healthy()
        name, (_, b), _ = first_step()
        del found[f"h_{name}_c7_r{b}_q"]
        with self.assertRaises(Garbled):
            figures(found)

    def test_swapped_wordline_edges(self):
        found = healthy()
        name, (a, _), _ = first_step()
        found[f"s_{name}_r{a}_rise"], found[f"s_{name}_r{a}_fall"] = found[f"s_{name}_r{a}_fall"], found[f"s_{name}_r{a}_rise"]
        with self.assertRaises(Garbled):
            figures(found)

    def test_garbled_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("vdd_v = 1.2\nw_b0_s0_15_c0_r0_q = what\n")
            self.assertEqual(measure.main([str(log)]), 1)

    def test_no_log(self):
        self.assertEqual(measure.main(["/nonexistent/run.log"]), 1)
