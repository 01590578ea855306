"""Figures of the wordline-order benches from their logs and waveforms (skew_measure.py BENCH [DIR])."""

import math
import os
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from knotrow_measure import Garbled, print_figures  # noqa: E402

NUMBER = r"([-+0-9.eE]+)"
SEARCH = re.compile(r"^search (skew_ps|device) = (\S+) step = (\d+) d_v = " + NUMBER + r" s_v = " + NUMBER + r"\s*$", re.M)
EDGES = re.compile(r"^edges skew_ps = (\S+)(?: limit_ps = (\S+))? file = (\S+)\s*$", re.M)
RESOLVED = re.compile(r"^resolved skew_ps = (\S+) limit_ps = (\S+) column = (\d+) split3_v = " + NUMBER
                      + r" split8_v = " + NUMBER + r"\s*$", re.M)
COLUMNS = re.compile(r"^flips columns = (\S+)\s*$", re.M)
PAIR = re.compile(r"^decoder_pair (\d+): row_a = (\S+), row_b = (\S+)\s*$", re.M)
REFERENCE = re.compile(r"^reference device = (\S+) sigma_v = " + NUMBER + r"\s*$", re.M)
PERTURBED = re.compile(r"^perturbed device = (\S+) delta_v = " + NUMBER + r"\s*$", re.M)

