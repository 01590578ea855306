"""Figures of the statistics benches from the cell levels their decks print (statistics_measure.py BENCH [LOG])."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from knotrow_measure import Garbled, print_figures, read_levels  # noqa: E402
from statistics_plan import (COLUMNS, DRIVE_TRIPLES, LENGTH_4, LENGTH_5, PLANS, TRIPLE, background_bit, reverse,  # noqa: E402
                             swap)

TEMP_LINE = re.compile(r"^Doing analysis at TEMP = ([-+\d.eE]+)")


class Log:
    def __init__(self, text):
        self.found = read_levels(text)
        self.temps = [float(m[1]) for m in map(TEMP_LINE.match, text.splitlines()) if m]

    def __getitem__(self, name):
        value = self.found.get(name)
        if isinstance(value, str):
            raise Garbled(f"{name} = '{value}' is not a number")
        if value is None or not math.isfinite(value):
            raise Garbled(f"the log has no level {name}")
        return value


class Step:
    """One short as read back: both rows' cells once precharge is back, and which wordline crossed half supply first."""

    def __init__(self, log, key, vdd):
        half = vdd / 2
        self.a = [int(log[f"{key}_aq_{c}"] > half) for c in range(COLUMNS)]
        self.b = [int(log[f"{key}_bq_{c}"] > half) for c in range(COLUMNS)]
        self.splits = [abs(log[f"{key}_{side}q_{c}"] - log[f"{key}_{side}qb_{c}"]) for side in "ab" for c in range(COLUMNS)]
        resolved = [min(abs(log[f"{key}_{side}q_{c}"] - log[f"{key}_{side}qb_{c}"]) for side in "ab") > half
                    for c in range(COLUMNS)]
        self.unequal = sum(1 for c in range(COLUMNS) if self.a[c] != self.b[c] or not resolved[c])
        self.skew_ps = (log[f"{key}_tb"] - log[f"{key}_ta"]) * 1e12  # positive: row a's wordline first


def run_condition(log, condition, instance, prefix):
    """(answers {challenge: bits}, steps, fights, fights won by the first-risen row's data)."""
    vdd = log[f"{prefix}vdd_v"]
    if not 0.5 < vdd < 2.0:
        raise Garbled(f"{prefix}vdd_v = {vdd} is no supply level")
    data = {}  # row: bits it holds now
    answers, steps, fights, first_won = {}, [], 0, 0
    for s, (k, row_a, row_b) in enumerate(condition.steps()):
        before_a = data.get(row_a, [condition.initial_bit(row_a, c) for c in range(COLUMNS)])
        before_b = data.get(row_b, [condition.initial_bit(row_b, c) for c in range(COLUMNS)])
        step = Step(log, f"{prefix}i{instance}_s{s}", vdd)
        first = before_a if step.skew_ps > 0 else before_b
        for c in range(COLUMNS):
            if before_a[c] != before_b[c]:
                fights += 1
                first_won += int(step.a[c] == first[c])
        data[row_a], data[row_b] = step.a, step.b
        steps.append(step)
        if row_b == condition.challenges[k][-1]:
            answers[condition.challenges[k]] = step.b
    return answers, steps, fights, first_won


def pct(part, whole):
    if whole == 0:
        raise Garbled("no bits to count")
    return 100.0 * part / whole


def distance(x, y):
    return sum(1 for p, q in zip(x, y) if p != q)


def order_figures(answers, steps, fights, first_won, suffix, figures):
    """Share of ones (of all bits, and of the first and the last column's, whose neighbour is a dummy column), of fights
    won by the first-risen row's data, and of neighbouring columns that agree."""
    bits = [b for word in answers.values() for b in word]
    figures[f"ones_pct{suffix}"] = pct(sum(bits), len(bits))
    figures[f"first_column_ones_pct{suffix}"] = pct(sum(word[0] for word in answers.values()), len(answers))
    figures[f"last_column_ones_pct{suffix}"] = pct(sum(word[COLUMNS - 1] for word in answers.values()), len(answers))
    figures[f"first_risen_pct{suffix}"] = pct(first_won, fights)
    agree = sum(1 for word in answers.values() for c in range(COLUMNS - 1) if word[c] == word[c + 1])
    figures[f"neighbour_agree_pct{suffix}"] = pct(agree, len(answers) * (COLUMNS - 1))


def common_figures(all_steps, figures):
    figures["unequal_columns"] = sum(step.unequal for step in all_steps)
    figures["split_min_mv"] = 1e3 * min(min(step.splits) for step in all_steps)
    figures["wordline_skew_max_ps"] = max(abs(step.skew_ps) for step in all_steps)


