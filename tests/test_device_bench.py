"""Tests of benches/device_bench.py: the altered device found by its nets in flat and hierarchical netlists (one, none,
two), the deck written from a template, and the schematic netlist of wordline_order. No simulation."""

import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import device_bench as bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "device_bench"
SCHEMATIC = bench.inlined(bench.SCHEMATIC)


def case(name):
    return (CASES / name).read_text()


class Probes(unittest.TestCase):
    """pair_noise's netlist: 0 V gate-series probes on row 3's bl-side access device and q-side pull-down."""

    def probed(self, text):
        with tempfile.TemporaryDirectory() as scratch:
            source = Path(scratch) / "in.spice"
            source.write_text(text)
            path, devices = bench.probed_netlist(source, Path(scratch) / "out.spice")
            return path.read_text(), devices

    def test_flat_column(self):
        # X5 (written over two lines) and X4 get their gates on the probes; the decoys keep theirs
        text, devices = self.probed(case("flat.spice"))
        self.assertEqual(devices, {"pg": "n.xcol.x5.nsg13_lv_nmos", "pd": "n.xcol.x4.nsg13_lv_nmos"})
        self.assertRegex(text, r"(?m)^X5 XC3_q probe_pg bl vss sg13_lv_nmos .*w=0.15u l=0.13u")
        self.assertRegex(text, r"(?m)^Vprobe_pg wl_3 probe_pg 0 ac 0$")
        self.assertRegex(text, r"(?m)^X4 XC3_q probe_pd vss vss sg13_lv_nmos")
        self.assertRegex(text, r"(?m)^Vprobe_pd xc3_qb probe_pd 0 ac 0$")
        self.assertRegex(text, r"(?m)^X0 XC3_qb wl_3 blb vss")
        self.assertRegex(text, r"(?m)^X2 bl wl_3 vddv vddv")
        # the probed netlist still has one access device with wl_3 on its gate's far side: the probe
        devices_after, _, _ = bench.flatten(bench.subcircuits(text), bench.COLUMN)
        self.assertIn(("x5", ["xc3_q", "probe_pg", "bl", "vss"]), [(p, [n.lower() for n in nodes]) for p, nodes in devices_after])

    def test_hierarchical_column_fails(self):
        with self.assertRaisesRegex(bench.Failed, "extracted"):
            self.probed(SCHEMATIC)

    def test_no_pull_down_fails(self):
        with self.assertRaisesRegex(bench.Failed, "^0 sg13_lv_nmos"):
            self.probed(case("flat.spice").replace("X4 XC3_q XC3_qb vss vss", "X4 XC3_q XC3_qb vddv vss"))


class Lookup(unittest.TestCase):
    def test_flat_column(self):
        # X5, source on bl and drain on the cell: found whatever the order of its ends, the decoys passed over
        device, nets, deep = bench.access_device(case("flat.spice"))
        self.assertEqual(device, "n.xcol.x5.nsg13_lv_nmos")
        self.assertFalse(deep)
        self.assertTrue({"bl", "blb", "xc3_q", "xsa_q", "wl_3"} <= nets)

    def test_schematic_column(self):
        # the hierarchical schematic (cells/): the device as the decks name it
        device, nets, deep = bench.access_device(SCHEMATIC)
        self.assertEqual(device, bench.MARK)
        self.assertTrue(deep)
        self.assertTrue({"bl", "xc3.q", "xc15.qb", "xsa.q_n"} <= nets)

    def test_none_found(self):
        with self.assertRaisesRegex(bench.Failed, "^0 sg13_lv_nmos"):
            bench.access_device(case("none.spice"))

    def test_two_found(self):
        with self.assertRaisesRegex(bench.Failed, "^2 sg13_lv_nmos.*x0, x5"):
            bench.access_device(case("two.spice"))

    def test_no_column(self):
        with self.assertRaisesRegex(bench.Failed, "no .subckt knotrow_column"):
            bench.access_device(case("flat.spice").replace("knotrow_column", "other_column"))

    def test_garbled_netlist(self):
        text = case("flat.spice")
        for broken in (text.replace(".ends knotrow_column", ""),                   # cut before .ends
                       text.replace("X6 xc8_qb wl_8 blb vss", "X6"),                # an instance with no nodes
                       text.replace("X1 bl wl_8 xc8_q vss", "X1 bl wl_8 xc8_q"),    # a device with three nodes
                       text + text.replace(".ends knotrow_column", "")):            # cut inside a second one
            with self.assertRaises(bench.Failed):
                bench.access_device(broken)

    def test_first_definition_kept(self):
        # as in ngspice, a subcircuit defined again keeps its first definition
        text = case("flat.spice")
        self.assertEqual(bench.access_device(text + case("two.spice"))[0], "n.xcol.x5.nsg13_lv_nmos")
        with self.assertRaisesRegex(bench.Failed, "^2 sg13_lv_nmos"):
            bench.access_device(case("two.spice") + text)


