"""scripts/model_sweeps.py's vote counting and noise file, on inputs with known answers."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_sweeps as ms  # noqa: E402


class Votes(unittest.TestCase):
    def test_known_majorities(self):
        """One challenge, bit 0 wrong in reads 1 and 2 only, bit 1 wrong in reads 1 to 4: a single read errs on 2 of
        16 bits, 3 votes on bit 0 (2 of 3) and bit 1 (3 of 3), 5 votes on bit 1 alone (4 of 5), 9 votes on none."""
        reference = [0b0000]
        reads = [[0b11], [0b11], [0b10], [0b10], [0], [0], [0], [0], [0]]
        rates = ms.vote_rates(reference, reads)
        self.assertAlmostEqual(rates[1], 100 * 2 / 16)
        self.assertAlmostEqual(rates[3], 100 * 2 / 16)
        self.assertAlmostEqual(rates[5], 100 * 1 / 16)
        self.assertAlmostEqual(rates[9], 0.0)

    def test_reference_of_ones(self):
        """A reference of ones read as ones: no error; read as zeros: every bit wrong, at every vote count."""
        self.assertEqual(set(ms.vote_rates([0xffff], [[0xffff]] * 9).values()), {0.0})
        self.assertEqual(set(ms.vote_rates([0xffff], [[0]] * 9).values()), {100.0})


class Expected(unittest.TestCase):
    def test_known_probabilities(self):
        """A fight at 1 sigma from balance errs with p = Phi(-1) = 15.87 % a read; 3 votes 3 p^2 (1 - p) + p^3
        = 6.79 %; a fight 1 sigma on the wrong side of its golden sign errs with 1 - p; two fights average."""
        p = 0.158655
        rates = ms.expected_vote_rates([5.0], [2.0], 2.0)
        self.assertAlmostEqual(rates[1], 100 * p, places=3)
        self.assertAlmostEqual(rates[3], 100 * (3 * p * p * (1 - p) + p ** 3), places=3)
        self.assertAlmostEqual(ms.expected_vote_rates([-5.0], [2.0], 2.0)[1], 100 * (1 - p), places=3)
        both = ms.expected_vote_rates([5.0, 5.0], [2.0, 40.0], 2.0)
        self.assertAlmostEqual(both[1], 100 * p / 2, places=3)
        self.assertLess(both[9], both[3])

    def test_margins_by_the_equation(self):
        """One weight (pg_q threshold 1 mV a mV): the margin is the cell holding 1's pg_q less the cell holding
        0's pg_qb (its mirror), in each column of a length-2 challenge on background 0, rows 3 and 8."""
        weights = {(d, m): 0.0 for d in ms.DEVICES for m in ms.MOVES}
        weights[("pg_q", "vt")] = 1.0
        devices = {(r, c): {d: [0.0, 0.0, 0.0, 0.0] for d in ms.DEVICES} for r in range(16) for c in range(16)}
        devices[(3, 0)]["pg_q"][0] = 7.0    # column 0: row 3 holds 1 (3 odd, column even)
        devices[(8, 0)]["pg_qb"][0] = 2.0   # row 8 holds 0: its qb side is its high side
        devices[(3, 1)]["pg_q"][0] = 9.0    # column 1: row 3 holds 0, so only its pg_qb would count
        found = ms.margins(weights, devices, 0.0, [(0, [3, 8])])
        self.assertAlmostEqual(found[0], 7.0 - 2.0)
        self.assertAlmostEqual(found[1], 0.0)
        self.assertAlmostEqual(ms.margins(weights, devices, -1.5, [(0, [3, 8])])[0], 3.5)

    def test_margins_neighbour_term(self):
        """Rows 3 and 8 fight in every column, the dummy columns' too: each column's neighbours pull one line each
        and cancel, columns 0 and 15 as the inner ones; rows 3 and 5 agree in every column, and a column's
        neighbours pull both of its lines with two cells each or none."""
        weights = {(d, m): 0.0 for d in ms.DEVICES for m in ms.MOVES}
        devices = {(r, c): {d: [0.0, 0.0, 0.0, 0.0] for d in ms.DEVICES} for r in range(16) for c in range(16)}
        for term in ({1: 6.0, 2: 20.0}, {1: 20.0, 2: 6.0}):
            found = ms.margins(weights, devices, 0.0, [(0, [3, 8]), (0, [3, 5])], term)
            self.assertEqual([round(m, 9) for m in found[:16]], [0.0] * 16)
            # rows 3 and 5 hold 1 in the even columns and the right dummy (16), 0 in the odd ones and the left dummy
            # (-1): an even column's blb is beside an odd column's bl, pulled by both cells (+N[2]), its bl beside an
            # odd column's blb or the left dummy's, not pulled; an odd column the mirror (-N[2]); the end columns as
            # the inner ones
            self.assertEqual([round(m, 9) for m in found[16:]], [term[2], -term[2]] * 8)
        self.assertEqual(ms.margins(weights, devices, 0.0, [(0, [3, 8])]), [0.0] * 16)


