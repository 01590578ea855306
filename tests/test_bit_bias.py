"""Tests of scripts/bit_bias.py on hd run folders written here."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import bit_bias as bb  # noqa: E402


def write_run(root, words_by_folder):
    for name, words in words_by_folder.items():
        folder = Path(root, "spec", "hd", name)
        folder.mkdir(parents=True)
        (folder / "response_bits.txt").write_text("".join("".join(map(str, w)) + "\n" for w in words))


def pattern(ones):
    """A 128-bit word with ones at the given positions."""
    return [1 if p in ones else 0 for p in range(bb.BITS)]


class BitBias(unittest.TestCase):
    def test_known_shares(self):
        # position 5 (short 0, column 5) one in all four instances, position 20 (short 1, column 4) in one of four
        words = {"tt_sample_1": [pattern({5}), pattern({5, 20})], "tt_sample_2": [pattern({5}), pattern({5})]}
        with tempfile.TemporaryDirectory() as root:
            write_run(root, words)
            position, column = bb.shares(bb.read_words(root))
            self.assertEqual(position[5], 100.0)
            self.assertEqual(position[20], 25.0)
            self.assertEqual(position[0], 0.0)
            self.assertAlmostEqual(column[5], 100.0 / 8)     # one of its eight positions always one
            self.assertAlmostEqual(column[4], 25.0 / 8)
            text = bb.report(root)
            self.assertIn("over 4 instances of 2 runs", text)
            self.assertIn("worst position: bit 0 (short 0, column 0) 0.0 %", text)

    def test_worst_either_side_either_order(self):
        for values, expected in (([50.0, 62.5, 40.0], 1), ([50.0, 40.0, 62.5], 2), ([62.5, 50.0, 37.0], 2),
                                 ([37.0, 62.5, 50.0], 0)):
            self.assertEqual(bb.worst(values)[0], expected)

    def test_worst_column_over_its_eight_positions(self):
        # every column one in one instance of two (50 %) but column 9, one in every short of both, and column 3,
        # one in one more short
        column_9 = {k * 16 + 9 for k in range(8)}
        words = {"a": [pattern(set(range(bb.BITS))), pattern(column_9 | {3})]}
        with tempfile.TemporaryDirectory() as root:
            write_run(root, words)
            _, column = bb.shares(bb.read_words(root))
            self.assertEqual(bb.worst(column)[0], 9)
            self.assertEqual(column[9], 100.0)
            self.assertAlmostEqual(column[3], 56.25)
            self.assertEqual(column[0], 50.0)

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(bb.Garbled):
                bb.read_words(root)                              # no hd folder at all
            Path(root, "spec", "hd", "tt_sample_1").mkdir(parents=True)
            with self.assertRaises(bb.Garbled):
                bb.read_words(root)                              # a folder without its bits
            path = Path(root, "spec", "hd", "tt_sample_1", "response_bits.txt")
            for text in ("", "01" * 63 + "\n", "0" * 127 + "2\n", "0" * 129 + "\n"):
                path.write_text(text)
                with self.assertRaises(bb.Garbled):
                    bb.read_words(root)
            path.write_text("0" * 128 + "\n")
            with self.assertRaises(bb.Garbled):
                bb.shares(bb.read_words(root))                   # one instance is no share
            done = subprocess.run([sys.executable, str(SCRIPTS / "bit_bias.py"), root], capture_output=True)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
