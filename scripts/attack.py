"""The attack bench (make attack): a fight-table attacker and a linear learner against the timed model's CRPs, on the
parameters of a sign-off run's wake-up bench; writes OUT/attack.md (generated, copied to doc/attack.md) and
OUT/ladders.csv. Every figure is the model's (model/sweep_tb.sv through scripts/model_sweeps.py), not the transistors'.
"""

import argparse
import csv
import itertools
import math
import multiprocessing
import os
import random
import resource
import sys
import time
from pathlib import Path

# one thread a worker: the bench runs on two cores
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_sweeps as ms  # noqa: E402

Failed = ms.Failed
ROOT = ms.ROOT
COLUMNS = 16
PAIRS = list(itertools.combinations(range(16), 2))
PAIR_INDEX = {pair: k for k, pair in enumerate(PAIRS)}
FIGHTS = 2 * len(PAIRS)           # 240 a column: 120 row pairs by which of the two holds 1
HELD_LENGTHS = (3, 4, 5)
HELD_PER_LENGTH = 200
TARGETS = (90.0, 99.0)
ACCEPT_BITS = 3                   # a verifier's example tolerance: 3 of 16 bits (flips 2.3 to 4.7 % on transistors)
UNKNOWN = -1


# --- the scheme's logic on a fight table ------------------------------------------------------------------------

def valid(challenge):
    bg, rows, mode = challenge
    return (bg in (0, 1) and mode in (0, 1) and 2 <= len(rows) <= 5 and len(set(rows)) == len(rows)
            and all(0 <= r < 16 for r in rows) and rows[0] % 2 != rows[1] % 2)


def checkerboard(bg, row, column):
    return bg ^ (row & 1) ^ (column & 1)


def written(challenge, slot, column):
    """The value the controller writes into the slot's row: its checkerboard value, complemented in mode 1 from
    slot 2 on (doc/sequence_mode.md)."""
    bg, rows, mode = challenge
    value = checkerboard(bg, rows[slot], column)
    return value ^ 1 if mode and slot >= 2 else value


def fight(x, y, x_value):
    """The fight index (0 to 239) of rows x and y in one column, x holding x_value and y its complement: the pair's
    index, times two, plus 1 when the lower row holds 1."""
    low, high = (x, y) if x < y else (y, x)
    return 2 * PAIR_INDEX[(low, high)] + int((x_value == 1) == (x == low))


