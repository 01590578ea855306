"""Known-answer tests of scripts/ctrl_layout_measure.py on a small block's reports (tests/cases/ctrl_layout/known):
module blk of netlist.v (4 cells), its routed netlist final.v with the flow's fill (3), tie (1) and buffers (2),
the corner timing's reports, the router's, and the run's cost. Each case changes one file of a scratch copy."""

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_layout_measure as measure  # noqa: E402

KNOWN = Path(__file__).resolve().parent / "cases" / "ctrl_layout" / "known"
SCRATCH = tempfile.TemporaryDirectory(prefix="ctrl_layout_measure_")


def tearDownModule():
    SCRATCH.cleanup()


def case(edits=None, remove=()):
    """A copy of the known reports, each file of edits {name: (old, new)} changed, those in remove deleted."""
    path = Path(tempfile.mkdtemp(dir=SCRATCH.name)) / "run"
    shutil.copytree(KNOWN, path)
    for name, (old, new) in (edits or {}).items():
        text = (path / name).read_text()
        assert old in text, (name, old)
        (path / name).write_text(text.replace(old, new))
    for name in remove:
        (path / name).unlink()
    return path


def run(path, block="blk", power="vdda"):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = measure.main(["--block", block, "--power", power, "--netlist", str(path / "netlist.v"), "--stat", str(path / "stat.txt"),
                               "--final", str(path / "final.v"), "--timing", str(path / "timing"),
                               "--drc", str(path / "5_route_drc.rpt"), "--route-log", str(path / "route_log.txt"),
                               "--drc-db", str(path / "6_drc.lyrdb"), "--cost", str(path / "cost.txt")])
    return status, out.getvalue().splitlines(), err.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_known_block(self):
        # die 20 x 10 um, core 10 x 8 = 80 um2, cells 24 um2: 30 %; the 4 netlist cells kept; 10 routed, 7 less fill;
        # slacks as the flow's known reports; 4 DRC entries and 2 unrouted nets; 120 s wall, 180 s CPU = 3 core-minutes
        status, out, err = run(case())
        self.assertEqual(status, 0, err)
        self.assertEqual(out, [
            "block = blk",
            "die_width_um = 20.0000", "die_height_um = 10.0000", "die_area_um2 = 200.0000",
            "core_area_um2 = 80.0000", "cell_area_um2 = 24.0000", "utilisation_pct = 30.0000",
            "signal_pins = 2", "signal_pins_off_edge = 0", "power_pins_named = 1",
            "netlist_cells = 4", "routed_cells = 10", "routed_cells_less_fill = 7",
            "netlist_cells_kept = 4", "netlist_cells_renamed = 0", "netlist_cells_changed = 0", "netlist_cells_missing = 0",
            "added_fill = 3", "added_tie = 1", "added_buffer = 2", "added_other = 0", "same_cells = 1",
            "setup_slack_slow_ns = 0.1007", "hold_slack_slow_ns = 0.1857",
            "setup_slack_fast_ns = -0.2500", "hold_slack_fast_ns = 0.0479",
            "route_violations = 6", "drc_density_errors = 2", "drc_other_errors = 0", "wall_s = 120.0000", "core_minutes = 3.0000",
            "power pins vdda, ground pins vss",
            "added fill sg13g2_fill_1 1", "added fill sg13g2_fill_2 2", "added tie sg13g2_tiehi 1",
            "added buffer sg13g2_buf_2 1", "added buffer sg13g2_buf_8 1",
        ])

    def test_pin_off_the_edge_and_supply_names(self):
        # y's pin inside the die (20 x 10 um); the supply asked for vddl where the block's power pin is vdda
        status, out, err = run(case(), power="vddl")
        self.assertEqual(status, 0, err)
        self.assertIn("power_pins_named = 0", out)
        status, out, err = run(case({"timing/slow/geometry.rpt": ("pin clk SIGNAL Metal2 9.760 0.000 10.000 0.420",
                                                                  "pin clk SIGNAL Metal2 9.760 0.100 10.000 0.420")}))
        self.assertEqual(status, 0, err)
        self.assertIn("signal_pins_off_edge = 1", out)
        self.assertIn("pin off the edge clk", out)

    def test_drc_other_errors(self):
        # a Metal2 spacing error beside the two density errors: counted apart, its rule listed
        item = ("  <item>\n   <category>'M2.b'</category>\n   <cell>blk</cell>\n   <values>\n"
                "    <value>edge-pair: (1,1;1,2)|(1.1,1;1.1,2)</value>\n   </values>\n  </item>\n </items>")
        status, out, err = run(case({"6_drc.lyrdb": (" </items>", item)}))
        self.assertEqual(status, 0, err)
        self.assertIn("drc_density_errors = 2", out)
        self.assertIn("drc_other_errors = 1", out)
        self.assertIn("drc M2.b 1", out)

    def test_resized_cell_is_not_the_same(self):
        # the netlist's nand2_1 routed as a nand2_2: same_cells 0, listed
        path = case({"final.v": ("sg13g2_nand2_1 _1_", "sg13g2_nand2_2 _1_"),
                     "timing/slow/geometry.rpt": ("cell sg13g2_nand2_1 1", "cell sg13g2_nand2_2 1")})
        status, out, err = run(path)
        self.assertEqual(status, 0, err)
        self.assertIn("netlist_cells_changed = 1", out)
        self.assertIn("same_cells = 0", out)
        self.assertIn("changed _1_ sg13g2_nand2_1 -> sg13g2_nand2_2", out)

    def test_missing_and_other_cells(self):
        # the inverter gone, an and2 added by name: one missing, one other, same_cells 0
        path = case({"final.v": (r"sg13g2_inv_1 \u.x ", "sg13g2_and2_1 extra1 "),
                     "timing/slow/geometry.rpt": ("cell sg13g2_inv_1 1", "cell sg13g2_and2_1 1")})
        status, out, err = run(path)
        self.assertEqual(status, 0, err)
        self.assertIn("netlist_cells_missing = 1", out)
        self.assertIn("added_other = 1", out)
        self.assertIn("same_cells = 0", out)
        self.assertIn("missing u.x sg13g2_inv_1", out)


    def test_clock_inverter_copy_is_the_same_cell(self):
        # the inverter u.x as its one copy u.x_12 (repair_clock_inverters): kept under a new name, same_cells 1
        status, out, err = run(case({"final.v": (r"sg13g2_inv_1 \u.x ", r"sg13g2_inv_1 \u.x_12 ")}))
        self.assertEqual(status, 0, err)
        self.assertIn("netlist_cells_kept = 3", out)
        self.assertIn("netlist_cells_renamed = 1", out)
        self.assertIn("added_other = 0", out)
        self.assertIn("same_cells = 1", out)
        self.assertIn("renamed u.x sg13g2_inv_1 -> u.x_12", out)

    def test_tie_cell_replaced_by_the_flows(self):
        # the netlist's tiehi (added to blk) routed as the flow's tiehi _3__1: renamed, same_cells 1; with no tie
        # left in the routed netlist it is missing
        edits = {"netlist.v": ("  sg13g2_buf_1 _3_ (", "  sg13g2_tiehi _4_ (\n    .L_HI(t)\n  );\n  sg13g2_buf_1 _3_ ("),
                 "stat.txt": ("        4   72.576 cells\n", "        5   79.834 cells\n        1    7.258   sg13g2_tiehi\n")}
        status, out, err = run(case(edits))
        self.assertEqual(status, 0, err)
        self.assertIn("netlist_cells_renamed = 1", out)
        self.assertIn("added_tie = 0", out)
        self.assertIn("same_cells = 1", out)
        self.assertIn("renamed _4_ sg13g2_tiehi -> _3__1", out)
        edits["final.v"] = (" sg13g2_tiehi _3__1 (.L_HI(t));\n", "")
        edits["timing/slow/geometry.rpt"] = ("cell sg13g2_tiehi 1\n", "")
        status, out, err = run(case(edits))
        self.assertEqual(status, 0, err)
        self.assertIn("netlist_cells_missing = 1", out)
        self.assertIn("same_cells = 0", out)

    def test_two_copies_are_not_the_same_cell(self):
        # two copies of the inverter: the original missing, the copies other cells
        status, out, err = run(case({"final.v": (r"sg13g2_inv_1 \u.x  (.A(net1));",
                                                 r"sg13g2_inv_1 \u.x_1  (.A(net1));" "\n"
                                                 r" sg13g2_inv_1 \u.x_2  (.A(net1));"),
                                     "timing/slow/geometry.rpt": ("cell sg13g2_inv_1 1", "cell sg13g2_inv_1 2")}))
        self.assertEqual(status, 0, err)
        self.assertIn("netlist_cells_missing = 1", out)
        self.assertIn("added_other = 2", out)
        self.assertIn("same_cells = 0", out)


