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


if __name__ == "__main__":
    unittest.main()
