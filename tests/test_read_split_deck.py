"""benches/make_read_split.py: the sources' levels half cycle by half cycle against the controller's tables, each
edge's launch parameter, the background, and the measures the rows read."""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_read_split as deck  # noqa: E402

# the operations W0 W1 (row 14 from 5 ns), R0 R1 (row 15 from 15 ns), R0 R1 (row 14 from 25 ns), then none
OPS = ["W0", "W1", "R0", "R1", "R0", "R1", None]


def rtl_table(function):
    """{op: levels} of one of the gated part's tables (high_half: {preb, wl_en, wen} from the rising edge; low_half:
    {preb, wl_en, wen, saen} from the falling edge), read from rtl/knotrow_ctrl_gated.sv; default entries are 0."""
    text = (ROOT / "rtl" / "knotrow_ctrl_gated.sv").read_text()
    body = re.search(rf"function automatic logic \[\d:0\] {function}\(.*?endfunction", text, re.S).group(0)
    table = {}
    for ops, bits in re.findall(rf"^\s*((?:OP_\w+,?\s*)+):\s*{function} = \d'b([01]+);", body, re.M):
        for op in re.findall(r"OP_(\w+)", ops):
            table[op] = tuple(int(b) for b in bits)
    if not table:
        raise AssertionError(f"no entries read from {function}")
    return table


HIGH = rtl_table("high_half")
LOW = rtl_table("low_half")


def rtl_levels():
    """[(time ns in the middle of each half cycle, {group: level})] from 5 ns to 37.5 ns. saen is a falling-edge
    flop: it holds through the rising half."""
    levels = []
    saen = 0
    for k, op in enumerate(OPS):
        rise = 5.0 + 5.0 * k
        preb, wl_en, wen = HIGH.get(op, (0, 0, 0))
        levels.append((rise + 1.25, {"pre": preb, "wl_en": wl_en, "wen": wen, "saen": saen}))
        preb, wl_en, wen, saen = LOW.get(op, (0, 0, 0, 0))
        levels.append((rise + 3.75, {"pre": preb, "wl_en": wl_en, "wen": wen, "saen": saen}))
    return levels


def level_at(group, t):
    level = deck.START[group]
    for edge, new in deck.EVENTS[group]:
        if edge <= t:
            level = new
    return level


class Timing(unittest.TestCase):
    def test_levels_follow_the_controller(self):
        compared = 0
        for t, expected in rtl_levels():
            for group, level in expected.items():
                self.assertEqual(level_at(group, t), level, f"{group} at {t} ns")
                compared += 1
        self.assertEqual(compared, 14 * 4)

    def test_addresses_and_data_at_rising_edges(self):
        # row 14 (a0 = 0) for the write and the second read, row 15 between; wd = bg ^ row[0] with bg 0
        self.assertEqual([level_at("addr_a_0", t) for t in (6.0, 16.0, 26.0)], [0, 1, 0])
        self.assertEqual([level_at("wd", t) for t in (6.0, 16.0, 26.0)], [0, 1, 0])
        for group in ("wd", "addr_a_0"):
            self.assertTrue(all(edge % 5.0 == 0 for edge, _ in deck.EVENTS[group]), group)

    def test_launch_parameters(self):
        self.assertEqual(deck.launch("wl_en", 17.5, 1), "launch_late_wl_en_fe_rise")
        self.assertEqual(deck.launch("wl_en", 10.0, 0), "launch_late_wl_en_re_fall")
        self.assertEqual(deck.launch("saen", 17.5, 1), "launch_early_saen_fe_rise")
        self.assertEqual(deck.launch("addr_a_0", 15.0, 1), "launch_late_addr_re_rise")
        self.assertEqual(deck.launch("pre", 25.0, 0), "launch_late_pre_re_fall")

    def test_every_parameter_in_the_table(self):
        table = (ROOT / "benches" / "controller_launch.inc").read_text()
        names = set(re.findall(r"^\.param (\S+) =", table, re.M))
        used = set(re.findall(r"launch_(?:late|early)_\w+", deck.deck()))
        self.assertTrue(used)
        self.assertEqual(used - names, set())

    def test_background(self):
        # (r + c) mod 2, row 14 at its complement so that the write flips it
        self.assertEqual(deck.cell_bit(15, 0), 1)
        self.assertEqual(deck.cell_bit(15, 1), 0)
        self.assertEqual(deck.cell_bit(14, 0), 1)
        self.assertEqual(deck.cell_bit(14, 1), 0)
        self.assertEqual(deck.cell_bit(3, 2), 1)

    def test_every_column_measured(self):
        text = deck.deck()
        for k in range(2):
            for c in range(16):
                self.assertIn(f"meas tran r{k}_bl_{c} find v(xcore.xarr.xcol{c}_bl)", text)
                self.assertIn(f"meas tran r{k}_settle_{c} when out_{c}_", text)
        # a read of 1 settles rising past 90 % of vddv, a read of 0 falling past 10 %
        self.assertIn("let out_0_high = v(sa_out_0) - 0.9 * v(vddv)", text)
        self.assertIn("let out_1_low = v(sa_out_1) - 0.1 * v(vddv)", text)
        self.assertRegex(text, r"print read_split_min_mv read_split_max_mv read_settle_ns read_settle_margin_ns "
                               r"read_errors write_errors")

    def test_flat_core_probes(self):
        # core_read.sp: the same read on the core's flat extraction, each level's dot an underscore; it includes no
        # schematic of the core or the array, whose extraction signoff gives
        flat, nested = deck.deck(flat=True), deck.deck()
        self.assertIn("meas tran r0_bl_5 find v(xcore.xarr_xcol5_bl) when v(xcore.saen_d)", flat)
        self.assertIn("meas tran w_q_3 find v(xcore.xarr_xcol3_xc14_q)", flat)
        self.assertIn("bhold_2_dl xcore.xarr_xduml_xc2_q 0", flat)
        self.assertIn("bhold_sa_0 xcore.xarr_xcol0_xsa_q 0", flat)
        self.assertNotIn("xcore.xarr.", flat)
        self.assertNotIn("knotrow_core.spice", flat)
        self.assertNotIn("knotrow_array.spice", flat)
        self.assertIn(".include ../cells/knotrow_core.spice", nested)
        # the rest of the deck is the same: sources, pins, windows and figures
        strip = lambda text: [line for line in text.splitlines()
                              if "xarr" not in line and not line.startswith("*") and ".include ../cells/knotrow_" not in line]
        self.assertEqual([l for l in strip(flat) if "header" not in l], [l for l in strip(nested) if "header" not in l])

    def test_committed_decks_are_the_generators(self):
        self.assertEqual((ROOT / "benches" / "read_split.sp").read_text(), deck.deck())
        self.assertEqual((ROOT / "benches" / "core_read.sp").read_text(), deck.deck(flat=True))


if __name__ == "__main__":
    unittest.main()