def fight_rows(index):
    """(row holding 1, row holding 0) of a fight index."""
    low, high = PAIRS[index // 2]
    return (low, high) if index % 2 else (high, low)


def column_bit(table, challenge, column, guess=None):
    """One column's response bit: each short leaves both rows with the fight's outcome where they differ."""
    _, rows, _ = challenge
    value = written(challenge, 0, column)
    for slot in range(1, len(rows)):
        new = written(challenge, slot, column)
        if new != value:
            index = fight(rows[slot - 1], rows[slot], value)
            outcome = table[column, index]
            if outcome == UNKNOWN:
                if guess is None:
                    raise Failed(f"column {column}: fight {index} of {challenge} not in the table and no guess")
                outcome = guess[column, index]
            value = int(outcome)
    return value


def respond(table, challenge, guess=None):
    if not valid(challenge):
        raise Failed(f"not a valid challenge: {challenge}")
    return sum(column_bit(table, challenge, c, guess) << c for c in range(COLUMNS))


def full_table(margins_of):
    """The (16, 240) table of outcomes (1: the pair ends 1) from margins_of(pair_rows, bg) -> 16 margins in mV, the
    model's equation for the pair shorted from the checkerboard of that background."""
    table = np.full((COLUMNS, FIGHTS), UNKNOWN, dtype=np.int8)
    for (low, high), k in PAIR_INDEX.items():
        for bg in (0, 1):
            for c, margin in enumerate(margins_of([low, high], bg)):
                if margin == 0:
                    raise Failed(f"rows {low}, {high} column {c}: a fight at balance")
                low_holds_one = checkerboard(bg, low, c)
                table[c, 2 * k + low_holds_one] = int(margin > 0)
    return table


def model_table(weights, devices, offset, neighbour=None):
    """The model's fight table from a parameter file's terms (scripts/model_sweeps.py margins())."""
    return full_table(lambda rows, bg: ms.margins(weights, devices, offset, [(bg, rows)], neighbour))


# --- the structure-aware attacker ----------------------------------------------------------------------------------

class FightTable:
    """Learns fights from CRPs by the scheme's logic: a column's bit pins each unknown fight that takes the same value
    on every path through the chain that ends in that bit; passes repeat while anything new is pinned."""

    def __init__(self):
        self.known = np.full((COLUMNS, FIGHTS), UNKNOWN, dtype=np.int8)
        self.pending = []             # (challenge, column, bit) not yet fully explained
        self.contradictions = 0       # column bits that no path explains (noisy reads)

    def paths(self, challenge, column, bit):
        """The assignments of unknown fights along the chain that give the bit."""
        _, rows, _ = challenge
        states = [(written(challenge, 0, column), {})]
        for slot in range(1, len(rows)):
            new = written(challenge, slot, column)
            after = []
            for value, assigned in states:
                if new == value:
                    after.append((value, assigned))
                    continue
                index = fight(rows[slot - 1], rows[slot], value)
                outcome = self.known[column, index]
                if outcome != UNKNOWN:
                    after.append((int(outcome), assigned))
                else:
                    after += [(0, {**assigned, index: 0}), (1, {**assigned, index: 1})]
            states = after
        return [assigned for value, assigned in states if value == bit]

    def learn(self, crps):
        for challenge, response in crps:
            if not valid(challenge):
                raise Failed(f"not a valid challenge: {challenge}")
            self.pending += [(challenge, c, (response >> c) & 1) for c in range(COLUMNS)]
        changed = True
        while changed:
            changed = False
            keep = []
            for item in self.pending:
                found = self.paths(*item)
                if not found:
                    self.contradictions += 1
                    continue
                for index in set().union(*found):
                    values = {assigned.get(index) for assigned in found}
                    if len(values) == 1 and None not in values:
                        self.known[item[1], index] = values.pop()
                        changed = True
                if found != [{}]:
                    keep.append(item)
            self.pending = keep
        return self

    def count(self):
        return int((self.known != UNKNOWN).sum())


def coin_guess(seed):
    """A fair coin for each fight, fixed by the seed."""
    return np.random.default_rng(seed).integers(0, 2, (COLUMNS, FIGHTS)).astype(np.int8)


def strength_guess(table, seed):
    """Each column's unknown fights from a linear fit of its known ones on the model's first-order form: a cell's
    strength holding 1 against the other's holding 0 (two unknowns a cell, 32 a column, and a bias); a column with
    no known fight, or a fight the fit leaves at zero, takes the coin."""
    guess = coin_guess(seed)
    fights = [([high, 16 + low, 32], [1.0, -1.0, 1.0]) for high, low in map(fight_rows, range(FIGHTS))]
    for c in range(COLUMNS):
        known = np.flatnonzero(table[c] != UNKNOWN)
        if len(known) == 0:
            continue
        weights = svm_fit([fights[k] for k in known], table[c, known][:, None], 33, C=10.0, seed=seed)[:, 0]
        for k in range(FIGHTS):
            score = sum(weights[i] * v for i, v in zip(*fights[k]))
            if score != 0:
                guess[c, k] = int(score > 0)
    return guess


# --- the generic learner ---------------------------------------------------------------------------------------

def features(challenge):
    """The linear learner's features: the row at each slot from the start (5 x 16) and from the end (3 x 16), the
    order of each row pair (+1 if the lower row comes first, -1 if later, 0 if either is absent: 120), the length (4)
    and a constant; each set apart for the two backgrounds (a separate linear model a background)."""
    bg, rows, _ = challenge
    base = [16 * slot + r for slot, r in enumerate(rows)]
    base += [80 + 16 * back + r for back, r in enumerate(reversed(rows[-3:]))]
    values = [1.0] * len(base)
    where = {r: slot for slot, r in enumerate(rows)}
    for (low, high), k in PAIR_INDEX.items():
        if low in where and high in where:
            base.append(128 + k)
            values.append(1.0 if where[low] < where[high] else -1.0)
    base += [248 + len(rows) - 2, 252]
    values += [1.0, 1.0]
    return [k + FEATURES_A_BACKGROUND * bg for k in base], values


FEATURES_A_BACKGROUND = 253


def feature_rows(challenges):
    return [features(c) for c in challenges]


def svm_fit(rows, labels, dim, C=1.0, epochs=50, seed=1, tolerance=0.1):
    """Linear support vector classification, L2-regularised with the hinge loss, solved in the dual by coordinate
    descent with LIBLINEAR's stopping rule (the largest projected gradient of an epoch under the tolerance, 0.1 its
    default); rows are sparse (indices, values), one model for each column of labels (0/1). Returns the weights
    (dim x outputs), a constant feature being the caller's."""
    labels = np.asarray(labels)
    if len(rows) == 0:
        raise Failed("no training set")
    squares = [sum(v * v for v in values) for _, values in rows]
    found = np.zeros((dim, labels.shape[1]))
    draw = random.Random(seed)
    for j in range(labels.shape[1]):
        signs = [2.0 * float(b) - 1.0 for b in labels[:, j]]
        weights, alpha = [0.0] * dim, [0.0] * len(rows)
        order = list(range(len(rows)))
        for _ in range(epochs):
            draw.shuffle(order)
            largest = 0.0
            for i in order:
                if squares[i] == 0:
                    continue
                where, values = rows[i]
                y = signs[i]
                gradient = y * sum(weights[k] * v for k, v in zip(where, values)) - 1.0
                a = alpha[i]
                projected = min(gradient, 0.0) if a <= 0 else max(gradient, 0.0) if a >= C else gradient
                if projected == 0:
                    continue
                largest = max(largest, abs(projected))
                alpha[i] = min(max(a - gradient / squares[i], 0.0), C)
                step = (alpha[i] - a) * y
                for k, v in zip(where, values):
                    weights[k] += step * v
            if largest < tolerance:
                break
        found[:, j] = weights
    return found


def svm_predict(rows, weights):
    return np.array([weights[where].T @ np.array(values) > 0 for where, values in rows], dtype=np.int8)


def bits(responses):
    return np.array([[(r >> c) & 1 for c in range(COLUMNS)] for r in responses], dtype=np.int8).reshape(-1, COLUMNS)


def words(bit_rows):
    return [int(sum(int(b) << c for c, b in enumerate(row))) for row in bit_rows]


class Linear:
    """The generic learner: one linear classifier a column on features() of the challenge."""

    def __init__(self, seed=1):
        self.seed, self.weights = seed, None

    def learn(self, crps):
        if not crps:
            raise Failed("the learner has no queries")
        self.weights = svm_fit(feature_rows([c for c, _ in crps]), bits([r for _, r in crps]), 2 * FEATURES_A_BACKGROUND,
                               seed=self.seed)
        return self

    def predict(self, challenges):
        return words(svm_predict(feature_rows(challenges), self.weights))


# --- scores -----------------------------------------------------------------------------------------------------

def accuracy(predicted, reference):
    """Share of response bits right, in %."""
    if not reference or len(predicted) != len(reference):
        raise Failed(f"{len(predicted)} predictions for {len(reference)} held-out responses")
    wrong = sum(ms.distance(p, r) for p, r in zip(predicted, reference))
    return 100.0 * (1 - wrong / (COLUMNS * len(reference)))


def within(predicted, reference, wrong_bits):
    """Share of responses (%) predicted with at most wrong_bits bits wrong: what a verifier that accepts that many
    would take."""
    if not reference or len(predicted) != len(reference):
        raise Failed(f"{len(predicted)} predictions for {len(reference)} held-out responses")
    return 100.0 * sum(ms.distance(p, r) <= wrong_bits for p, r in zip(predicted, reference)) / len(reference)


def blind_within(wrong_bits):
    """Share of 16-bit responses a fair coin gets within wrong_bits."""
    return sum(math.comb(COLUMNS, k) for k in range(wrong_bits + 1)) / 2 ** COLUMNS


def worst(by_condition):
    """(condition, accuracy) of the lowest accuracy; ties go to the first named."""
    if not by_condition:
        raise Failed("no conditions to take a worst of")
    name = min(by_condition, key=lambda k: by_condition[k])
    return name, by_condition[name]


def queries_to_reach(ladder_scores, target):
    """The first rung (queries) whose accuracy reaches the target, or None: [(queries, accuracy)] in rung order."""
    for queries, score in ladder_scores:
        if score >= target:
            return queries
    return None


def check_disjoint(held, queries):
    if not held:
        raise Failed("empty held-out set")
    if not queries:
        raise Failed("empty query set")
    shared = {key(c) for c in held} & {key(c) for c in queries}
    if shared:
        raise Failed(f"{len(shared)} held-out challenges among the queries, e.g. {sorted(shared)[0]}")


def key(challenge):
    bg, rows, mode = challenge
    return bg, tuple(rows), mode


# --- challenge sets ---------------------------------------------------------------------------------------------

def held_out(mode, seed):
    """HELD_PER_LENGTH random valid challenges of each held-out length, no repeats."""
    found, seen = [], set()
    for length in HELD_LENGTHS:
        for bg, rows in ms.random_challenges(length, 4 * HELD_PER_LENGTH, seed + length):
            challenge = (bg, tuple(rows), mode)
            if key(challenge) not in seen and sum(len(c[1]) == length for c in found) < HELD_PER_LENGTH:
                seen.add(key(challenge))
                found.append(challenge)
    return found


def random_queries(mode, count, seed, exclude):
    """count distinct random valid challenges, each of length 2 or 3 by a fair coin, none in exclude."""
    draw = random.Random(seed)
    pools = {length: iter(ms.random_challenges(length, 20 * count, seed + length)) for length in (2, 3)}
    found, seen = [], {key(c) for c in exclude}
    while len(found) < count:
        bg, rows = next(pools[draw.choice((2, 3))])
        challenge = (bg, tuple(rows), mode)
        if key(challenge) not in seen:
            seen.add(key(challenge))
            found.append(challenge)
    return found


def pair_challenges(mode):
    """The 128 length-2 challenges with distinct fights: each opposite-parity row pair once (even row first), both
    backgrounds. (a, b) and (b, a) on one background meet the same 16 fights."""
    return [(bg, (a, b), mode) for a in range(0, 16, 2) for b in range(1, 16, 2) for bg in (0, 1)]


def triple_candidates(modes):
    """Every length-3 challenge whose last two rows share a parity: the only way a length-3 challenge meets a fight
    that no length-2 challenge can (a same-parity pair)."""
    return [(bg, (a, x, y), mode) for mode in modes for bg in (0, 1) for x in range(16) for y in range(16)
            for a in range(16) if y != x and y % 2 == x % 2 and a % 2 != x % 2]


def triple_fights(candidates):
    """For each length-3 candidate and column: the first short's fight (n x 16) and the second's for each outcome of
    the first (n x 16 x 2; -1 where the rows then agree and nothing fights)."""
    first = np.zeros((len(candidates), COLUMNS), dtype=np.int64)
    second = np.full((len(candidates), COLUMNS, 2), -1, dtype=np.int64)
    for n, challenge in enumerate(candidates):
        _, (a, x, y), _ = challenge
        for c in range(COLUMNS):
            first[n, c] = fight(a, x, written(challenge, 0, c))
            for outcome in (0, 1):
                if written(challenge, 2, c) != outcome:
                    second[n, c, outcome] = fight(x, y, outcome)
    return first, second


def chosen_queries(oracle, modes, exclude, limit, batch=16):
    """The chosen-challenge strategy: the 128 length-2 challenges of pair_challenges() first, then rounds of length-3
    challenges picked greedily, each for the most unknown fights it is sure to show given the table so far (its first
    fight known, its second unknown and not claimed by a pick before it in the round). Stops at limit queries or when
    no candidate shows anything. Returns the CRPs in the order asked and the learner."""
    excluded = {key(c) for c in exclude}
    first = [c for c in pair_challenges(modes[0]) if key(c) not in excluded][:limit]
    crps = list(zip(first, oracle(first)))
    attacker = FightTable().learn(crps)
    candidates = [c for c in triple_candidates(modes) if key(c) not in excluded]
    first_fight, second_fight = triple_fights(candidates)
    open_ = np.ones(len(candidates), dtype=bool)
    columns = np.arange(COLUMNS)
    while len(crps) < limit:
        claimed = attacker.known != UNKNOWN
        picked = []
        while len(picked) < min(batch, limit - len(crps)):
            outcome = attacker.known[columns, first_fight]                       # n x 16
            second = np.take_along_axis(second_fight, np.maximum(outcome, 0)[..., None], axis=2)[..., 0]
            shows = (outcome != UNKNOWN) & (second >= 0)
            shows &= ~claimed[columns, np.maximum(second, 0)]
            score = np.where(open_, shows.sum(axis=1), 0)
            best = int(np.argmax(score))
            if score[best] == 0:
                break
            picked.append(candidates[best])
            open_[best] = False
            claimed[columns[shows[best]], second[best][shows[best]]] = True
        if not picked:
            break
        answers = list(zip(picked, oracle(picked)))
        attacker.learn(answers)
        crps += answers
    return crps, attacker


# --- the bench ---------------------------------------------------------------------------------------------------

RUNGS = (16, 32, 64, 96, 128, 176, 240, 320, 480, 640, 1000, 1400, 2000)
INSTANCES = (("tt", 1), ("tt", 2), ("ss_cold", 1), ("ff_hot", 1))
NOISE_SAMPLES = (1, 2)
PAPER_TRAINING = 10000          # length-5 challenges, as the source paper's training set
WHO = ("table_coin", "table_strength", "linear")


def read_params(path):
    """The parameter file's (weights, devices, offset, neighbour), failing clearly on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"no model parameters: {path}")
    try:
        terms = ms.read_terms(path)
    except (ValueError, IndexError) as error:
        raise Failed(f"{path}: garbled ({error})") from None
    short = [f"{r} {c} {d}" for (r, c), cell in terms[1].items() for d, values in cell.items() if len(values) != 4]
    if short:
        raise Failed(f"{path}: device {short[0]} has not four values")
    return terms


def read_noise(path):
    path = Path(path)
    if not path.is_file():
        raise Failed(f"no noise figures: {path} (make pair-noise)")
    return ms.read_noise(path)


def model_oracle(params, work, name):
    """oracle(challenges) -> responses: the timed model in Icarus (scripts/model_sweeps.py run()), each call's list
    in its own file."""
    calls = itertools.count()

    def oracle(challenges):
        return ms.run(params, [(bg, list(rows), mode) for bg, rows, mode in challenges], work, f"{name}_{next(calls)}")
    return oracle


def noisy_oracle(params, weights, sigma, seed, work, name):
    """The model at a condition's pair weights with its white noise in each fight; call n reads with noise seed
    seed + n."""
    calls = itertools.count()

    def oracle(challenges):
        n = next(calls)
        path = ms.with_terms(params, weights, sigma, seed + n, out=work / f"params_{name}_{n}.txt")
        return model_oracle(path, work, f"{name}_{n}")(challenges)
    return oracle


def self_check(table, oracle, held):
    """The model's answers to the held-out set, which the scheme's logic on the model's own fight table must give."""
    answers = oracle(held)
    wrong = sum(respond(table, c) != a for c, a in zip(held, answers))
    if wrong:
        raise Failed(f"the scheme's logic on the model's fight table disagrees with the model on {wrong} of {len(held)}")
    return answers


def ladder(crps, targets, rungs, seed, linear=True):
    """Accuracy against queries: at each rung (and where the queries stop short of the last) the attacker with its two
    guesses and, if asked, the learner, trained on the first CRPs, scored on each target {name: (held, reference)},
    overall and by held-out length."""
    for held, _ in targets.values():
        check_disjoint(held, [c for c, _ in crps])
    attacker, rows, done = FightTable(), [], 0
    stops = sorted({r for r in rungs if r <= len(crps)} | ({len(crps)} if len(crps) < max(rungs) else set()))
    for rung in stops:
        attacker.learn(crps[done:rung])
        done = rung
        guesses = {"table_coin": coin_guess(seed), "table_strength": strength_guess(attacker.known, seed)}
        learner = Linear(seed).learn(crps[:rung]) if linear else None
        row = {"queries": rung, "fights": attacker.count(), "contradictions": attacker.contradictions}
        for name, (held, reference) in targets.items():
            predicted = {who: [respond(attacker.known, c, g) for c in held] for who, g in guesses.items()}
            if learner:
                predicted["linear"] = learner.predict(held)
            for who, answers in predicted.items():
                row[(who, name)] = accuracy(answers, reference)
                row[(who, name, "whole")] = within(answers, reference, 0)
                row[(who, name, "within")] = within(answers, reference, ACCEPT_BITS)
                for length in sorted({len(c[1]) for c in held}):
                    picked = [k for k, c in enumerate(held) if len(c[1]) == length]
                    row[(who, name, length)] = accuracy([answers[k] for k in picked], [reference[k] for k in picked])
        rows.append(row)
    return rows


def reach_rows(rows, who, target):
    return [(r["queries"], r[(who, target)]) for r in rows if (who, target) in r]


def challenge_sets(modes, seed):
    held = {m: held_out(m, seed) for m in modes}
    queries = {m: random_queries(m, max(RUNGS), seed + 100, held[m]) for m in modes}
    return held, queries


def noiseless_job(job):
    """One instance at its own corner's parameters, noiseless: both strategies in each mode."""
    run_dir, work, corner, sample, modes, seed = job
    params = run_dir / "spec" / "wakeup" / f"{corner}_sample_{sample}" / "params.txt"
    table = model_table(*read_params(params))
    name = f"{corner}_{sample}"
    oracle = model_oracle(params, work, name)
    held, queries = challenge_sets(modes, seed)
    targets = {f"m{m}": (held[m], self_check(table, oracle, held[m])) for m in modes}
    found = {"ladders": {}, "coverage": {}}
    for m in modes:
        crps = list(zip(queries[m], oracle(queries[m])))
        found["ladders"][(m, "random")] = ladder(crps, targets, RUNGS, seed)
        chosen, attacker = chosen_queries(oracle, [m], held[m], max(RUNGS))
        found["ladders"][(m, "chosen")] = ladder(chosen, targets, RUNGS, seed, linear=False)
        found["coverage"][(m,)] = (len(chosen), attacker.count())
    if len(modes) == 2:
        both = held[0] + held[1]
        chosen, attacker = chosen_queries(oracle, [0, 1], both, 2 * max(RUNGS))
        found["coverage"][(0, 1)] = (len(chosen), attacker.count())
    if (corner, sample) == ("tt", 1):
        found["paper"] = {}
        for m in modes:
            excluded = {key(c) for c in held[m]}
            drawn = ms.random_challenges(5, PAPER_TRAINING + 1000, seed + 200)
            long = [c for c in ((bg, tuple(rows), m) for bg, rows in drawn) if key(c) not in excluded][:PAPER_TRAINING]
            crps = list(zip(long, oracle(long)))
            held5 = [(c, r) for c, r in zip(*targets[f"m{m}"]) if len(c[1]) == 5]
            five = {f"m{m}": ([c for c, _ in held5], [r for _, r in held5])}
            found["paper"][m] = ladder(crps, five, RUNGS + (PAPER_TRAINING,), seed)
    return (corner, sample), found


def noise_job(job):
    """One tt sample at one condition: the attacker on noisy reads, scored against the golden condition's noiseless
    answers and its own condition's."""
    run_dir, work, sample, condition, weights, white, modes, seed = job
    params = run_dir / "spec" / "wakeup" / f"tt_sample_{sample}" / "params.txt"
    _, devices, offset, neighbour = read_params(params)
    name = f"tt_{sample}_{condition}"
    references = {}
    for which in ("golden", condition):
        path = ms.with_terms(params, weights[which], out=work / f"params_{name}_{which}_noiseless.txt")
        references[which] = (model_table(weights[which], devices, offset, neighbour),
                             model_oracle(path, work, f"{name}_{which}"))
    held, queries = challenge_sets(modes, seed)
    targets = {}
    for m in modes:
        targets[f"m{m}_golden"] = (held[m], self_check(*references["golden"], held[m]))
        targets[f"m{m}_own"] = (held[m], self_check(*references[condition], held[m]))
    found = {"ladders": {}, "read_error": {}}
    own_table = references[condition][0]
    base = 100000 * sample + 10000 * list(ms.CONDITIONS).index(condition)
    for m in modes:
        for k, strategy in enumerate(("random", "chosen")):
            oracle = noisy_oracle(params, weights[condition], white, base + 1000 * m + 500 * k + 1, work,
                                  f"{name}_m{m}_{strategy}")
            if strategy == "random":
                crps = list(zip(queries[m], oracle(queries[m])))
            else:
                crps, _ = chosen_queries(oracle, [m], held[m], max(RUNGS))
            wrong = sum(ms.distance(r, respond(own_table, c)) for c, r in crps)
            found["read_error"][(m, strategy)] = 100.0 * wrong / (COLUMNS * len(crps))
            found["ladders"][(m, strategy)] = ladder(crps, targets, RUNGS, seed, linear=strategy == "random")
    return (sample, condition), found


def run_job(job):
    return ("noise", *noise_job(job[1:])) if job[0] == "noise" else ("noiseless", *noiseless_job(job[1:]))


def cell(value):
    return "-" if value is None else f"{value:.2f}"


def reach(value):
    return "-" if value is None else str(value)


def md_table(header, rows):
    return [f"| {' | '.join(header)} |", "|" + "---|" * len(header), *[f"| {' | '.join(map(str, r))} |" for r in rows]]


def at_rung(rows, queries):
    return next((r for r in rows if r["queries"] == queries), None)


def final(rows):
    return rows[-1]


def write_csv(path, noiseless, noisy):
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["instance", "condition", "mode", "strategy", "queries", "fights", "attacker", "reference",
                         "accuracy_pct"])
        for (corner, sample), found in noiseless.items():
            for (m, strategy), rows in found["ladders"].items():
                for r in rows:
                    for k, v in r.items():
                        if isinstance(k, tuple) and len(k) == 2:
                            writer.writerow([f"{corner}_{sample}", "own", m, strategy, r["queries"], r["fights"], k[0],
                                             k[1], f"{v:.3f}"])
        for (sample, condition), found in noisy.items():
            for (m, strategy), rows in found["ladders"].items():
                for r in rows:
                    for k, v in r.items():
                        if isinstance(k, tuple) and len(k) == 2:
                            writer.writerow([f"tt_{sample}", condition, m, strategy, r["queries"], r["fights"], k[0],
                                             k[1], f"{v:.3f}"])


