"""Tests of scripts/plots.py's view of a row: the bench's netlist, or the timed model's for a model figure."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402


class RowView(unittest.TestCase):
    def test_transistor_figure_keeps_the_bench_view(self):
        self.assertEqual(plots.row_view("hd.inter_instance_pct", "extracted column"), "extracted column")
        self.assertEqual(plots.row_view("hd.unequal_columns", ""), "")

    def test_model_figures(self):
        self.assertEqual(plots.row_view("wakeup.model_error_pct", "extracted column"),
                         "model against the extracted column")
        self.assertEqual(plots.row_view("hd.model_agree_pct", "extracted column"), "model against the extracted column")
        self.assertEqual(plots.row_view("wake_count.model_wake_ns", "transistors, schematic"),
                         "model, its timing from block decks on the transistors, schematic")

    def test_unlisted_model_figure_fails(self):
        with self.assertRaises(plots.Missing):
            plots.row_view("wakeup.model_new_pct", "extracted column")


def row(name, unit="ns", low=None, high=200, statistic=None, stretch=False):
    return {"name": name, "figure": f"b.{name}", "unit": unit, "min": low, "max": high, "statistic": statistic,
            "stretch": stretch}


class Characteristics(unittest.TestCase):
    def test_least_typical_greatest(self):
        # tt's two samples 80 and 82 (mean 81), ss_cold 85.5, ff_hot 79: in either order of the lines
        values = [("tt sample 1", 80.0), ("ss_cold sample 1", 85.5), ("tt sample 2", 82.0), ("ff_hot sample 2", 79.0)]
        for order in (values, values[::-1]):
            low, typ, high, corners, samples = plots.characteristic(row("wake"), [v + ("ns", "x") for v in order])
            self.assertEqual((low, typ, high, samples), (79.0, 81.0, 85.5, 2))
            self.assertEqual(sorted(corners), ["ff_hot", "ss_cold", "tt"])

    def test_no_typical_corner(self):
        low, typ, high, corners, samples = plots.characteristic(row("leak"), [("ff_hot", 33.3, "nA", "x")])
        self.assertEqual((low, typ, high, corners, samples), (33.3, None, 33.3, ["ff_hot"], 1))

    def test_missing_values_fail(self):
        with self.assertRaises(plots.Missing):
            plots.characteristic(row("wake"), [])

    def test_table_lines(self):
        rows = [row("wake"), row("errors", unit=""), row("aim", unit="nA", high=35, stretch=True)]
        values = {"wake": [("tt", 80.0, "ns", "x"), ("ss_cold", 85.0, "ns", "x")], "errors": [("tt", 0.0, "", "x")],
                  "aim": [("ff_hot", 34.5, "nA", "x")]}
        lines = plots.characteristics_lines(rows, values, {"wake": "wakeup, extracted"}, "CI run of abc", "f")
        self.assertEqual(len(lines), 5)   # comment, head, rule, two rows with a unit
        self.assertEqual(lines[3], "| wake | 80 | 80 | 85 | ns | at most 200 | tt, ss_cold | wakeup, extracted |")
        self.assertEqual(lines[4], "| aim | 34.5 | - | 34.5 | nA | at most 35 (aim) | ff_hot | - |")
        with self.assertRaises(plots.Missing):
            plots.characteristics_lines(rows, {"wake": values["wake"]}, {}, "l", "f")


if __name__ == "__main__":
    unittest.main()