def check_conditions(log, conditions):
    """Every condition ran, at its own temperature and supply; the first is the corner's own."""
    if len(log.temps) != len(conditions):
        raise Garbled(f"{len(log.temps)} analyses in the log, {len(conditions)} conditions planned")
    for k, condition in enumerate(conditions[1:], 1):
        if abs(log.temps[k] - condition.temp) > 0.01:
            raise Garbled(f"condition {condition.name} ran at {log.temps[k]} C, not {condition.temp} C")
        vdd = log[f"{condition.name}_vdd_v"]
        if abs(vdd - condition.vdd) > 1e-3:
            raise Garbled(f"condition {condition.name} ran at {vdd} V, not {condition.vdd} V")


def hd_figures(log):
    instances, (condition,) = PLANS["hd"]
    check_conditions(log, [condition])
    figures, words, all_steps, pooled = {}, [], [], [0, 0, 0, 0]
    for i in range(instances):
        answers, steps, fights, first_won = run_condition(log, condition, i, "")
        order_figures(answers, steps, fights, first_won, f"_i{i}", figures)
        words.append([b for challenge in condition.challenges for b in answers[challenge]])
        all_steps += steps
        pooled[0] += fights
        pooled[1] += first_won
        pooled[2] += sum(words[-1])
        pooled[3] += len(words[-1])
    figures["inter_instance_pct"] = pct(distance(words[0], words[1]), len(words[0]))
    figures["first_risen_pct"] = pct(pooled[1], pooled[0])
    figures["ones_pct"] = pct(pooled[2], pooled[3])
    common_figures(all_steps, figures)
    return figures


def run_plan(log, bench):
    """({condition: {challenge: answer bits}}, every step, figures) of a one-instance bench; the order figures are
    those of its first condition, which runs at the corner's own supply and temperature, where it runs in chal_mode 0
    (the sequence bench's two conditions in mode 1 print none)."""
    _, conditions = PLANS[bench]
    check_conditions(log, conditions)
    answers, all_steps, figures = {}, [], {}
    for k, condition in enumerate(conditions):
        found, steps, fights, first_won = run_condition(log, condition, 0, f"{condition.name}_")
        answers[condition.name] = found
        all_steps += steps
        if k == 0 and condition.mode == 0:
            order_figures(found, steps, fights, first_won, "", figures)
    return answers, all_steps, figures


def condition_words(log, bench):
    """({condition: its answers end to end}, every step, order figures) of a one-instance bench."""
    answers, all_steps, figures = run_plan(log, bench)
    _, conditions = PLANS[bench]
    words = {c.name: [b for challenge in c.challenges for b in answers[c.name][challenge]] for c in conditions}
    return words, all_steps, figures


def ber_figures(log, bench="ber"):
    words, all_steps, figures = condition_words(log, bench)
    golden = words["golden"]
    figures["flips_low_cold_pct"] = pct(distance(golden, words["low_cold"]), len(golden))
    figures["flips_high_hot_pct"] = pct(distance(golden, words["high_hot"]), len(golden))
    common_figures(all_steps, figures)
    return figures


def ber_floor_figures(log):
    """The golden condition again (the draw kept across alterparam and reset) and at half the step limit."""
    words, all_steps, figures = condition_words(log, "ber_floor")
    golden = words["golden"]
    kept = len(words["golden_again"])
    figures["golden_again_flips"] = distance(golden[:kept], words["golden_again"])
    figures["numerical_floor_pct"] = pct(distance(golden, words["golden_fine"]), len(golden))
    common_figures(all_steps, figures)
    return figures


def first_background_pct(answers, challenges):
    """The simple rule: the answer is the first row's background."""
    same = sum(1 for ch in challenges for c in range(COLUMNS) if answers[ch][c] == background_bit(ch[0], c, 0))
    return pct(same, COLUMNS * len(challenges))


def sequence_answers(log, bench, mode=0):
    """({challenge: answer bits} of the conditions in chal_mode `mode`, hd(pairs) over them, every step of the run,
    the order figures)."""
    by_condition, all_steps, figures = run_plan(log, bench)
    _, conditions = PLANS[bench]
    answers = {challenge: bits for c in conditions if c.mode == mode for challenge, bits in by_condition[c.name].items()}

    def hd(pairs):
        return pct(sum(distance(answers[x], answers[y]) for x, y in pairs), COLUMNS * len(pairs))
    return answers, hd, all_steps, figures


