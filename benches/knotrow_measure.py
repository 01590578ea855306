"""Figures of the macro benches (challenge and wakeup on the full macro, memtest on the core) from the levels their
decks print, refusing another bench's log (knotrow_measure.py BENCH [LOG])."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from knotrow_plan import COLUMNS, ROWS, SETS, expected_cell  # noqa: E402

# Numbers as ngspice 45 prints them: meas results in %e ("1.077200e-07", integ "-1.20000e-11"), echo's $&
# substitution in %G ("9.5", "1.43171E-08", "-NAN"). Both give a signed exponent of two digits or more and %G
# drops trailing zeros, so a number cut short ("1.000000e-0", "1.000000") matches neither form.
NUMBER = r"[+-]?(?:\d\.\d+e[+-]\d{2,3}|\d+(?:\.\d*[1-9])?(?:E[+-]\d{2,3})?|(?i:nan|inf))"
ASSIGNED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
RESULT = re.compile(rf"({NUMBER})(?:\s+(?:at|from|to|targ|trig)=\s*{NUMBER})*")  # meas may add at=, from= to=, targ= trig=
FAILED = re.compile(r"^\s*\.?meas\s+\w+\s+([A-Za-z_]\w*)\s.*\bfailed!\s*$", re.IGNORECASE)  # " meas tran NAME ... failed!"
COSIM_MISMATCH = re.compile(r"mismatched XSPICE/co-simulator \w+ counts: \d+/\d+")
# What marks another bench's log: the macro's pins (ready, valid, pd, the response), which the full-macro decks measure
# and memtest (the core alone) has none of; and the sense outputs read at each capture, which only memtest measures
PIN_LEVEL = re.compile(r"t_pd|\w+_(?:ready|tv|valid_max|resp_\d+)")
SENSE_LEVEL = re.compile(r"\w+_sa_r\d+_c\d+")


class Garbled(Exception):
    pass


def read_levels(text):
    """{name: value} of the lines 'name = number'. A failed measure maps to None, a value that does not parse
    whole to its text (which Levels refuses)."""
    found = {}
    for line in text.splitlines():
        failed, assigned = FAILED.match(line), ASSIGNED.match(line)
        if failed:
            name, value = failed[1].lower(), None
        elif assigned:
            result = RESULT.fullmatch(assigned[2])
            name, value = assigned[1].lower(), float(result[1]) if result else assigned[2]
        else:
            continue
        # a number or a failed measure printed twice means two runs in one log; text that is no number may repeat
        # (rusage's 'Stack = 0 bytes.'), and is refused where a figure reads it
        if name in found and not (isinstance(value, str) and isinstance(found[name], str)):
            raise Garbled(f"{name} printed twice in the log")
        found[name] = value
    return found


class Levels:
    def __init__(self, found):
        self.found = found
        vdd = found.get("vdd_v")
        if not isinstance(vdd, float) or not 0.5 < vdd < 2.0:
            raise Garbled("no supply level vdd_v in the log")
        self.vdd = vdd
        self.half = vdd / 2

    def value(self, name):
        """The level, or None if it is missing, failed or not finite; a value that did not parse is Garbled."""
        value = self.found.get(name)
        if isinstance(value, str):
            raise Garbled(f"{name} = '{value}' is not a number")
        return value if value is not None and math.isfinite(value) else None

    def has(self, name):
        return self.value(name) is not None

    def __getitem__(self, name):
        value = self.value(name)
        if value is None:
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
    """Cells of the challenged rows that did not hold what the write rule gives just before the first short."""
    return sum(levels.bit(f"{challenge.name}_w_r{row}_c{c}") != challenge.written_cell(row, c)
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
            # no valid edge (missing, failed or NaN): every figure the answer feeds counts it as wrong
            errors += COLUMNS + 1
            write_errors += challenge.length * COLUMNS
            unequal += (challenge.length - 1) * COLUMNS
            worst_step, least_split, least_margin = max(worst_step, levels.vdd), 0.0, 0.0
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
    """Each read's sense outputs at its capture edge against the background written (benches/make_memtest.py: the
    core alone, so no response, valid or ready); a level missing, failed or NaN fails the script."""
    errors, worst = 0, 0.0
    for challenge in SETS["memtest"]["challenges"]:
        for row in range(ROWS):
            for c in range(COLUMNS):
                level = levels[f"{challenge.name}_sa_r{row}_c{c}"]
                want = expected_cell(challenge.background, row, c)
                errors += (level > levels.half) != want
                worst = max(worst, abs(level - want * levels.vdd))
    return {"errors": errors, "sa_worst_v": worst}


def wakeup_figures(levels):
    """Wake-up time, energy per response bit from the header supply, vddv's ramp and droop, from the raw
    measures of the wakeup deck. With no valid edge there is no wake-up time, and the script fails."""
    first = SETS["wakeup"]["challenges"][0].name + "_tv"
    if not levels.has(first):
        raise Garbled(f"no valid edge {first}: no wake-up time")
    found = {
        "wake_ns": (levels[first] - levels["t_pd"]) * 1e9,
        "pj_per_bit": -levels["q_header"] * levels.vdd / COLUMNS * 1e12,  # i(vvdd) < 0 while vvdd delivers
        "vddv_ramp_ns": (levels["t_vddv95"] - levels["t_sleep"]) * 1e9,
        "vddv_droop_pct": (levels.vdd - min(levels["vddv_short_min"], levels["vddv_read_min"])) / levels.vdd * 100,
    }
    # wake-up margin: the first wordline rise less the latest of vddv and every bitline at 95 % of the supply
    settled = max([levels["t_vddv95"]] + [levels[f"t_{line}95_c{c}"] for c in range(COLUMNS) for line in ("bl", "blb")])
    found["wake_margin_ns"] = (levels["t_wl_first"] - settled) * 1e9
    for name in ("wake_ns", "pj_per_bit", "vddv_ramp_ns"):
        if found[name] <= 0:  # a swapped edge or sign: no limit may read it as met
            raise Garbled(f"{name} = {found[name]:.6g} is not positive")
    return found


def figures(bench, text):
    # d_cosim only warns when an instance's node list and its co-simulated ports differ in count ('mismatched
    # XSPICE/co-simulator input counts: 45/46'): every bit after the gap lands on the next port, so the run fails
    mismatch = COSIM_MISMATCH.search(text)
    if mismatch:
        raise Garbled(f"d_cosim: {mismatch[0]}")
    if bench not in ("memtest", "wakeup", "challenge"):
        raise Garbled(f"no bench {bench}")
    found = read_levels(text)
    foreign = PIN_LEVEL if bench == "memtest" else SENSE_LEVEL
    alien = sorted(name for name in found if foreign.fullmatch(name))
    if alien:
        raise Garbled(f"the log of another bench: {bench} measures no {', '.join(alien[:3])}"
                      f"{f' (and {len(alien) - 3} more)' if len(alien) > 3 else ''}")
    levels = Levels(found)
    if bench == "memtest":
        return memtest_figures(levels)
    if bench == "wakeup":
        return {**challenge_figures(levels, bench), **wakeup_figures(levels)}
    return challenge_figures(levels, bench)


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