class Reversals(unittest.TestCase):
    def test_pairs_once_and_valid(self):
        challenges = [(0, [0, 1, 2]), (0, [2, 1, 0]), (1, [0, 1, 2]), (0, [0, 1, 4]), (0, [3, 4, 5])]
        # (1, [0,1,2]) has no reversal listed at background 1, (0,1,4) none listed, (3,4,5)'s reversal absent
        self.assertEqual(ms.reversal_pairs(challenges), [((0, (0, 1, 2)), (0, (2, 1, 0)))])
        with self.assertRaises(ms.Failed):
            ms.reversal_pairs([(0, [0, 1, 2])])

    def test_known_distances(self):
        pairs = [("f1", "r1"), ("f2", "r2")]
        index = {"f1": 0x0000, "r1": 0x00ff, "f2": 0x1234, "r2": 0x1234}
        self.assertEqual(ms.reversal_figures(index, pairs), (1, 25.0))   # 8 of 32 bits, one pair alike
        index["r2"] = 0xedcb                                              # every bit of the second pair
        self.assertEqual(ms.reversal_figures(index, pairs), (0, 75.0))



class LengthFigures(unittest.TestCase):
    """One challenge, background 0, rows (3, 8): the first row's rule gives 0x5555 (row 3 holds 1 in even columns)."""
    ANSWERS = {("tt", 1): [0x5555], ("tt", 2): [0x5554], ("ss_cold", 1): [0x5555], ("ss_cold", 2): [0x5554],
               ("ff_hot", 1): [0x5557], ("ff_hot", 2): [0x5554], ("sf_hot", 1): [0xaaaa], ("sf_hot", 2): [0xaaab],
               ("fs_hot", 1): [0x5555], ("fs_hot", 2): [0x5554]}

    def test_known_figures(self):
        """HD 1 of 16 bits; flips 0, 1, 32 and 0 of 32; the rule predicts 16 + 15 of 32 bits."""
        hd, flips, share = ms.length_figures([(0, [3, 8])], self.ANSWERS)
        self.assertAlmostEqual(hd, 6.25)
        self.assertEqual(flips, {"ss_cold": 0.0, "ff_hot": 3.125, "sf_hot": 100.0, "fs_hot": 0.0})
        self.assertAlmostEqual(share, 96.875)

    def test_missing_answers_fail(self):
        """A corner sample left out, fewer answers than challenges, no challenges."""
        missing = {key: value for key, value in self.ANSWERS.items() if key != ("fs_hot", 2)}
        for challenges, answers in (([(0, [3, 8])], missing), ([(0, [3, 8])] * 2, self.ANSWERS), ([], self.ANSWERS)):
            with self.assertRaises(ms.Failed):
                ms.length_figures(challenges, answers)

    def test_length_2_modes_alike(self):
        ms.check_alike([0x1234, 0xffff], [0x1234, 0xffff], "alike")
        for mode1 in ([0x1234, 0xfffe], [0x1234], []):
            with self.assertRaises(ms.Failed, msg=repr(mode1)):
                ms.check_alike([0x1234, 0xffff], mode1, "differing")
        with self.assertRaises(ms.Failed):
            ms.check_alike([], [], "empty")

