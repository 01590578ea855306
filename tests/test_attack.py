"""scripts/attack.py on hand-worked fight tables, a synthetic oracle and tiny parameter files (no sign-off run, no
ngspice, no Icarus)."""
import random
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import attack as at  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "attack"


def hand_table():
    """Column 0 (every other column the same): every fight ends 0 but {4,5} with 4 holding 1, {5,7} with 7 holding 1
    and {4,7} with 7 holding 1, which end 1."""
    table = np.zeros((at.COLUMNS, at.FIGHTS), dtype=np.int8)
    for x, y in ((4, 5), (7, 5), (7, 4)):
        table[:, at.fight(x, y, 1)] = 1
    return table


def random_table(seed):
    return np.random.default_rng(seed).integers(0, 2, (at.COLUMNS, at.FIGHTS)).astype(np.int8)


def challenges(modes, lengths, count, seed):
    draw = random.Random(seed)
    found = []
    while len(found) < count:
        rows = [draw.randrange(16)]
        rows.append(draw.choice([r for r in range(16) if r % 2 != rows[0] % 2]))
        rows += draw.sample([r for r in range(16) if r not in rows], draw.choice(lengths) - 2)
        found.append((draw.randrange(2), tuple(rows), draw.choice(modes)))
    return found


class SchemeLogic(unittest.TestCase):
    """Background 0, column 0: row r holds r mod 2 when written with its checkerboard value."""

    def bit(self, rows, mode, table=None):
        return at.column_bit(hand_table() if table is None else table, (0, rows, mode), 0)

    def test_length_3_mode_differs(self):
        """(2, 5, 7): the short (2, 5) ends 0 (5 held 1); mode 0 writes 7 with 1, so {5,7} fights with 7 holding 1
        and ends 1; mode 1 writes 7 with 0, equal to 5's 0: no fight, the answer 0."""
        self.assertEqual(self.bit((2, 5, 7), 0), 1)
        self.assertEqual(self.bit((2, 5, 7), 1), 0)

    def test_reversal_pair(self):
        """(2, 5, 4) and (4, 5, 2). Mode 0: (2, 5) ends 0 and 4 holds 0: answer 0; (4, 5) ends 0 and 2 holds 0:
        answer 0, alike. Mode 1: (2, 5) ends 0, 4 written 1: {4,5} with 4 holding 1 ends 1; reversed, (4, 5) ends 0,
        2 written 1: {2,5} with 2 holding 1 ends 0: they differ."""
        self.assertEqual((self.bit((2, 5, 4), 0), self.bit((4, 5, 2), 0)), (0, 0))
        self.assertEqual((self.bit((2, 5, 4), 1), self.bit((4, 5, 2), 1)), (1, 0))

    def test_length_4(self):
        """(2, 5, 4, 7). Mode 0: (2, 5) ends 0, 4 holds 0 (no fight), 7 holds 1: {4,7} with 7 holding 1 ends 1.
        Mode 1: (2, 5) ends 0, 4 written 1: {4,5} ends 1; 7 written 0: {4,7} with 4 holding 1 ends 0."""
        self.assertEqual(self.bit((2, 5, 4, 7), 0), 1)
        self.assertEqual(self.bit((2, 5, 4, 7), 1), 0)

    def test_background_and_column_parity(self):
        """Background 1 in column 1 writes what background 0 writes in column 0: the same bit."""
        table = random_table(3)
        table[1] = table[0]
        for challenge in challenges([0, 1], [2, 3, 4, 5], 50, 4):
            _, rows, mode = challenge
            self.assertEqual(at.column_bit(table, (1, rows, mode), 1), at.column_bit(table, (0, rows, mode), 0))

    def test_length_2_equal_in_both_modes(self):
        table = random_table(5)
        for bg, rows, _ in challenges([0], [2], 40, 6):
            self.assertEqual(at.respond(table, (bg, rows, 0)), at.respond(table, (bg, rows, 1)))

    def test_unknown_fight_needs_a_guess(self):
        table = np.full((at.COLUMNS, at.FIGHTS), at.UNKNOWN, dtype=np.int8)
        with self.assertRaises(at.Failed):
            at.respond(table, (0, (3, 8), 0))
        self.assertEqual(at.respond(table, (0, (3, 8), 0), np.ones_like(table)), 0xffff)

    def test_invalid_challenge_fails(self):
        for challenge in ((0, (3, 5), 0), (0, (3,), 0), (0, (3, 8, 3), 0), (2, (3, 8), 0), (0, (3, 8), 2)):
            with self.assertRaises(at.Failed, msg=challenge):
                at.respond(hand_table(), challenge)