EDGE_SKEWS = (-10, -5, -2, 0, 2, 5, 10)       # set skews of row 8 behind row 3, ps
FLIP_SKEWS = (-10, -5, -2, 2, 5, 10)          # each against the zero-skew run
BASE_LIMIT, FLOOR_LIMIT = 50, 10              # step limits of the flips runs, ps
PAIRS = ((0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11), (12, 13), (14, 15), (3, 8))
ROW_LOW, ROW_HIGH = 0.1, 0.9                  # of the supply: an idle row stays under, a raised row ends over


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Garbled(f"{what}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise Garbled(f"{what}: {text}")
    return value


def skew_value(text):
    value = number(text, "set skew")
    if value != round(value):
        raise Garbled(f"set skew {text} is not a whole number of ps")
    return int(round(value))


def label(skew):
    """-10 -> m10, 10 -> p10, 0 -> 0: figure names."""
    return "0" if skew == 0 else f"{'m' if skew < 0 else 'p'}{abs(skew)}"


def read_table(path, names):
    """{name: [values]} of a wrdata file with vector names (wr_singlescale, wr_vecnames), columns as given."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise Garbled(f"{path}: {error.strerror}") from None
    if lines[0].split() != list(names):
        raise Garbled(f"{path}: columns {lines[0].split()}, expected {list(names)}")
    rows = []
    for count, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise Garbled(f"{path}:{count}: unreadable line") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise Garbled(f"{path}:{count}: {len(values)} values")
        rows.append(values)
    if len(rows) < 2:
        raise Garbled(f"{path}: no waveform")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def half_supply_rise(time, values, supply, what):
    """First time the signal rises through half the supply beside it, interpolated."""
    for k in range(1, len(time)):
        a, b = values[k - 1] - supply[k - 1] / 2, values[k] - supply[k] / 2
        if a < 0 <= b:
            return time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
    raise Garbled(f"{what} never rises through half the supply")


def balance_points(log, key):
    """{search name: d0 in V} from the echoed bisection runs. The first two runs are the bracket ends and must
    resolve opposite ways; every run must fall on its side of one balance point."""
    runs = {}
    for name, value, step, d, s in SEARCH.findall(log):
        if name != key:
            raise Garbled(f"search by {name}, expected {key}")
        steps = runs.setdefault(value, {})
        if int(step) in steps:
            raise Garbled(f"search {value}: step {step} printed twice")
        steps[int(step)] = (number(d, f"search {value} d_v"), number(s, f"search {value} s_v"))
    found = {}
    for value, steps in runs.items():
        if sorted(steps) != list(range(len(steps))) or len(steps) < 3:
            raise Garbled(f"search {value}: steps {sorted(steps)}")
        (d_lo, s_lo), (d_hi, s_hi) = steps[0], steps[1]
        if not d_lo < d_hi or s_lo * s_hi >= 0:
            raise Garbled(f"search {value}: the bracket {d_lo:g} to {d_hi:g} V does not hold the balance point")
        if any(s == 0 for _, s in steps.values()):
            raise Garbled(f"search {value}: a run left the pair undecided")
        below = [d for d, s in steps.values() if s * s_lo > 0]
        above = [d for d, s in steps.values() if s * s_lo < 0]
        if max(below) >= min(above):
            raise Garbled(f"search {value}: the pair does not change side at one point")
        found[value] = (max(below) + min(above)) / 2
    return found


def slope(points):
    """Least-squares slope of [(x, y)]."""
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)


def wordline_edges(folder, log):
    """{set skew: measured skew, ps} from the edge runs' waveforms."""
    measured = {}
    for skew, _, name in EDGES.findall(log):
        skew = skew_value(skew)
        if skew in measured:
            raise Garbled(f"edges at {skew} ps printed twice")
        wave = read_table(Path(folder) / name, ["time", "v(wl_3)", "v(wl_8)", "v(vddv)"])
        t3 = half_supply_rise(wave["time"], wave["v(wl_3)"], wave["v(vddv)"], f"{name}: wl_3")
        t8 = half_supply_rise(wave["time"], wave["v(wl_8)"], wave["v(vddv)"], f"{name}: wl_8")
        measured[skew] = (t8 - t3) * 1e12
    return measured


def wordline_skew(folder, log):
    balance = {skew_value(skew): d0 * 1e3 for skew, d0 in balance_points(log, "skew_ps").items()}
    if len(balance) < 2:
        raise Garbled(f"balance points at {len(balance)} skews, at least 2 needed")
    found = {"sensitivity_mv_per_ps": slope(sorted(balance.items()))}
    for skew in sorted(balance):
        found[f"balance_mv_{label(skew)}"] = balance[skew]
    measured = wordline_edges(folder, log)
    if sorted(measured) != sorted(EDGE_SKEWS):
        raise Garbled(f"edges at {sorted(measured)} ps, expected {list(EDGE_SKEWS)}")
    for skew in EDGE_SKEWS:
        found[f"skew_measured_ps_{label(skew)}"] = measured[skew]
    found["skew_set_error_ps"] = max(abs(measured[skew] - skew) for skew in EDGE_SKEWS)
    return found


def wordline_skew_flips(folder, log):
    count = COLUMNS.findall(log)
    if len(count) != 1:
        raise Garbled("no single 'flips columns = N' line")
    columns = int(number(count[0], "columns"))
    if columns < 1:
        raise Garbled(f"{columns} columns")
    splits = {}
    for skew, limit, column, split3, split8 in RESOLVED.findall(log):
        run = (skew_value(skew), int(number(limit, "limit_ps")))
        values = splits.setdefault(run, {})
        if int(column) in values:
            raise Garbled(f"run {run}: column {column} printed twice")
        values[int(column)] = (number(split3, "split3_v"), number(split8, "split8_v"))
    runs = [(skew, BASE_LIMIT) for skew in (0,) + FLIP_SKEWS] + [(0, FLOOR_LIMIT)]
    if sorted(splits) != sorted(runs):
        raise Garbled(f"runs {sorted(splits)}, expected {sorted(runs)}")
    supply = {}
    for skew, limit, name in EDGES.findall(log):
        run = (skew_value(skew), int(number(limit, "limit_ps")))
        supply[run] = read_table(Path(folder) / name, ["time", "v(wl_3)", "v(wl_8)", "v(vddv)"])
    if sorted(supply) != sorted(runs):
        raise Garbled(f"edges of runs {sorted(supply)}, expected {sorted(runs)}")
    values, unsettled = {}, 0
    for run in runs:
        if sorted(splits[run]) != list(range(columns)):
            raise Garbled(f"run {run}: columns {sorted(splits[run])}, expected 0 to {columns - 1}")
        half = supply[run]["v(vddv)"][-1] / 2
        values[run] = [split3 > 0 for split3, _ in (splits[run][c] for c in range(columns))]
        # both rows equal and split by half the supply when read, or the value read may still move
        unsettled += sum((split3 > 0) != (split8 > 0) or min(abs(split3), abs(split8)) < half
                         for split3, split8 in splits[run].values())
    reference = values[(0, BASE_LIMIT)]
    found = {"columns": columns}
    for skew in FLIP_SKEWS:
        flips = sum(a != b for a, b in zip(reference, values[(skew, BASE_LIMIT)]))
        found[f"flips_{label(skew)}"] = flips
        found[f"flips_pct_{label(skew)}"] = 100.0 * flips / columns
    found["flips_pct_10"] = max(found["flips_pct_m10"], found["flips_pct_p10"])
    found["flips_floor"] = sum(a != b for a, b in zip(reference, values[(0, FLOOR_LIMIT)]))
    found["unsettled"] = unsettled
    fine = supply[(0, FLOOR_LIMIT)]
    # the driver pair's own skew from its mismatch draw, at zero set skew and the fine step
    found["drawn_skew_ps"] = 1e12 * (half_supply_rise(fine["time"], fine["v(wl_8)"], fine["v(vddv)"], "wl_8")
                                     - half_supply_rise(fine["time"], fine["v(wl_3)"], fine["v(vddv)"], "wl_3"))
    return found


def decoder_skew(folder, log):
    pairs = PAIR.findall(log)
    got = [(int(number(a, "row_a")), int(number(b, "row_b"))) for _, a, b in pairs]
    if got != list(PAIRS) or [int(step) for step, _, _ in pairs] != list(range(1, len(PAIRS) + 1)):
        raise Garbled(f"pairs {got}, expected {list(PAIRS)}")
    names = ["time", "v(wl_en)", "v(vddv)"] + [f"v(wl_{r})" for r in range(16)]
    skews, delays, rises = [], [], []
    found = {}
    for step, (row_a, row_b) in enumerate(PAIRS, 1):
        wave = read_table(Path(folder) / f"decoder_pair{step}", names)
        time, supply = wave["time"], wave["v(vddv)"]
        for row in range(16):
            values = wave[f"v(wl_{row})"]
            if row in (row_a, row_b):
                if values[-1] < ROW_HIGH * supply[-1]:
                    raise Garbled(f"pair ({row_a}, {row_b}): row {row} ends at {values[-1]:.3g} V")
            elif max(v - ROW_LOW * s for v, s in zip(values, supply)) > 0:
                raise Garbled(f"pair ({row_a}, {row_b}): row {row} rose")
        t_en = half_supply_rise(time, wave["v(wl_en)"], supply, f"pair {step}: wl_en")
        t_a, t_b = (half_supply_rise(time, wave[f"v(wl_{r})"], supply, f"pair {step}: wl_{r}") for r in (row_a, row_b))
        skews.append((t_b - t_a) * 1e12)
        delays += [(t_a - t_en) * 1e12, (t_b - t_en) * 1e12]
        for row in (row_a, row_b):
            rises.append(rise_time(time, wave[f"v(wl_{row})"], supply[-1]) * 1e12)
        found[f"pair_skew_ps_{row_a}_{row_b}"] = skews[-1]
    found["pair_skew_mean_ps"] = statistics.fmean(skews)
    found["pair_skew_sigma_ps"] = statistics.stdev(skews)     # over the pairs of this draw, n - 1
    found["pair_skew_max_ps"] = max(abs(s) for s in skews)
    found["wl_delay_ps"] = statistics.fmean(delays)
    found["wl_rise_ps"] = max(rises)
    return found


def opposite_parity_pairs():
    """The 64 pairs of benches/decoder_pair_skew.sp in its order: even row 2i against odd row 2j + 1, port A on the
    even row when i + j is even."""
    pairs = []
    for i in range(8):
        for j in range(8):
            even, odd = 2 * i, 2 * j + 1
            pairs.append((even, odd) if (i + j) % 2 == 0 else (odd, even))
    return pairs


def decoder_pair_skew(folder, log):
    """Largest |t(wl_b) - t(wl_a)| at half the supply over the 64 pairs, with the decode checked in every run."""
    expected = opposite_parity_pairs()
    pairs = PAIR.findall(log)
    got = [(int(number(a, "row_a")), int(number(b, "row_b"))) for _, a, b in pairs]
    if got != expected or [int(step) for step, _, _ in pairs] != list(range(1, len(expected) + 1)):
        raise Garbled(f"{len(got)} pairs {got[:4]}..., expected the 64 opposite-parity pairs in the deck's order")
    names = ["time", "v(wl_en)", "v(vddv)"] + [f"v(wl_{r})" for r in range(16)]
    skews, delays, rises = {}, {r: [] for r in range(16)}, []
    for step, (row_a, row_b) in enumerate(expected, 1):
        wave = read_table(Path(folder) / f"pair_skew{step}", names)
        time, supply = wave["time"], wave["v(vddv)"]
        for row in range(16):
            values = wave[f"v(wl_{row})"]
            if row in (row_a, row_b):
                if values[-1] < ROW_HIGH * supply[-1]:
                    raise Garbled(f"pair ({row_a}, {row_b}): row {row} ends at {values[-1]:.3g} V")
            elif max(v - ROW_LOW * s for v, s in zip(values, supply)) > 0:
                raise Garbled(f"pair ({row_a}, {row_b}): row {row} rose")
        t_en = half_supply_rise(time, wave["v(wl_en)"], supply, f"pair {step}: wl_en")
        t_a, t_b = (half_supply_rise(time, wave[f"v(wl_{r})"], supply, f"pair {step}: wl_{r}") for r in (row_a, row_b))
        skews[(row_a, row_b)] = (t_b - t_a) * 1e12
        for row, t in ((row_a, t_a), (row_b, t_b)):
            delays[row].append((t - t_en) * 1e12)
            rises.append(rise_time(time, wave[f"v(wl_{row})"], supply[-1]) * 1e12)
    worst = max(skews, key=lambda pair: abs(skews[pair]))
    row_delay = {row: statistics.fmean(values) for row, values in delays.items()}
    found = {"pair_skew_ps": abs(skews[worst]), "pair_skew_worst_row_a": worst[0], "pair_skew_worst_row_b": worst[1],
             "pair_skew_signed_ps": skews[worst], "pair_skew_mean_ps": statistics.fmean(skews.values()),
             "wl_delay_ps": statistics.fmean(row_delay.values()),
             "wl_delay_spread_ps": max(row_delay.values()) - min(row_delay.values()), "wl_rise_ps": max(rises)}
    for row in range(16):
        found[f"wl_delay_ps_{row}"] = row_delay[row]
    return found


def rise_time(time, values, supply):
    """10 to 90 % of the supply on the first rise."""
    def through(level):
        for k in range(1, len(time)):
            if values[k - 1] < level <= values[k]:
                return time[k - 1] + (time[k] - time[k - 1]) * (level - values[k - 1]) / (values[k] - values[k - 1])
        raise Garbled(f"no rise through {level:.3g} V")
    return through(0.9 * supply) - through(0.1 * supply)


def column_sigma(folder, log):
    reference = REFERENCE.findall(log)
    if len(reference) != 1:
        raise Garbled("no single reference device line")
    sigma_ref = number(reference[0][1], "reference sigma_v")
    deltas = {}
    for device, delta in PERTURBED.findall(log):
        if device in deltas:
            raise Garbled(f"device {device} perturbed twice")
        deltas[device] = number(delta, f"{device} delta_v")
    balance = balance_points(log, "device")
    if sorted(balance) != sorted(deltas) or "none" not in balance or len(balance) < 2:
        raise Garbled(f"searches {sorted(balance)} against perturbed devices {sorted(deltas)}")
    found = {}
    parts = [sigma_ref]
    for device in sorted(balance):
        if device == "none":
            continue
        if deltas[device] <= 0:
            raise Garbled(f"{device}: perturbed by {deltas[device]:g} V")
        shift = balance[device] - balance["none"]
        parts.append(shift)
        short = re.sub(r"^n\.xcol\.|\.nsg13_lv_[np]mos$", "", device).replace(".", "_")
        found[f"weight_{short}"] = shift / deltas[device]
    found["balance_mv"] = balance["none"] * 1e3
    found["column_sigma_mv"] = 1e3 * math.sqrt(sum(part * part for part in parts))
    return found


BENCHES = {"wordline_skew": wordline_skew, "wordline_skew_flips": wordline_skew_flips,
           "decoder_skew": decoder_skew, "decoder_pair_skew": decoder_pair_skew, "column_sigma": column_sigma}


def figures(bench, folder):
    try:
        log = (Path(folder) / "run.log").read_text(errors="replace")
    except OSError as error:
        raise Garbled(f"run.log: {error.strerror}") from None
    return BENCHES[bench](folder, log)


def main(argv):
    if not argv or len(argv) > 2 or argv[0] not in BENCHES:
        print(f"skew_measure.py {'|'.join(BENCHES)} [DIR]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(argv[0], folder)
    except Garbled as error:
        print(f"skew_measure: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