class Listing(unittest.TestCase):
    def test_known_lines(self):
        """(bg, rows) is mode 0; (bg, rows, mode) gives its mode; rows in hex, slot k in bits 4k+3:4k."""
        self.assertEqual(ms.listing_lines([(1, [5, 10, 1]), (0, [3, 8], 1), (0, [0, 15, 6, 11, 4], 0)]),
                         "1 3 001a5 0\n0 2 00083 1\n0 5 4b6f0 0\n")

    def test_bad_challenges_fail(self):
        for challenge in ((0, [3, 8], 2), (2, [3, 8]), (0, [3, 8], 1, 0), (0,)):
            with self.assertRaises(ms.Failed, msg=repr(challenge)):
                ms.listing_lines([challenge])


PARAMS = "vddv_ramp_ps 7600\nsense_ps 650\nout_rise_ps 250\nout_fall_ps 245\nvdd_mv 1200\ndraw 7\nend\n"


class SweepBench(unittest.TestCase):
    """run() on model/sweep_tb.sv with the logic bench's draw (scripts/logic_bench.sh): the modes answer alike at
    length 2, and (5, 10, 1) gives the answers that model/logic_tb.sv's own copy of the write rule and fight works out
    on that draw in each mode; a listing of three fields a line stops the bench."""

    def test_modes(self):
        with tempfile.TemporaryDirectory() as work:
            params = Path(work) / "params.txt"
            params.write_text(PARAMS)
            found = ms.run(params, [(0, [3, 8]), (0, [3, 8], 1), (1, [5, 10, 1]), (1, [5, 10, 1], 1),
                                    (1, [5, 10, 1], 0)], Path(work), "modes")
        self.assertEqual(found[0], found[1])
        self.assertEqual(found[2:], [0xe891, 0x4555, 0xe891])

    def test_three_fields_fail(self):
        with tempfile.TemporaryDirectory() as work:
            params = Path(work) / "params.txt"
            params.write_text(PARAMS)
            three = lambda challenges: "".join(f"{bg} {len(rows)} {ms.word(rows):05x}\n" for bg, rows in challenges)
            kept, ms.listing_lines = ms.listing_lines, three
            try:
                with self.assertRaises(ms.Failed):
                    ms.run(params, [(0, [3, 8]), (1, [5, 10, 1])], Path(work), "three")
            finally:
                ms.listing_lines = kept


class NoiseFile(unittest.TestCase):
    GOOD = "# make pair-noise\ngolden 1.5 0.8 2.1\ncold_low 1.2 0.7 2.6\nhot_high 1.9 0.9 1.7\n"

    def read(self, text):
        with tempfile.TemporaryDirectory() as work:
            path = Path(work) / "noise.txt"
            path.write_text(text)
            return ms.read_noise(path)

    def test_known_file(self):
        found = self.read(self.GOOD)
        self.assertEqual(found["golden"], (1.5, 0.8, 2.1))
        self.assertEqual(found["hot_high"], (1.9, 0.9, 1.7))

    def test_bad_files_fail(self):
        for text in (self.GOOD.replace("hot_high 1.9 0.9 1.7\n", ""), self.GOOD.replace("1.2 0.7", "1.2"),
                     self.GOOD.replace("golden 1.5", "golden -1.5"), self.GOOD + "golden 1.5 0.8 2.1\n",
                     self.GOOD.replace("cold_low", "cold"), self.GOOD.replace("0.9", "x")):
            with self.assertRaises(ms.Failed, msg=text):
                self.read(text)
        with self.assertRaises(OSError):
            ms.read_noise("/nonexistent/noise.txt")


if __name__ == "__main__":
    unittest.main()
