"""Compares the cell levels two statistics runs printed, seed by seed: compare_bits.py FOLDER_A FOLDER_B, each a
sign-off run's bench folder (RUN/spec/BENCH) holding one folder a corner and sample with its run.log."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from knotrow_measure import Garbled, print_figures, read_levels  # noqa: E402

LEVEL = re.compile(r"^(?P<prefix>.*?)i\d+_s\d+_[ab]q_\d+$")   # a cell's q node once precharge is back


def cell_bits(text):
    """{level name: q above half supply}; each level against its own condition's supply, prefix + vdd_v."""
    levels = read_levels(text)
    bits = {}
    for name, value in levels.items():
        match = LEVEL.match(name)
        if not match:
            continue
        vdd = levels.get(match["prefix"] + "vdd_v")
        if not isinstance(value, float) or not isinstance(vdd, float):
            raise Garbled(f"{name} or its supply {match['prefix']}vdd_v is not a number")
        bits[name] = value > vdd / 2
    if not bits:
        raise Garbled("no cell levels in the log")
    return bits


def compare(folder_a, folder_b):
    runs_a = {p.name: p for p in Path(folder_a).iterdir() if p.is_dir()}
    runs_b = {p.name: p for p in Path(folder_b).iterdir() if p.is_dir()}
    if not runs_a or set(runs_a) != set(runs_b):
        raise Garbled(f"run folders differ: {sorted(set(runs_a) ^ set(runs_b)) or 'none in ' + str(folder_a)}")
    figures, differ, compared = {}, 0, 0
    for name in sorted(runs_a):
        bits_a = cell_bits((runs_a[name] / "run.log").read_text())
        bits_b = cell_bits((runs_b[name] / "run.log").read_text())
        if set(bits_a) != set(bits_b):
            raise Garbled(f"{name}: the two logs print different cells")
        moved = sum(1 for key in bits_a if bits_a[key] != bits_b[key])
        figures[f"differ_{name}"] = moved
        differ += moved
        compared += len(bits_a)
    figures.update(runs_compared=len(runs_a), levels_compared=compared, levels_differ=differ)
    return figures


def main(argv):
    if len(argv) != 3:
        print("compare_bits.py FOLDER_A FOLDER_B", file=sys.stderr)
        return 2
    try:
        figures = compare(argv[1], argv[2])
    except (OSError, Garbled) as error:
        print(f"compare_bits: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
