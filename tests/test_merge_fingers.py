"""Known-answer tests of scripts/merge_fingers.py on netlists made here."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers as mf  # noqa: E402

HEAD = ".subckt blk a b g vss vdd\n"
TAIL = "C1 a vss 1.5f\nRw1 b b__1 2.0\n.ends blk\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


class Known(unittest.TestCase):
    def test_fingers_merged_either_way_round(self):
        # three 0.4 um fingers between a and b, the middle one drawn b to a: one 1.2 um device; a's areas 0.1 + 0.3 +
        # 0.1 (the middle finger's source is a), b's 0.2 + 0.2 + 0.2
        text = HEAD + (
            "X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.4u l=0.13u pre_layout=0\n"
            "X1 b g a vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=0.4u l=0.13u pre_layout=0\n"
            "X2 a g b vss sg13_lv_nmos ad=100f pd=1u as=200f ps=2u w=0.4u l=0.13u pre_layout=0\n") + TAIL
        out, before, after = mf.merge(text)
        self.assertEqual((before, after), (3, 1))
        (words,) = devices(out)
        self.assertEqual(words[:6], ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"])
        got = params(words)
        self.assertEqual(got["w"], "1.2u")
        self.assertEqual(got["ng"], "3")   # each finger 0.4 um wide to the model, as drawn
        self.assertEqual(got["l"], "0.13u")
        self.assertEqual(got["pre_layout"], "0")
        self.assertAlmostEqual(float(got["ad"][:-1]), 0.5, places=9)
        self.assertAlmostEqual(float(got["as"][:-1]), 0.6, places=9)
        self.assertAlmostEqual(float(got["pd"][:-1]), 5.0, places=9)
        self.assertAlmostEqual(float(got["ps"][:-1]), 6.0, places=9)
        self.assertIn("C1 a vss 1.5f", out)
        self.assertIn("Rw1 b b__1 2.0", out)

    def test_different_devices_kept(self):
        # another gate, another length, another model, another body: four devices stay four
        text = HEAD + (
            "X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n"
            "X1 a b g vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n"
            "X2 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.26u\n"
            "X3 a g b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n") + TAIL
        out, before, after = mf.merge(text)
        self.assertEqual((before, after), (4, 4))
        self.assertEqual([words[0] for words in devices(out)], ["X0", "X1", "X2", "X3"])

    def test_shorted_device(self):
        # drain and source on one net: the merged device keeps each side's share, not twice the sum
        text = HEAD + ("X0 a g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n"
                       "X1 a g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n") + TAIL
        (words,) = devices(mf.merge(text)[0])
        got = params(words)
        self.assertAlmostEqual(float(got["ad"][:-1]), 0.2, places=9)
        self.assertAlmostEqual(float(got["as"][:-1]), 0.2, places=9)
        self.assertEqual(got["w"], "0.8u")
        self.assertEqual(got["ng"], "2")


class Refused(unittest.TestCase):
    def test_no_width(self):
        with self.assertRaises(mf.Unreadable):
            mf.merge(HEAD + "X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u l=0.13u\n" + TAIL)

    def test_garbled_value(self):
        with self.assertRaises(mf.Unreadable):
            mf.merge(HEAD + "X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=wide l=0.13u\n" + TAIL)

    def test_unreadable_device(self):
        with self.assertRaises(mf.Unreadable):
            mf.merge(HEAD + "X0 a g b sg13_lv_nmos w=0.4u\n" + TAIL)

    def test_no_subckt(self):
        with self.assertRaises(mf.Unreadable):
            mf.merge("X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n")

    def test_main_fails_on_a_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(mf.main([str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")]), 1)