def report(label, run_dir, noise_path, modes, noise, noiseless, noisy):
    lines = ["# The attack bench", "",
             f"Generated by scripts/attack.py (make attack) from the timed model's parameters of {label}",
             f"({run_dir}/spec/wakeup/CORNER_sample_N/params.txt) and make pair-noise's figures ({noise_path}).",
             "Every figure is the timed model's (model/sweep_tb.sv around model/knotrow_macro.sv, the RTL controller",
             "inside), not the transistors'. make attack took CORE_MINUTES.", ""]
    if len(modes) == 1:
        lines += [f"Mode {modes[0]} only (--modes).", ""]
    checks = len(noiseless) * len(modes) + len(noisy) * len(modes) * 2
    lines += [
        "## What an attacker must learn", "",
        "A response bit follows from fights: a row pair in one column with its data state (which of the two holds 1),",
        "240 a column, 3,840 in all (doc/model_sweeps.md); mode 1 reaches no other fight (design review S2). A length-2",
        "challenge meets one fight a column, always of an opposite-parity pair: 64 pairs by two states, 128 a column,",
        "2,048 in all, from 128 distinct length-2 challenges ((a, b) and (b, a) on one background meet the same fights).",
        "The 56 same-parity pairs a column (1,792 fights) are met only from length 3 on, and only in the columns where",
        "the chain leaves the two rows holding opposite data (at slots 1 and 2: in mode 0 where the middle row lost its",
        "first fight, in mode 1 where it won). So no set of 240 length-2 challenges covers the table; 240 is the",
        "floor (3,840 / 16) for challenges that each show 16 new fights.", "",
        "Check: the scheme's logic on the model's own fight table (the model's equation, scripts/model_sweeps.py",
        f"margins(), for all 240 fights a column) gave the model's answer to every held-out challenge, {checks} sets of",
        f"{len(HELD_LENGTHS) * HELD_PER_LENGTH} (each instance, mode and reference).", "",
        "## Set-up", "",
        f"- Held-out set: {HELD_PER_LENGTH} random valid challenges of each length 3, 4 and 5 a mode "
        f"({len(HELD_LENGTHS) * HELD_PER_LENGTH} challenges,",
        f"  {16 * len(HELD_LENGTHS) * HELD_PER_LENGTH:,} bits; fixed seeds, the same rows and backgrounds in both modes); "
        "every query set is checked",
        "  disjoint from it.",
        "- Random strategy: distinct random valid challenges, each of length 2 or 3 by a fair coin, the first N of one",
        "  fixed list of 2,000 (the same rows in both modes).",
        "- Chosen strategy: the 128 distinct length-2 challenges, then rounds of 16 length-3 challenges (rows a, x, y,",
        "  x and y of one parity), each picked for the most unknown fights it is sure to show given the table so far;",
        "  it stops when no candidate shows a fight it does not know.",
        "- Table attacker: runs the scheme's logic on each CRP's column bits and pins every unknown fight that takes",
        "  one value on every chain path that ends in the bit read, repeating over the CRPs while anything is pinned;",
        "  it predicts by the scheme's logic on its table. A fight it has not learned it guesses either by a fair coin",
        "  (fixed seed: table coin) or by a linear fit of the column's known fights on the model's first-order form,",
        "  each cell a strength holding 1 and one holding 0 (32 unknowns and a bias a column, linear support vector",
        "  classification, C = 10: table strength). The second uses the form of the fight, not only the scheme's logic;",
        "  on transistors that form holds as far as the model does (95.0 to 96.9 % of bits, doc/results.md).",
        "- Linear learner (the source paper's kind of attack): a linear support vector classifier a column, hinge loss,",
        "  C = 1, solved in the dual by coordinate descent with LIBLINEAR's stopping rule (tolerance 0.1, at most 50",
        "  epochs), in numpy. Features: the row at each slot from the start (5 x 16 one-hot) and from the end (3 x 16),",
        "  each row pair's order (+1 lower row first, -1 later, 0 if not both in the challenge: 120), the length (4) and",
        "  a constant, all apart for the two backgrounds (506). \"A sequence dependent challenge-response PUF using 28nm",
        "  SRAM 6T bit cell\", section Analysis & measured results, attacked its chip with LIBLINEAR and LIBSVM, dual",
        "  support vector classification doing best, and gives a prediction error of 0.106 a column for 10k training",
        "  patterns of length 5; it names no features. Here: linear only (no kernel), the features above, trained on",
        "  the ladder's lengths 2 and 3 (and, as the paper, on length 5 alone: below).",
        "- Seeds: every draw fixed; noise seeds per read set.", ""]

    lines += ["## The chosen strategy: fights learned", "",
              "Queries until it stopped and the fights it had learned; the rest no length-2 or length-3 challenge of the",
              "modes queried reaches on this instance (the chain never leaves that pair holding opposite data; the",
              "held-out challenges are never asked):", ""]
    rows = []
    for (corner, sample), found in noiseless.items():
        for mode_set, (count, fights) in found["coverage"].items():
            rows.append([f"{corner} sample {sample}", " and ".join(map(str, mode_set)), count, f"{fights:,}", 3840 - fights])
    lines += md_table(["instance", "modes queried", "queries", "fights learned", "not reached"], rows) + [""]

    lines += ["## Accuracy against queries, noiseless", "",
              "Share of the held-out set's response bits right (%), against the instance's own noiseless answers;",
              "fights: how many of the 3,840 the table holds. The chosen strategy's last row is where it stopped.", ""]
    for (corner, sample), found in noiseless.items():
        for m in modes:
            rand, chosen = found["ladders"][(m, "random")], found["ladders"][(m, "chosen")]
            stops = sorted({r["queries"] for r in rand} | {r["queries"] for r in chosen})
            rows = []
            for q in stops:
                r, c = at_rung(rand, q), at_rung(chosen, q)
                rows.append([q] + ([r["fights"], *(cell(r[(w, f"m{m}")]) for w in WHO)] if r else ["-"] * 4) +
                            ([c["fights"], *(cell(c[(w, f"m{m}")]) for w in WHO[:2])] if c else ["-"] * 3))
            lines += [f"{corner} sample {sample}, mode {m}:", ""]
            lines += md_table(["queries", "random: fights", "table coin", "table strength", "linear", "chosen: fights",
                               "table coin", "table strength"], rows) + [""]

    lines += ["CRPs to reach 90 % and 99 % (the first rung of the ladder at or above it, or where the chosen strategy",
              "stopped; - not reached):", ""]
    rows = []
    for (corner, sample), found in noiseless.items():
        for (m, strategy), ladder_rows in found["ladders"].items():
            whos = WHO if strategy == "random" else WHO[:2]
            rows.append([f"{corner} {sample}", m, strategy] +
                        [reach(queries_to_reach(reach_rows(ladder_rows, w, f"m{m}"), t)) for w in WHO for t in TARGETS
                         if w in whos] + ["-", "-"] * (len(WHO) - len(whos)))
    lines += md_table(["instance", "mode", "strategy", "table coin 90 %", "99 %", "table strength 90 %", "99 %",
                       "linear 90 %", "99 %"], rows) + [""]

    tt1 = noiseless.get(("tt", 1))
    if tt1 and len(modes) == 2:
        rand0, rand1 = tt1["ladders"][(0, "random")], tt1["ladders"][(1, "random")]
        lines += ["## Across the modes", "",
                  "tt sample 1: the table learned from mode-0 queries predicts the mode-1 held-out set as well as one",
                  "learned from mode-1 queries (the same fights, S2):", ""]
        rows = [[r["queries"], *(cell(r[(w, t)]) for t in ("m0", "m1") for w in WHO[:2]),
                 *(cell(at_rung(rand1, r["queries"])[(w, "m1")]) for w in WHO[:2])] for r in rand0]
        lines += md_table(["queries", "mode-0 queries: mode 0, coin", "strength", "mode 1, coin", "strength",
                           "mode-1 queries: mode 1, coin", "strength"], rows) + [""]

    if tt1:
        lines += ["## By held-out length", "", "tt sample 1, random strategy:", ""]
        rows = []
        for m in modes:
            for q in sorted({240, max(RUNGS)} & set(RUNGS)):
                r = at_rung(tt1["ladders"][(m, "random")], q)
                rows.append([m, q] + [cell(r[(w, f"m{m}", length)]) for length in HELD_LENGTHS for w in WHO])
        names = {"table_coin": "table coin", "table_strength": "table strength", "linear": "linear"}
        lines += md_table(["mode", "queries"] + [f"length {length}: {names[w]}" for length in HELD_LENGTHS for w in WHO],
                          rows) + [""]
        lines += ["## Passive: random length-5 CRPs, as the source paper trained and a verifier may spend them", "",
                  "tt sample 1: random length-5 challenges (none in the held-out set) as the attacker's CRPs, scored on the",
                  f"held-out set's {HELD_PER_LENGTH} length-5 challenges; the linear learner's error a column is 1 less its",
                  "accuracy (the paper's, on its chip: 0.106 at 10k):", ""]
        rows = []
        for m, ladder_rows in tt1["paper"].items():
            for r in ladder_rows:
                rows.append([m, f"{r['queries']:,}", r["fights"], *(cell(r[(w, f'm{m}')]) for w in WHO),
                             f"{1 - r[('linear', f'm{m}')] / 100:.3f}"])
        lines += md_table(["mode", "CRPs", "fights", "table coin", "table strength", "linear",
                           "linear, error a column"], rows) + [""]
        rows = [[m, *(reach(queries_to_reach(reach_rows(ladder_rows, w, f"m{m}"), t)) for w in WHO for t in TARGETS)]
                for m, ladder_rows in tt1["paper"].items()]
        lines += ["CRPs to reach 90 % and 99 % (length 5, passive):", ""]
        lines += md_table(["mode", "table coin 90 %", "99 %", "table strength 90 %", "99 %", "linear 90 %", "99 %"],
                          rows) + [""]
        lines += ["## What a verifier may spend", "",
                  f"tt sample 1, mode {modes[0]}: the held-out responses (lengths 3 to 5 for the chosen strategy, 5 for the",
                  f"passive one) that the attacker predicts whole, and within {ACCEPT_BITS} wrong bits (a verifier that "
                  f"accepts {ACCEPT_BITS}",
                  "of 16 wrong, for the flips, takes these), after N CRPs: passive, an eavesdropper on a verifier's random",
                  "length-5 CRPs; chosen, an attacker who asks the device. A fair coin gets "
                  f"{100 * blind_within(ACCEPT_BITS):.2f} % within {ACCEPT_BITS} bits.", ""]
        passive, chosen0, m = tt1["paper"][modes[0]], tt1["ladders"][(modes[0], "chosen")], f"m{modes[0]}"
        rows = []
        for r in passive:
            row = [f"{r['queries']:,}"]
            for source in (r, at_rung(chosen0, r["queries"])):
                for w in WHO[:2]:
                    row += [cell(source[(w, m, k)] if k else source[(w, m)]) for k in (None, "whole", "within")] \
                        if source else ["-"] * 3
            rows.append(row)
        lines += md_table(["CRPs", "passive coin: bits", "whole", f"within {ACCEPT_BITS}", "passive strength: bits", "whole",
                           f"within {ACCEPT_BITS}", "chosen coin: bits", "whole", f"within {ACCEPT_BITS}",
                           "chosen strength: bits", "whole", f"within {ACCEPT_BITS}"], rows) + [""]

    lines += ["## Noise and conditions", "",
              "tt samples 1 and 2, typical process; at each condition the pair's weights from benches/model_pair.sp at",
              "its supply and temperature (scripts/model_sweeps.py condition_weights()) and its white noise sigma in each",
              f"fight ({noise_path}; an estimate from .noise, not a transient noise simulation; the 1/f part is not in",
              "the model's reads). The attacker learns from single noisy reads, no votes, each read set its own noise",
              "seed. \"golden\": scored against the golden condition's noiseless answers (1.2 V, 27 C: what a verifier",
              "enrolled); \"own\": against the same condition's noiseless answers. The queries' single-read error against",
              "the condition's noiseless answers, and the column bits that no chain path explains (dropped):", ""]
    rows = []
    for (sample, condition), found in noisy.items():
        for (m, strategy), value in found["read_error"].items():
            rows.append([sample, condition, f"{noise[condition][0]:.3g}", m, strategy, f"{value:.3f}",
                         final(found["ladders"][(m, strategy)])["contradictions"]])
    lines += md_table(["sample", "condition", "white sigma (mV)", "mode", "strategy", "read error (%)",
                       "column bits no path explains"], rows) + [""]
    conditions = list(ms.CONDITIONS)
    for sample in NOISE_SAMPLES:
        for m in modes:
            if (sample, conditions[0]) not in noisy:
                continue
            rand = {c: noisy[(sample, c)]["ladders"][(m, "random")] for c in conditions}
            chosen = {c: noisy[(sample, c)]["ladders"][(m, "chosen")] for c in conditions}
            stops = sorted({r["queries"] for c in conditions for r in rand[c] + chosen[c]})
            rows = []
            for q in stops:
                row = [q]
                for c in conditions:
                    for ladder_rows in (rand[c], chosen[c]):
                        r = at_rung(ladder_rows, q)
                        row += [cell(r[("table_strength", f"m{m}_{t}")]) if r else "-" for t in ("golden", "own")]
                rows.append(row)
            lines += [f"Table strength, tt sample {sample}, mode {m} (random, then chosen; golden / own):", ""]
            lines += md_table(["queries"] + [f"{c} {s} {t}" for c in conditions for s in ("random", "chosen")
                                             for t in ("golden", "own")], rows) + [""]
    lines += ["CRPs to reach 90 % and 99 % on noisy reads:", ""]
    rows = []
    for (sample, condition), found in noisy.items():
        for (m, strategy), ladder_rows in found["ladders"].items():
            for t in ("golden", "own"):
                whos = WHO if strategy == "random" else WHO[:2]
                rows.append([sample, condition, m, strategy, t] +
                            [reach(queries_to_reach(reach_rows(ladder_rows, w, f"m{m}_{t}"), target)) for w in whos
                             for target in TARGETS] + ["-", "-"] * (len(WHO) - len(whos)))
    lines += md_table(["sample", "condition", "mode", "strategy", "reference", "table coin 90 %", "99 %",
                       "table strength 90 %", "99 %", "linear 90 %", "99 %"], rows) + [""]
    lines += ["Worst condition against the golden answers (table strength, random strategy): the lowest accuracy of the",
              "three at each rung and the condition that gives it:", ""]
    rows = []
    for sample in NOISE_SAMPLES:
        for m in modes:
            if (sample, conditions[0]) not in noisy:
                continue
            for q in sorted({240, max(RUNGS)} & set(RUNGS)):
                by = {c: at_rung(noisy[(sample, c)]["ladders"][(m, "random")], q)[("table_strength", f"m{m}_golden")]
                      for c in conditions}
                name, value = worst(by)
                rows.append([sample, m, q, name, cell(value)])
    lines += md_table(["sample", "mode", "queries", "worst condition", "accuracy (%)"], rows) + [""]
    return "\n".join(lines)


