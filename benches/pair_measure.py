"""Figures of the pair_balanced bench from the waveforms its deck writes (pair_measure.py [DIR])."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from knotrow_measure import Garbled, print_figures  # noqa: E402

RUNS = 3               # d0 + x, d0 - x, d0 + 1000 x
RESOLVED = 0.8         # both cells this fraction of the supply apart
WIDE = 1000            # imbalance of run 3 over that of runs 1 and 2
COLUMNS = ["time", "v(wl_3)", "v(preb)", "v(xcol.xc3.q)", "v(xcol.xc3.qb)", "v(xcol.xc8.q)", "v(xcol.xc8.qb)", "v(vddv)"]
FOUND = re.compile(r"^\s*pair_balanced_found\s*=\s*(\S+)", re.M)


def read_wave(path, columns=None, least_rows=2, rising=False):
    """{column: [values]} of a wrdata file with vector names (wr_singlescale, wr_vecnames), its columns the given ones
    (COLUMNS by default), at least least_rows rows, the first column rising where asked. An extracted column is flat,
    so its cell nodes come as v(xcol.xc3_q): read as v(xcol.xc3.q). benches/pair_noise_measure.py reads its own
    decks' files with it."""
    columns = COLUMNS if columns is None else columns
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: missing")
    lines = path.read_text(errors="replace").split("\n")
    names = [re.sub(r"^v\(xcol\.(xc\d+)_(q|qb)\)$", r"v(xcol.\1.\2)", name) for name in lines[0].split()]
    if names != columns:
        raise Garbled(f"{path}: columns {names}, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise Garbled(f"{path}:{number}: unreadable line") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise Garbled(f"{path}:{number}: {len(values)} values")
        rows.append(values)
    if len(rows) < least_rows:
        raise Garbled(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    if rising and any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise Garbled(f"{path}: its first column does not rise")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def crossing(time, values, level, rising, after=-math.inf):
    """First time after `after` at which values cross level in the given direction, interpolated."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
    raise Garbled(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")


def one_run(wave):
    """(wordline rise, wordline fall, time both cells are resolved, cell 3 high at the end, rows unequal)."""
    time = wave["time"]
    supply = wave["v(vddv)"][0]
    half = supply / 2
    rise = crossing(time, wave["v(wl_3)"], half, True)
    fall = crossing(time, wave["v(wl_3)"], half, False, rise)
    restore = crossing(time, wave["v(preb)"], half, False, fall)
    # the smaller split of the two cells; the pair is resolved after its last rise through RESOLVED * supply
    split = [min(abs(a - b), abs(c - d)) for a, b, c, d in
             zip(wave["v(xcol.xc3.q)"], wave["v(xcol.xc3.qb)"], wave["v(xcol.xc8.q)"], wave["v(xcol.xc8.qb)"])]
    level = RESOLVED * supply
    resolved = rise
    for k in range(1, len(time)):
        if time[k] > restore:
            break
        if split[k - 1] < level <= split[k]:
            a, b = split[k - 1] - level, split[k] - level
            resolved = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
        elif split[k] < level:
            resolved = restore  # still open: unresolved up to the restore
    high3, high8 = wave["v(xcol.xc3.q)"][-1] > half, wave["v(xcol.xc8.q)"][-1] > half
    return rise, fall, resolved, high3, high3 != high8


def figures(folder):
    log = (Path(folder) / "run.log").read_text(errors="replace")
    found = FOUND.findall(log)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise Garbled("run.log has no single pair_balanced_found = 0 or 1")
    runs = [one_run(read_wave(Path(folder) / f"pair_run{k}")) for k in range(1, RUNS + 1)]
    resolve = [(resolved - rise) * 1e9 for rise, _, resolved, _, _ in runs]
    margin = [(fall - resolved) * 1e9 for _, fall, resolved, _, _ in runs]
    return {
        "pair_balanced_unequal": runs[0][4] + runs[1][4],
        # the set imbalance must decide: its two signs give opposite rows
        "pair_balanced_undecided": int(found[0] != "1" or runs[0][3] == runs[1][3]),
        "pair_balanced_margin_ns": min(margin[:2]),
        "pair_balanced_resolve_ns": max(resolve[:2]),
        "pair_balanced_resolve_wide_ns": resolve[2],
        "pair_balanced_wide_unequal": int(runs[2][4]),
        # t(x) - t(1000 x) = tau ln 1000
        "pair_balanced_tau_ps": (resolve[0] - resolve[2]) / math.log(WIDE) * 1e3,
        "pair_balanced_pulse_ns": (runs[0][1] - runs[0][0]) * 1e9,
    }


def main(argv):
    if len(argv) > 1:
        print("pair_measure.py [DIR]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(folder)
    except (OSError, Garbled) as error:
        print(f"pair_measure: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