class Deck(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="device_bench_")
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, template, netlist_text):
        netlist = self.folder / "cells.spice"
        netlist.write_text(netlist_text)
        device = bench.write_deck(template, netlist, self.folder / "header.spice", self.folder / "deck")
        return device, (self.folder / "deck" / "run.sp").read_text()

    def test_flat_deck(self):
        device, text = self.write(CASES / "template.sp", case("flat.spice"))
        self.assertEqual(device, "n.xcol.x5.nsg13_lv_nmos")
        lines = text.split("\n")
        self.assertEqual(lines[0], "* device_bench test case: a deck that alters row 3's bl-side access device and probes two nets of the column")
        self.assertEqual(lines[2:4], [f'.include "{self.folder / "header.spice"}"', f'.include "{self.folder / "cells.spice"}"'])
        self.assertIn("alter n.xcol.x5.nsg13_lv_nmos delvto=0.01", lines)
        self.assertIn("save v(xcol.xc3_q) v(xcol.bl)", lines)
        self.assertIn(".ic v(xcol.xc3_q)={vdd} v(xcol.xc3_qb)=0", lines)  # from the included fixture
        self.assertNotIn("xpg_q", text.lower())
        self.assertNotIn("cells/", text)          # the netlist gives the cells
        self.assertNotIn(".param vdd", text)     # the header gives the supply
        self.assertEqual(lines[-2:], [".end", ""])

    def test_schematic_deck_is_the_template(self):
        # on the schematic, wordline_skew's and pair_balanced's decks are their templates with the includes resolved
        for template in ("wordline_skew.sp", "pair_balanced.sp"):
            device, text = self.write(ROOT / "benches" / template, SCHEMATIC)
            self.assertEqual(device, bench.MARK)
            self.assertIn("v(xcol.xc3.q)", text)
            self.assertEqual(text.count(".include"), 2)
            self.assertRegex(text, rf"alter {re.escape(bench.MARK)} delvto ?= ?")

    def test_unknown_net(self):
        with self.assertRaisesRegex(bench.Failed, "no net xc9_q"):
            self.write(CASES / "template_unknown_net.sp", case("flat.spice"))

    def test_unmarked_template(self):
        with self.assertRaisesRegex(bench.Failed, "never names"):
            self.write(CASES / "template_unmarked.sp", case("flat.spice"))

    def test_missing_netlist(self):
        with self.assertRaises(OSError):
            bench.write_deck(CASES / "template.sp", self.folder / "none.spice", self.folder / "h", self.folder / "deck")


class SchematicNetlist(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="device_bench_")
        self.folder = Path(self.scratch.name)
        self.saved = bench.SCHEMATIC

    def tearDown(self):
        bench.SCHEMATIC = self.saved
        self.scratch.cleanup()

    def made(self, netlist_text):
        netlist = self.folder / "cells.spice"
        netlist.write_text(netlist_text)
        return bench.schematic_netlist(netlist, self.folder / "schematic" / "cells.spice").read_text()

    def test_extracted_column_replaced(self):
        text = self.made(case("flat.spice"))
        parts = bench.subcircuits(text)
        self.assertEqual(sorted(parts), ["knotrow_bitcell", "knotrow_column", "knotrow_dummycell", "knotrow_precharge",
                                         "knotrow_sense", "knotrow_writedrv", "sg13g2_buf_2"])
        self.assertEqual(bench.access_device(text)[0], bench.MARK)
        self.assertNotIn("X5 XC3_q", text)

    def test_wire_added_once(self):
        # a schematic that carries its 9 fF keeps it as it is; one without it (once drawn) gets it
        for column, count in ((CASES / "column_wire.spice", 1), (CASES / "column_no_wire.spice", 1)):
            bench.SCHEMATIC = [column, *self.saved[1:]]
            text = self.made(case("flat.spice"))
            column_text = text[text.lower().index(".subckt knotrow_column"):]
            column_text = column_text[:column_text.lower().index(".ends")]
            for name, net in (("CW_BL", "bl"), ("CW_BLB", "blb")):
                wires = [line.split() for line in column_text.split("\n") if line.split()[:1] == [name]]
                self.assertEqual(len(wires), count, f"{column.name}: {name}")
                self.assertEqual(wires[0][1:], [net, "vss", "9f"])

    def test_includes_read_in(self):
        # cells/knotrow_column.spice may .include its blocks: read in once, no .include left to resolve
        text = self.made(case("flat.spice"))
        self.assertNotIn(".include", text.lower())
        self.assertEqual(text.lower().count(".subckt knotrow_bitcell"), 1)

    def test_schematic_netlist_in_place_of_a_schematic(self):
        # a netlist whose column is already the schematic (before the layout): no subcircuit twice
        text = self.made(SCHEMATIC)
        # the column and its five blocks (bitcell, dummy cell, precharge, write driver, sense amplifier)
        self.assertEqual(len(bench.subcircuits(text)), 6)


if __name__ == "__main__":
    unittest.main()
