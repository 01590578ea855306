"""Figures of the column benches from the levels their decks print (column_measure.py column_rw|column|pair [LOG])."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from knotrow_measure import Garbled, Levels, print_figures, read_levels  # noqa: E402
from make_column_rw import (BACKGROUNDS, ROWS, SHORT, WRITE, cell_value, column_schedule, schedule,  # noqa: E402
                            step_name)

RESOLVED = 0.8  # a shorted pair is resolved once both cells are this fraction of vddv apart


def held(levels, name, expected):
    """(1 if the cell's q and qb do not both hold expected, |q - qb|)."""
    q, qb = levels[f"{name}_q"], levels[f"{name}_qb"]
    right = levels.bit(f"{name}_q") == expected and levels.bit(f"{name}_qb") != expected
    return int(not right), abs(q - qb)


def column_rw_figures(levels):
    ops, _ = schedule()
    written = hold = reads = unflipped = 0
    least_cell, least_split, worst_rail = math.inf, math.inf, 0.0
    worst_flip, least_margin = -math.inf, math.inf
    for kind, background, row, start in ops:
        name, expected = f"b{background}_r{row}", cell_value(background, row)
        if kind == "write":
            rise, fall = levels[f"w_{name}_rise"], levels[f"w_{name}_fall"]
            if not start * 1e-9 < rise < fall < (start + WRITE) * 1e-9:
                raise Garbled(f"w_{name}: wordline edges {rise:.4g} and {fall:.4g} s outside the write at {start} ns")
            flip = levels.value(f"w_{name}_flip")
            if flip is None:
                unflipped += 1  # not flipped within its write: taken as flipping at the write's end
                flip = (start + WRITE) * 1e-9
            worst_flip, least_margin = max(worst_flip, flip - rise), min(least_margin, fall - flip)
        else:
            bl, blb = levels[f"r_{name}_bl"], levels[f"r_{name}_blb"]
            least_split = min(least_split, bl - blb if expected else blb - bl)
            out = levels[f"r_{name}_out"]
            reads += levels.bit(f"r_{name}_out") != expected
            worst_rail = max(worst_rail, abs(out - levels.vdd * expected))
    for background in BACKGROUNDS:
        for row in range(ROWS):
            expected = cell_value(background, row)
            wrong, split = held(levels, f"w_b{background}_r{row}", expected)
            written, least_cell = written + wrong, min(least_cell, split)
            wrong, split = held(levels, f"h_b{background}_r{row}", expected)
            hold, least_cell = hold + wrong, min(least_cell, split)
    return {
        "errors": written + reads + hold + unflipped,
        "write_errors": written,
        "read_errors": reads,
        "hold_errors": hold,
        "unflipped": unflipped,
        "read_split_min_mv": least_split * 1e3,
        "sense_rail_gap_max_mv": worst_rail * 1e3,
        "cell_split_min_v": least_cell,
        "write_flip_max_ns": worst_flip * 1e9,
        "write_margin_min_ns": least_margin * 1e9,
    }


def column_figures(levels):
    """column.sp: per step, both rows written, both rows equal and resolved after the short, the sense output the final
    row's value, and that row still holding it after the read."""
    ops, _ = column_schedule()
    written = unequal = reads = hold = 0
    least_written, least_shorted, least_split, worst_rail = math.inf, math.inf, math.inf, 0.0
    least_pulse, ones = math.inf, 0
    for kind, background, pair, start in ops:
        if kind != "short":
            continue
        name, (a, b) = step_name(background, pair), pair
        for row in (a, b):
            wrong, split = held(levels, f"w_{name}_r{row}", cell_value(background, row))
            written, least_written = written + wrong, min(least_written, split)
            rise, fall = levels[f"s_{name}_r{row}_rise"], levels[f"s_{name}_r{row}_fall"]
            if not start * 1e-9 < rise < fall < (start + SHORT) * 1e-9:
                raise Garbled(f"s_{name}_r{row}: wordline edges {rise:.4g} and {fall:.4g} s outside the short at {start} ns")
            least_pulse = min(least_pulse, fall - rise)
        # the rows after the short: the final row's value, and whether the other row holds the same, each cell resolved
        value = levels.bit(f"e_{name}_r{b}_q")
        splits = [levels[f"e_{name}_r{row}_q"] - levels[f"e_{name}_r{row}_qb"] for row in (a, b)]
        left = any(levels.bit(f"e_{name}_r{row}_q") != value or levels.bit(f"e_{name}_r{row}_qb") == value
                   for row in (a, b))
        unequal += int(left or min(map(abs, splits)) < levels.half)
        least_shorted = min(least_shorted, *map(abs, splits))
        ones += value
        bl, blb = levels[f"r_{name}_bl"], levels[f"r_{name}_blb"]
        least_split = min(least_split, bl - blb if value else blb - bl)
        reads += levels.bit(f"r_{name}_out") != value
        worst_rail = max(worst_rail, abs(levels[f"r_{name}_out"] - levels.vdd * value))
        wrong, _ = held(levels, f"h_{name}_r{b}", value)
        hold += wrong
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


def pair_figures(levels):
    supply = levels["p_vddv"]
    half, level = supply / 2, RESOLVED * supply
    # the challenge (3, 8) with background 0 writes q3 = 1, q8 = 0
    unwritten = int(levels["p_w3_q"] < half or levels["p_w3_qb"] > half or levels["p_w8_q"] > half
                    or levels["p_w8_qb"] < half)
    rise = max(levels["p_rise_3"], levels["p_rise_8"])  # both rows open
    fall = min(levels["p_fall_3"], levels["p_fall_8"])  # the first row closes
    restore = levels["p_restore"]
    if not rise < fall < restore:
        raise Garbled(f"wordlines up {rise:.4g} s, down {fall:.4g} s, restore {restore:.4g} s: out of order")
    resolved = []
    for row in (3, 8):
        at = levels.value(f"p_resolved_{row}")
        if levels[f"p_dip_{row}"] >= level:
            resolved.append(rise)  # never left the band: the other cell gave way
        elif at is None or levels[f"p_split_{row}"] < level:
            resolved.append(restore)  # never back through the level, or under it again at the restore: open until then
        else:
            resolved.append(at)
    last = max(resolved)
    high3, high8 = levels["p_end_q3"] > half, levels["p_end_q8"] > half
    split = min(abs(levels["p_end_q3"] - levels["p_end_qb3"]), abs(levels["p_end_q8"] - levels["p_end_qb8"]))
    return {
        "pair_unequal": int(high3 != high8 or unwritten),  # a pair not written complementary was not tested
        "pair_unwritten": unwritten,
        "pair_margin_ns": (fall - last) * 1e9,
        "pair_resolve_ns": (last - rise) * 1e9,
        "pair_split_v": split,
        "pair_q3_end_v": levels["p_end_q3"],
        "pair_vddv_v": supply,
        "pair_vddv_droop_pct": (supply - levels["p_vddv_min"]) / supply * 100,
    }


BENCHES = {"column_rw": column_rw_figures, "column": column_figures, "pair": pair_figures}


def figures(bench, text):
    return BENCHES[bench](Levels(read_levels(text)))


def main(argv):
    if not 1 <= len(argv) <= 2 or argv[0] not in BENCHES:
        print("column_measure.py column_rw|column|pair [LOG]", file=sys.stderr)
        return 2
    log = Path(argv[1]) if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = figures(argv[0], log.read_text(errors="replace"))
    except (OSError, Garbled) as error:
        print(f"column_measure: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