class BadInputs(unittest.TestCase):
    def assertFails(self, path, text, block="blk"):
        status, out, err = run(path, block)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, [])
        self.assertIn(text, err)

    def test_missing_files(self):
        for name in ("final.v", "stat.txt", "cost.txt", "6_drc.lyrdb", "timing/slow/geometry.rpt", "timing/fast/worst_slack.rpt"):
            with self.subTest(name=name):
                self.assertFails(case(remove=[name]), "no such report")

    def test_no_module(self):
        self.assertFails(case(), "no module nosuch", block="nosuch")

    def test_stat_disagrees(self):
        self.assertFails(case({"stat.txt": ("1    5.443   sg13g2_inv_1\n\n   Chip", "1    5.443   sg13g2_inv_2\n\n   Chip")}),
                         "disagree on blk's cells")

    def test_stat_count_garbled(self):
        self.assertFails(case({"stat.txt": ("4   72.576 cells", "5   72.576 cells")}), "its count is 5")

    def test_geometry_garbled(self):
        self.assertFails(case({"timing/slow/geometry.rpt": ("core_um 10.000 8.000", "core_um 10.000 x")}),
                         "unreadable line")

    def test_geometry_counts_disagree(self):
        self.assertFails(case({"timing/slow/geometry.rpt": ("cell sg13g2_buf_8 1", "cell sg13g2_buf_8 2")}),
                         "cell counts disagree")

    def test_drc_db_garbled(self):
        self.assertFails(case({"6_drc.lyrdb": ("</report-database>", "")}), "not a report database")
        self.assertFails(case({"6_drc.lyrdb": ("'AFil.g/g1'", "'Nosuch.a'")}), "unknown rule")

    def test_cost_garbled(self):
        self.assertFails(case({"cost.txt": ("cpu_s 180.0", "cpu_s many")}), "not a number")

    def test_slack_garbled(self):
        self.assertFails(case({"timing/fast/worst_slack.rpt": ("worst slack max -0.2500", "worst slack max ?")}),
                         "not a number")


if __name__ == "__main__":
    unittest.main()