class TableAttacker(unittest.TestCase):
    def test_full_table_scores_100_inverted_0(self):
        """Predicting with the true table gets every bit; with every outcome inverted it gets none of a length-2
        challenge, whose bit is the fight's outcome."""
        table = random_table(7)
        held = challenges([0, 1], [3, 4, 5], 120, 8)
        reference = [at.respond(table, c) for c in held]
        self.assertEqual(at.accuracy([at.respond(table, c) for c in held], reference), 100.0)
        pairs = at.pair_challenges(0) + at.pair_challenges(1)
        inverted = (1 - table).astype(np.int8)
        self.assertEqual(at.accuracy([at.respond(inverted, c) for c in pairs], [at.respond(table, c) for c in pairs]), 0.0)

    def test_length_2_learns_opposite_parity_fights(self):
        table = random_table(9)
        crps = [(c, at.respond(table, c)) for c in at.pair_challenges(0)]
        attacker = at.FightTable().learn(crps)
        self.assertEqual(attacker.count(), 2048)
        known = attacker.known != at.UNKNOWN
        self.assertTrue((attacker.known[known] == table[known]).all())
        for index in np.flatnonzero(known[0]):
            low, high = at.PAIRS[index // 2]
            self.assertNotEqual(low % 2, high % 2)

    def test_length_3_pins_two_fights(self):
        """Nothing known, background 0, column 0. (2, 5, 4): 2 holds 0, 5 and then 4 hold 1 and 0. If 2 wins, both
        end 0 and 4 agrees: answer 0; so an answer 1 says 5 won {2,5} and then {5,4} (5 holding 1): both pinned to 1.
        (2, 5, 7), 7 holding 1: if 5 wins the answer is 1; an answer 0 says 2 won and {5,7} (7 holding 1) ended 0."""
        attacker = at.FightTable().learn([((0, (2, 5, 4), 0), 0b1)])
        self.assertEqual(attacker.known[0, at.fight(5, 2, 1)], 1)
        self.assertEqual(attacker.known[0, at.fight(5, 4, 1)], 1)
        self.assertEqual(int((attacker.known[0] != at.UNKNOWN).sum()), 2)
        attacker = at.FightTable().learn([((0, (2, 5, 7), 0), 0)])
        self.assertEqual(attacker.known[0, at.fight(5, 2, 1)], 0)
        self.assertEqual(attacker.known[0, at.fight(7, 5, 1)], 0)
        self.assertEqual(int((attacker.known[0] != at.UNKNOWN).sum()), 2)
        # an answer the chain gives either way pins nothing
        attacker = at.FightTable().learn([((0, (2, 5, 4), 0), 0)])
        self.assertEqual(int((attacker.known[0] != at.UNKNOWN).sum()), 0)

    def test_learns_only_the_truth_and_predicts_all(self):
        """On a synthetic oracle the chosen strategy learns only true outcomes and, with them, predicts every held-out
        bit whose fights it reached; it never asks a held-out challenge."""
        table = random_table(11)
        oracle = lambda found: [at.respond(table, c) for c in found]  # noqa: E731
        held = challenges([0], [3], 100, 12) + challenges([0], [4, 5], 200, 13)
        crps, attacker = at.chosen_queries(oracle, [0], held, 2000)
        at.check_disjoint(held, [c for c, _ in crps])
        known = attacker.known != at.UNKNOWN
        self.assertTrue((attacker.known[known] == table[known]).all())
        self.assertGreater(attacker.count(), 3700)
        self.assertLess(len(crps), 600)
        self.assertGreater(at.accuracy(oracle([c for c in held]), [at.respond(attacker.known, c, at.coin_guess(1))
                                                                   for c in held]), 99.0)

    def test_contradiction_counted(self):
        """The same length-2 challenge read 0 then 1: the second read is a contradiction, the first one stands."""
        attacker = at.FightTable().learn([((0, (3, 8), 0), 0)])
        attacker.learn([((0, (3, 8), 0), 0xffff)])
        self.assertEqual(attacker.contradictions, 16)
        self.assertEqual(attacker.known[0, at.fight(3, 8, 1)], 0)

    def test_strength_guess_fits_a_strength_model(self):
        """Fights from per-cell strengths (S1 of the cell holding 1 less S0 of the other): half of them known, the
        fit gets at least 85 % of the rest (a sign error would get under 15 %, the coin 50 %); with nothing known it
        is the coin."""
        draw = np.random.default_rng(14)
        s1, s0 = draw.normal(size=(16, 16)), draw.normal(size=(16, 16))
        table = np.zeros((at.COLUMNS, at.FIGHTS), dtype=np.int8)
        for c in range(16):
            for index in range(at.FIGHTS):
                high, low = at.fight_rows(index)
                table[c, index] = int(s1[high, c] - s0[low, c] > 0)
        hidden = draw.random((at.COLUMNS, at.FIGHTS)) < 0.5
        partial = np.where(hidden, at.UNKNOWN, table).astype(np.int8)
        guess = at.strength_guess(partial, 1)
        self.assertGreater((guess[hidden] == table[hidden]).mean(), 0.85)
        empty = np.full_like(table, at.UNKNOWN)
        self.assertTrue((at.strength_guess(empty, 1) == at.coin_guess(1)).all())


class Learner(unittest.TestCase):
    def test_separable_converges(self):
        """Labels from the sign of a fixed linear function with a margin: all training bits right, held-out too."""
        draw = np.random.default_rng(15)
        truth = draw.normal(size=(20, 3))
        x = draw.normal(size=(600, 20))
        x[:, 0] = 1.0
        scores = x @ truth
        keep = (np.abs(scores) > 0.3).all(axis=1)
        x, labels = x[keep], (scores[keep] > 0).astype(int)
        rows = [(list(range(20)), list(v)) for v in x]
        weights = at.svm_fit(rows[:300], labels[:300], 20, C=100.0, epochs=500, tolerance=1e-3)
        self.assertTrue((at.svm_predict(rows[:300], weights) == labels[:300]).all())
        self.assertGreater((at.svm_predict(rows[300:], weights) == labels[300:]).mean(), 0.95)

    def test_random_labels_near_half(self):
        """Responses drawn at random: the learner's held-out accuracy sits within 5 points of 50 %."""
        draw = random.Random(16)
        queries = challenges([0], [2, 3], 600, 17)
        held = [c for c in challenges([0], [3, 4, 5], 700, 18) if c not in set(queries)][:400]
        learner = at.Linear().learn([(c, draw.getrandbits(16)) for c in queries])
        score = at.accuracy(learner.predict(held), [draw.getrandbits(16) for _ in held])
        self.assertLess(abs(score - 50.0), 5.0)

    def test_learns_a_background_rule(self):
        """A response that is the first row's background (its checkerboard value in each column) is linear in the
        features: the learner gets every held-out bit of the lengths it was trained on."""
        queries = challenges([0], [2, 3], 300, 19)
        held = [c for c in challenges([0], [2, 3], 200, 20) if c not in set(queries)]
        rule = lambda c: sum(at.checkerboard(c[0], c[1][0], k) << k for k in range(16))  # noqa: E731
        learner = at.Linear().learn([(c, rule(c)) for c in queries])
        self.assertEqual(at.accuracy(learner.predict(held), [rule(c) for c in held]), 100.0)

    def test_empty_training_fails(self):
        with self.assertRaises(at.Failed):
            at.Linear().learn([])


class Scores(unittest.TestCase):
    def test_accuracy_counts_bits(self):
        self.assertAlmostEqual(at.accuracy([0x0003, 0xffff], [0x0000, 0xffff]), 100 * (1 - 2 / 32))
        with self.assertRaises(at.Failed):
            at.accuracy([], [])
        with self.assertRaises(at.Failed):
            at.accuracy([1], [1, 2])

    def test_within_counts_responses(self):
        """Wrong bits 0, 3 and 4: whole 1 of 3, within 3 bits 2 of 3."""
        predicted, reference = [0x0000, 0x0007, 0x000f], [0, 0, 0]
        self.assertAlmostEqual(at.within(predicted, reference, 0), 100 / 3)
        self.assertAlmostEqual(at.within(predicted, reference, 3), 200 / 3)
        with self.assertRaises(at.Failed):
            at.within([], [], 3)
        self.assertAlmostEqual(at.blind_within(3), 697 / 65536)   # 1 + 16 + 120 + 560 of 2^16

    def test_worst_in_both_orders(self):
        self.assertEqual(at.worst({"golden": 99.0, "hot_high": 95.5}), ("hot_high", 95.5))
        self.assertEqual(at.worst({"golden": 95.5, "hot_high": 99.0}), ("golden", 95.5))
        self.assertEqual(at.worst({"cold_low": 97.0, "golden": 99.0, "hot_high": 98.0}), ("cold_low", 97.0))
        with self.assertRaises(at.Failed):
            at.worst({})

    def test_queries_to_reach(self):
        rungs = [(16, 80.0), (32, 91.0), (64, 89.0), (128, 99.2)]
        self.assertEqual(at.queries_to_reach(rungs, 90.0), 32)
        self.assertEqual(at.queries_to_reach(rungs, 99.0), 128)
        self.assertIsNone(at.queries_to_reach(rungs, 99.5))

    def test_overlap_and_empty_sets_fail(self):
        held = challenges([0], [3], 10, 21)
        with self.assertRaisesRegex(at.Failed, "held-out challenges among the queries"):
            at.check_disjoint(held, challenges([0], [2], 10, 22) + held[3:4])
        with self.assertRaisesRegex(at.Failed, "empty query set"):
            at.check_disjoint(held, [])
        with self.assertRaisesRegex(at.Failed, "empty held-out set"):
            at.check_disjoint([], held)
        # the same rows in the other mode are another challenge
        at.check_disjoint(held, [(bg, rows, 1) for bg, rows, _ in held])
        with self.assertRaises(at.Failed):
            at.ladder([], {"m0": (held, [0] * len(held))}, (16,), 1)

    def test_held_out_and_queries_disjoint(self):
        held = at.held_out(0, 1)
        self.assertEqual(len(held), len(at.HELD_LENGTHS) * at.HELD_PER_LENGTH)
        at.check_disjoint(held, at.random_queries(0, 500, 2, held))


class Files(unittest.TestCase):
    def full_params(self, work):
        """The tiny file with every other cell's devices at zero."""
        text = (CASES / "params_tiny.txt").read_text().splitlines()
        given = {tuple(line.split()[1:4]) for line in text if line.startswith("device")}
        zeros = [f"device {r} {c} {d} 0 0 0 0" for r in range(16) for c in range(16) for d in at.ms.DEVICES
                 if (str(r), str(c), d) not in given]
        path = Path(work) / "params.txt"
        path.write_text("\n".join(text[:-1] + zeros + ["end"]) + "\n")
        return path

    def test_known_fights_from_the_equation(self):
        """pg_q's threshold weighs 1: in column 0, row 3 holding 1 (pg_q 7 mV) against row 8 holding 0 (its pg_qb,
        2 mV) gives 7 - 2 + 0.5 > 0: 1; against row 6 holding 0 (9 mV): 7 - 9 + 0.5 < 0: 0; row 8 holding 1
        against row 3: 0 - 0 + 0.5: 1."""
        with tempfile.TemporaryDirectory() as work:
            table = at.model_table(*at.read_params(self.full_params(work)))
        self.assertEqual(table[0, at.fight(3, 8, 1)], 1)
        self.assertEqual(table[0, at.fight(3, 6, 1)], 0)
        self.assertEqual(table[0, at.fight(8, 3, 1)], 1)
        self.assertEqual(table[0, at.fight(5, 3, 1)], 1)
        self.assertEqual(int((table == at.UNKNOWN).sum()), 0)

    def test_bad_params_fail(self):
        for path in (CASES / "params_tiny.txt", CASES / "params_garbled.txt", CASES / "no_such_params.txt"):
            with self.assertRaises(at.Failed, msg=str(path)):
                at.read_params(path)
        with tempfile.TemporaryDirectory() as work:
            path = self.full_params(work)
            path.write_text(path.read_text().replace("device 3 0 pg_q 7 0 0 0", "device 3 0 pg_q 7 0"))
            with self.assertRaisesRegex(at.Failed, "3 0 pg_q"):
                at.read_params(path)

    def test_noise_files(self):
        self.assertEqual(at.read_noise(CASES / "noise.txt")["hot_high"], (0.642, 0.179, 0.67))
        for path in (CASES / "noise_garbled.txt", CASES / "no_such_noise.txt"):
            with self.assertRaises(at.Failed, msg=str(path)):
                at.read_noise(path)

    def test_bench_without_parameters_fails(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaisesRegex(at.Failed, "no model parameters"):
                at.run_bench(Path(work) / "no_run", CASES / "noise.txt", Path(work) / "out", [0], "none")
            with self.assertRaisesRegex(at.Failed, "no noise figures"):
                at.run_bench(Path(work) / "no_run", CASES / "no_such_noise.txt", Path(work) / "out", [0], "none")


if __name__ == "__main__":
    unittest.main()
