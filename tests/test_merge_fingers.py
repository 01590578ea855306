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

    def test_one_finger_on_a_named_net(self):
        # a two-device stack of 10 fingers each through nand_s_3, and a 4-finger device beside it: --one-finger
        # nand_s_ writes the stack's two devices with ng=1 at their summed width, the other with its fingers
        stack = "".join(f"X{k} wl_b g1 nand_s_3 vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n"
                        for k in range(10))
        stack += "".join(f"X{10 + k} nand_s_3 g2 vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n"
                         for k in range(10))
        stack += "".join(f"X{20 + k} wl_b g1 vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u\n"
                         for k in range(4))
        out, before, after = mf.merge(HEAD + stack + TAIL, ["nand_s_"])
        self.assertEqual((before, after), (24, 3))
        got = {(words[2], words[5]): params(words) for words in devices(out)}
        self.assertEqual((got["g1", "sg13_lv_nmos"]["w"], got["g1", "sg13_lv_nmos"]["ng"]), ("4u", "1"))
        self.assertEqual((got["g2", "sg13_lv_nmos"]["w"], got["g2", "sg13_lv_nmos"]["ng"]), ("4u", "1"))
        self.assertEqual((got["g1", "sg13_lv_pmos"]["w"], got["g1", "sg13_lv_pmos"]["ng"]), ("3.2u", "4"))
        # without the option every device keeps its fingers
        plain = {(words[2], words[5]): params(words) for words in devices(mf.merge(HEAD + stack + TAIL)[0])}
        self.assertEqual(plain["g1", "sg13_lv_nmos"]["ng"], "10")

    def test_main_writes_the_one_finger_note(self):
        with tempfile.TemporaryDirectory() as folder:
            src, dst = Path(folder) / "in.spice", Path(folder) / "out.spice"
            src.write_text(HEAD + "X0 nand_s_0 g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n"
                           "X1 nand_s_0 g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u\n" + TAIL)
            self.assertEqual(mf.main(["--one-finger", "nand_s_", str(src), str(dst)]), 0)
            text = dst.read_text()
            self.assertIn("nand_s_* as one finger", text.splitlines()[0])
            self.assertEqual(params(devices(text)[0])["ng"], "1")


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

    def test_main_refuses_a_bare_option(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(mf.main(["in.spice", str(Path(folder) / "out.spice"), "--one-finger"]), 2)
            self.assertEqual(mf.main(["--joined", "in.spice", str(Path(folder) / "out.spice")]), 2)
            self.assertFalse((Path(folder) / "out.spice").exists())

    def test_main_fails_on_a_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(mf.main([str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")]), 1)
