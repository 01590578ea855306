"""Figures of the full-macro benches from the levels their decks print (knotrow_measure.py BENCH [LOG])."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from knotrow_plan import COLUMNS, ROWS, SETS, expected_cell  # noqa: E402

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class Garbled(Exception):
    pass


def read_levels(text):
    """{name: float} of the lines 'name = number'; a name printed as failed maps to None."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        word = match[2].rstrip(",")
        try:
            found[match[1].lower()] = float(word)
        except ValueError:
            if word.lower().startswith("failed"):
                found[match[1].lower()] = None
    return found


class Levels:
    def __init__(self, found):
        self.found = found
        if not isinstance(found.get("vdd_v"), float) or not 0.5 < found["vdd_v"] < 2.0:
            raise Garbled("no supply level vdd_v in the log")
        self.vdd = found["vdd_v"]
        self.half = self.vdd / 2

    def has(self, name):
        return self.found.get(name) is not None

    def __getitem__(self, name):
        value = self.found.get(name)
        if value is None or math.isnan(value):
            raise Garbled(f"the log has no level {name}")
        return value

    def bit(self, name):
        return int(self[name] > self.half)


def answer(levels, name):
    """(response bits, final-row bits, smallest |q - qb| of the final row) of a valid challenge."""
    response = [levels.bit(f"{name}_resp_{c}") for c in range(COLUMNS)]
    final = [levels.bit(f"{name}_q_{c}") for c in range(COLUMNS)]
    split = min(abs(levels[f"{name}_q_{c}"] - levels[f"{name}_qb_{c}"]) for c in range(COLUMNS))
    margin = min(abs(levels[f"{name}_resp_{c}"] - levels.half) for c in range(COLUMNS))
    return response, final, split, margin


def shorting(levels, challenge):
    """(columns unequal after any step, largest |q_a - q_b| of any step) of a valid challenge."""
    unequal, worst = 0, 0.0
    for s in range(1, challenge.length):
        for c in range(COLUMNS):
            a, b = levels[f"{challenge.name}_s{s}_a_{c}"], levels[f"{challenge.name}_s{s}_b_{c}"]
            unequal += (a > levels.half) != (b > levels.half)
            worst = max(worst, abs(a - b))
    return unequal, worst


def written(levels, challenge):
    """Cells of the challenged rows that did not hold the background just before the first short."""
    return sum(levels.bit(f"{challenge.name}_w_r{row}_c{c}") != expected_cell(challenge.background, row, c)
               for row in challenge.rows[:challenge.length] for c in range(COLUMNS))


def challenge_figures(levels, bench):
    spec = SETS[bench]
    errors = unequal = write_errors = 0
    worst_step, least_split, least_margin = 0.0, math.inf, math.inf
    answers = {}
    for challenge in spec["challenges"]:
        name = challenge.name
        if not levels.has(f"{name}_ready") or levels.bit(f"{name}_ready") != 1:
            errors += 1  # ready did not come back
        if challenge.kind == "invalid":
            errors += levels.bit(f"{name}_valid_max")  # valid must stay low
            continue
        if not levels.has(f"{name}_tv"):
            errors += COLUMNS + 1  # no valid: every bit counts as wrong
            continue
        wrong = written(levels, challenge)
        write_errors += wrong
        response, final, split, margin = answer(levels, name)
        errors += wrong + sum(r != f for r, f in zip(response, final))
        answers[name] = response
        least_split, least_margin = min(least_split, split), min(least_margin, margin)
        count, worst = shorting(levels, challenge)
        unequal, worst_step = unequal + count, max(worst_step, worst)

    def flips(pair):
        first, second = (answers.get(name) for name in pair)
        if first is None or second is None:
            return COLUMNS
        return sum(a != b for a, b in zip(first, second))

    figures = {"errors": errors, "write_errors": write_errors, "unequal_columns": unequal, "step_diff_max_v": worst_step,
               "final_split_min_v": least_split, "response_margin_v": least_margin}
    if "powerup" in spec:
        figures["powerup_flips"] = flips(spec["powerup"])
    if "order" in spec:
        figures["order_flips"] = flips(spec["order"])
    if "repeat" in spec:
        figures["repeat_flips"] = flips(spec["repeat"])
        figures["errors"] += figures["repeat_flips"]
    return figures


def memtest_figures(levels):
    errors, worst = 0, 0.0
    for challenge in SETS["memtest"]["challenges"]:
        name = challenge.name
        if not levels.has(f"{name}_tv"):
            errors += ROWS * COLUMNS
            continue
        for row in range(ROWS):
            for c in range(COLUMNS):
                level = levels[f"{name}_sa_r{row}_c{c}"]
                want = expected_cell(challenge.background, row, c)
                errors += (level > levels.half) != want
                worst = max(worst, abs(level - want * levels.vdd))
        errors += sum(levels.bit(f"{name}_resp_{c}") for c in range(COLUMNS))  # the controller's error mask
        if not levels.has(f"{name}_ready") or levels.bit(f"{name}_ready") != 1:
            errors += 1
    return {"errors": errors, "sa_worst_v": worst}


def figures(bench, text):
    levels = Levels(read_levels(text))
    if bench == "memtest":
        return memtest_figures(levels)
    if bench in ("challenge", "wakeup"):
        return challenge_figures(levels, bench)
    raise Garbled(f"no bench {bench}")


def print_figures(found):
    """Each figure as 'name = number', the form signoff reads."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    if not argv or len(argv) > 2:
        print("knotrow_measure.py BENCH [LOG]", file=sys.stderr)
        return 2
    log = Path(argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    try:
        found = figures(argv[0], log.read_text(errors="replace"))
    except (OSError, Garbled) as error:
        print(f"knotrow_measure: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