def sequence_figures(log):
    """CI's sequence bench, two conditions in chal_mode 1: the reversal's distance (reversed_len3_pct, the stretch
    row's) and the answers equal to the first row's background."""
    mode1, hd1, all_steps, figures = sequence_answers(log, "sequence", mode=1)
    figures["reversed_len3_pct"] = hd1([(TRIPLE, reverse(TRIPLE))])
    figures["first_background_len3_mode1_pct"] = first_background_pct(mode1, list(mode1))
    common_figures(all_steps, figures)
    return figures


def sequence_mode0_figures(log):
    """The evidence bench of both modes: the reversal's distance in chal_mode 1 and in mode 0 beside it, the swap's and
    the first row's background in mode 0, and each mode-1 answer against mode 0's for the same challenge."""
    answers, hd, all_steps, figures = sequence_answers(log, "sequence_mode0")
    mode1, hd1, _, _ = sequence_answers(log, "sequence_mode0", mode=1)
    figures["reversed_len3_pct"] = hd1([(TRIPLE, reverse(TRIPLE))])
    figures["reversed_len3_mode0_pct"] = hd([(TRIPLE, reverse(TRIPLE))])
    figures["swapped_len3_pct"] = hd([(TRIPLE, swap(TRIPLE))])
    figures["first_background_len3_pct"] = first_background_pct(answers, list(answers))
    figures["first_background_len3_mode1_pct"] = first_background_pct(mode1, list(mode1))
    figures["mode1_against_mode0_len3_pct"] = pct(sum(distance(mode1[ch], answers[ch]) for ch in mode1),
                                                 COLUMNS * len(mode1))
    common_figures(all_steps, figures)
    return figures


def sequence_long_figures(log):
    answers, hd, all_steps, figures = sequence_answers(log, "sequence_long")
    figures["reversed_len4_pct"] = hd([(LENGTH_4, reverse(LENGTH_4))])
    figures["reversed_len5_pct"] = hd([(LENGTH_5, reverse(LENGTH_5))])
    figures["first_background_len4_pct"] = first_background_pct(answers, [LENGTH_4, reverse(LENGTH_4)])
    figures["first_background_len5_pct"] = first_background_pct(answers, [LENGTH_5, reverse(LENGTH_5)])
    common_figures(all_steps, figures)
    return figures


def sequence_drive_figures(log):
    """The short's drive: the reversal's distance in chal_mode 1 over both backgrounds; r, the share of first shorts
    (each triple's and each reversal's) that resolve to the same value in both data states; the share of fights won
    by the first-risen row's data; each step's bits at 1.08 V -20 C and 1.32 V 85 C against the nominal forward run."""
    _, conditions = PLANS["sequence_drive"]
    check_conditions(log, conditions)
    runs = {c.name: run_condition(log, c, 0, f"{c.name}_") for c in conditions}
    figures, pairs, fights, first_won = {}, [], 0, 0
    for bg in (0, 1):
        forward, reverse_run = runs[f"forward_bg{bg}"][0], runs[f"reversed_bg{bg}"][0]
        pairs += [(forward[t], reverse_run[reverse(t)]) for t in DRIVE_TRIPLES]
    figures["reversed_len3_pct"] = pct(sum(distance(x, y) for x, y in pairs), COLUMNS * len(pairs))
    same = total = 0
    for order in ("forward", "reversed"):
        steps0, steps1 = runs[f"{order}_bg0"][1], runs[f"{order}_bg1"][1]
        for k in range(len(DRIVE_TRIPLES)):   # each challenge's first short is its step 2k
            same += COLUMNS - distance(steps0[2 * k].a, steps1[2 * k].a)
            total += COLUMNS
    figures["same_value_pct"] = pct(same, total)
    for name in ("forward_bg0", "reversed_bg0", "forward_bg1", "reversed_bg1"):
        fights += runs[name][2]
        first_won += runs[name][3]
    figures["first_risen_pct"] = pct(first_won, fights)
    nominal = [b for step in runs["forward_bg0"][1] for b in step.a]
    for name in ("low_cold", "high_hot"):
        bits = [b for step in runs[name][1] for b in step.a]
        figures[f"flips_{name}_pct"] = pct(distance(nominal, bits), len(nominal))
    common_figures([step for run in runs.values() for step in run[1]], figures)
    return figures


FIGURES = {"hd": hd_figures, "ber": ber_figures, "ber_window": lambda log: ber_figures(log, "ber_window"),
           "ber_floor": ber_floor_figures, "sequence": sequence_figures, "sequence_mode0": sequence_mode0_figures,
           "sequence_long": sequence_long_figures, "sequence_drive": sequence_drive_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print("statistics_measure.py " + "|".join(FIGURES) + " [LOG]", file=sys.stderr)
        return 2
    path = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = FIGURES[argv[1]](Log(path.read_text()))
    except (OSError, Garbled) as error:
        print(f"statistics_measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
