"""Figures of benches/array.sp from the levels it prints (array_measure.py [LOG], by default $SIGNOFF_DIR/run.log):
per step and column, both rows written, both rows equal and resolved after the short, the sense output the final
row's value, and that row still holding it after the read."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column_measure import held  # noqa: E402
from knotrow_measure import Garbled, Levels, print_figures, read_levels  # noqa: E402
from make_array_bench import COLUMNS, schedule  # noqa: E402
from make_column_rw import SHORT, cell_value, step_name  # noqa: E402


def figures(levels):
    ops, _ = schedule()
    written = unequal = reads = hold = 0
    least_written, least_shorted, least_split, worst_rail = math.inf, math.inf, math.inf, 0.0
    least_pulse, ones = math.inf, 0
    for kind, background, pair, start in ops:
        if kind != "short":
            continue
        name, (a, b) = step_name(background, pair), pair
        for row in (a, b):
            rise, fall = levels[f"s_{name}_r{row}_rise"], levels[f"s_{name}_r{row}_fall"]
            if not start * 1e-9 < rise < fall < (start + SHORT) * 1e-9:
                raise Garbled(f"s_{name}_r{row}: wordline edges {rise:.4g} and {fall:.4g} s outside the short at {start} ns")
            least_pulse = min(least_pulse, fall - rise)
        for c in range(COLUMNS):
            step = f"{name}_c{c}"
            for row in (a, b):
                wrong, split = held(levels, f"w_{step}_r{row}", cell_value(background, row, c))
                written, least_written = written + wrong, min(least_written, split)
            # after the short: the final row's value, the other row the same, each cell resolved past half supply
            value = levels.bit(f"e_{step}_r{b}_q")
            splits = [levels[f"e_{step}_r{row}_q"] - levels[f"e_{step}_r{row}_qb"] for row in (a, b)]
            left = any(levels.bit(f"e_{step}_r{row}_q") != value or levels.bit(f"e_{step}_r{row}_qb") == value
                       for row in (a, b))
            unequal += int(left or min(map(abs, splits)) < levels.half)
            least_shorted = min(least_shorted, *map(abs, splits))
            ones += value
            bl, blb = levels[f"r_{step}_bl"], levels[f"r_{step}_blb"]
            least_split = min(least_split, bl - blb if value else blb - bl)
            reads += levels.bit(f"r_{step}_out") != value
            worst_rail = max(worst_rail, abs(levels[f"r_{step}_out"] - levels.vdd * value))
            hold += held(levels, f"h_{step}_r{b}", value)[0]
    return {
        "errors": written + unequal + reads + hold,
        "write_errors": written,
        "unequal_rows": unequal,
        "read_errors": reads,
        "hold_errors": hold,
        "written_split_min_v": least_written,
        "shorted_split_min_v": least_shorted,
        "read_split_min_mv": least_split * 1e3,
        "sense_rail_gap_max_mv": worst_rail * 1e3,
        "short_pulse_min_ns": least_pulse * 1e9,
        "final_ones": ones,
    }


def main(argv):
    if len(argv) > 1:
        print("array_measure.py [LOG]", file=sys.stderr)
        return 2
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = figures(Levels(read_levels(log.read_text(errors="replace"))))
    except (OSError, Garbled) as error:
        print(f"array_measure: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