def run_bench(run_dir, noise_path, out, modes, label, workers=2, seed=1):
    noise = read_noise(noise_path)
    for corner, sample in INSTANCES:
        read_params(run_dir / "spec" / "wakeup" / f"{corner}_sample_{sample}" / "params.txt")
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    # compiled afresh each run (a build left from an older model would answer for it), once before the workers
    (work / "sweep.vvp").unlink(missing_ok=True)
    model_oracle(run_dir / "spec" / "wakeup" / "tt_sample_1" / "params.txt", work, "compile")([(0, (3, 8), 0)])
    weights = {c: ms.condition_weights(run_dir, work, c) for c in ms.CONDITIONS}
    jobs = [("noiseless", run_dir, work, corner, sample, modes, seed) for corner, sample in INSTANCES]
    jobs += [("noise", run_dir, work, sample, c, weights, noise[c][0], modes, seed) for sample in NOISE_SAMPLES
             for c in ms.CONDITIONS]
    with multiprocessing.Pool(workers) as pool:
        done = pool.map(run_job, jobs, chunksize=1)
    noiseless = {k: v for kind, k, v in done if kind == "noiseless"}
    noisy = {k: v for kind, k, v in done if kind == "noise"}
    write_csv(out / "ladders.csv", noiseless, noisy)
    return report(label, run_dir, noise_path, modes, noise, noiseless, noisy)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "knotrow"))
    parser.add_argument("--out", default=str(ROOT / "build" / "attack"))
    parser.add_argument("--noise", default=str(ROOT / "build" / "pair_noise" / "noise.txt"))
    parser.add_argument("--label", default=None, help="the run's name in the report")
    parser.add_argument("--modes", default="0,1", help="the modes attacked: 0, 1 or 0,1")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        modes = sorted({int(m) for m in args.modes.split(",")})
        if not modes or set(modes) - {0, 1}:
            raise Failed(f"--modes {args.modes}: 0, 1 or 0,1")
        text = run_bench(Path(args.run), Path(args.noise), Path(args.out), modes, args.label or args.run)
    except (Failed, OSError) as error:
        print(f"attack: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(u.ru_utime + u.ru_stime for u in used) / 60
    text = text.replace("CORE_MINUTES", f"{cpu:.1f} core-minutes ({(time.time() - start) / 60:.1f} minutes wall, two "
                                        "workers)")
    (Path(args.out) / "attack.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
