"""Figures of the pair_noise bench (pair_noise_measure.py figures|table|guess DIR): the decision window, the referral of row 3's
pull-down threshold to its bl-side access threshold, and the noise of the shorted pair at its balance point.

DIR holds one folder a condition (CONDITIONS), each with the decks' outputs: decision.log and pair_noise_run1..2 (the
two balance searches and the two decision transients of benches/pair_noise.sp), metastable.log and pair_noise_spectrum
(benches/pair_noise_op.sp: the metastable point and its .noise, input-referred to XPD_Q's gate).

Window: from the wordline (row 3) rising through half the supply until run 1 (XPG_Q 1 mV from balance) leaves the
balanced run 2 by SPLIT_END (10 mV) in the split s = (q3 - qb3) + (q8 - qb8).
Referral: r = |d0' - d0| / IMBALANCE, the shift of XPG_Q's balance point when XPD_Q's threshold is IMBALANCE up, so
a threshold n of XPD_Q moves the decision as one of r n on XPG_Q does.
Spectrum: the input-referred density S(f) = inoise^2 (V^2/Hz at XPD_Q's gate) is taken as W + K/f (the kit's PSP
cards have the flicker exponent 1) from its values at F_FIT (two frequencies well below the pair's pole); the misfit
at their geometric mean is printed. White: sigma^2 = W / (2 T) (a decision that averages over its window T, noise
bandwidth 1/(2T)). Flicker: sigma^2 = K ln(f_hi / F_LOW), f_hi = 1/(2T): it does not average out over one read, and
the band starts at F_LOW, one read to the next at 1 us; slower drift is common to repeated reads and not counted.
Both are estimates from .noise at the metastable point: ngspice's devices are silent in transient.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from knotrow_measure import Garbled, print_figures  # noqa: E402
import pair_measure  # noqa: E402

CONDITIONS = ["golden", "cold_low", "hot_high"]
RUN_COLUMNS = ["time", "v(wl_3)", "v(xcol.xc3.q)", "v(xcol.xc3.qb)", "v(xcol.xc8.q)", "v(xcol.xc8.qb)", "v(vddv)"]
SPECTRUM_COLUMNS = ["frequency", "inoise_spectrum", "onoise_spectrum"]
IMBALANCE = 1e-3       # V, run 1's delvto of XPG_Q over d0, and XPD_Q's in the second search
SPLIT_END = 10e-3      # V, the window's end
F_FIT = (3e6, 30e6)    # Hz, the two frequencies of the white/flicker split
F_LOW = 1e6            # Hz, one read to the next at 1 us
PIN_MAX = 1e-11        # A, the pin currents left at the metastable point
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path, columns):
    """{column: [values]} of a wrdata file with vector names, at least 3 rows, its first column rising; the extracted
    column's nodes read as the schematic's (pair_measure.read_wave)."""
    return pair_measure.read_wave(path, columns, least_rows=3, rising=True)


def interpolate(xs, ys, x):
    """ys at x, linear between the neighbouring samples of the rising xs; x must lie inside them."""
    if not xs[0] <= x <= xs[-1]:
        raise Garbled(f"{x:.4g} outside {xs[0]:.4g} .. {xs[-1]:.4g}")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if xs[middle] <= x else (low, middle)
    if xs[high] == xs[low]:
        return ys[low]
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low])


def split(wave):
    return [a - b + c - d for a, b, c, d in zip(wave["v(xcol.xc3.q)"], wave["v(xcol.xc3.qb)"],
                                                  wave["v(xcol.xc8.q)"], wave["v(xcol.xc8.qb)"])]


def rising(time, values, level):
    """First time values rise through level, interpolated."""
    for k in range(1, len(time)):
        if values[k - 1] < level <= values[k]:
            return time[k - 1] + (time[k] - time[k - 1]) * (level - values[k - 1]) / (values[k] - values[k - 1])
    raise Garbled(f"no rising crossing of {level:.4g} V")


def window(runs):
    """(window s, its start s) from run 1 (XPG_Q IMBALANCE from balance) and the balanced run 2."""
    one, base = runs
    time = one["time"]
    start = rising(time, one["v(wl_3)"], one["v(vddv)"][0] / 2)
    balanced = split(base)
    apart = [s - interpolate(base["time"], balanced, t) for t, s in zip(time, split(one))]
    for k in range(1, len(time)):
        if time[k] > start and abs(apart[k]) >= SPLIT_END:
            a, b = abs(apart[k - 1]), abs(apart[k])
            end = time[k] if time[k - 1] <= start or b == a else time[k - 1] + (time[k] - time[k - 1]) * (SPLIT_END - a) / (b - a)
            return end - start, start
    raise Garbled(f"run 1 never leaves the balanced run by {SPLIT_END * 1e3:g} mV after the wordline's rise")


def guess(folder):
    """The four cell nodes' mean in the balanced run 2 where they are closest together after the wordline's rise: the
    starting point of pair_noise_op.sp's search for the metastable point."""
    wave = read_table(Path(folder) / "pair_noise_run2", RUN_COLUMNS)
    time = wave["time"]
    start = rising(time, wave["v(wl_3)"], wave["v(vddv)"][0] / 2)
    nodes = [[wave[name][k] for name in RUN_COLUMNS[2:6]] for k in range(len(time)) if time[k] > start]
    if not nodes:
        raise Garbled("run 2 ends at the wordline's rise")
    closest = min(nodes, key=lambda four: max(four) - min(four))
    return sum(closest) / 4


def spectrum(table):
    """(W V^2/Hz, K V^2, misfit %) of S = inoise^2 = W + K/f through its values at F_FIT (log-log interpolated)."""
    frequency = table["frequency"]
    if min(frequency) <= 0:
        raise Garbled("a frequency at or below 0")
    logs = [math.log(f) for f in frequency]

    def density(f):
        values = [math.log(max(v, 1e-300) ** 2) for v in table["inoise_spectrum"]]
        return math.exp(interpolate(logs, values, math.log(f)))

    (f1, f2), (s1, s2) = F_FIT, (density(F_FIT[0]), density(F_FIT[1]))
    white = (f2 * s2 - f1 * s1) / (f2 - f1)
    flicker = f1 * f2 * (s1 - s2) / (f2 - f1)
    if white <= 0 or flicker < 0:
        raise Garbled(f"the spectrum is not W + K/f between {f1:g} and {f2:g} Hz (W {white:.3g}, K {flicker:.3g})")
    middle = math.sqrt(f1 * f2)
    misfit = 100 * (white + flicker / middle - density(middle)) / density(middle)
    return white, flicker, misfit


def log_value(text, name, path, count=1):
    """The numbers on the `count` lines 'name = ...' of a log (one list each; a single list where count is 1)."""
    found = re.findall(rf"^\s*{name}\s*=\s*(.*)$", text, re.M)
    if len(found) != count:
        raise Garbled(f"{path}: {len(found)} lines of {name}, not {count}")
    lists = []
    for line in found:
        values = line.split()
        if not values or not all(re.fullmatch(NUMBER, value) for value in values):
            raise Garbled(f"{path}: {name} unreadable: '{line[:40]}'")
        lists.append([float(value) for value in values])
    return lists[0] if count == 1 else lists


def condition(folder):
    """The figures of one condition's folder."""
    folder = Path(folder)
    decision = folder / "decision.log"
    metastable = folder / "metastable.log"
    for path in (decision, metastable):
        if not path.is_file():
            raise Garbled(f"{path}: missing")
    text = decision.read_text(errors="replace")
    if any(found[0] != 1 for found in log_value(text, "pair_balanced_found", decision, 2)):
        raise Garbled(f"{decision}: a balance search did not close")
    (balance,), (shifted,) = log_value(text, "pair_balance_mv", decision, 2)
    ratio = abs(shifted - balance) * 1e-3 / IMBALANCE
    if ratio == 0:
        raise Garbled(f"{decision}: XPD_Q's threshold did not move the balance point")
    runs = [read_table(folder / f"pair_noise_run{k}", RUN_COLUMNS) for k in (1, 2)]
    span, start = window(runs)
    text = metastable.read_text(errors="replace")
    pin = log_value(text, "pair_noise_pin_a", metastable)[0]
    if not pin < PIN_MAX:
        raise Garbled(f"{metastable}: pin current {pin:.3g} A left, not an equilibrium")
    nodes = log_value(text, "pair_noise_node_v", metastable)
    gain_pd = log_value(text, "pair_noise_gain_pd", metastable)[0]
    gain_pg = log_value(text, "pair_noise_gain_pg", metastable)[0]
    white, flicker, misfit = spectrum(read_table(folder / "pair_noise_spectrum", SPECTRUM_COLUMNS))
    high = 1 / (2 * span)
    if high <= F_LOW:
        raise Garbled(f"window {span * 1e9:.3g} ns: its bandwidth is under {F_LOW:g} Hz")
    white_v = math.sqrt(white * high)
    flicker_v = math.sqrt(flicker * math.log(high / F_LOW))
    return {"balance_mv": balance, "window_ns": span * 1e9, "window_start_ns": start * 1e9,
            "noise_white_mv": ratio * white_v * 1e3, "noise_flicker_mv": ratio * flicker_v * 1e3,
            "noise_total_mv": ratio * math.hypot(white_v, flicker_v) * 1e3,
            "pd_white_nv_rthz": math.sqrt(white) * 1e9, "pd_corner_mhz": flicker / white / 1e6,
            "fit_misfit_pct": misfit, "referral": ratio, "balance_pd_mv": shifted,
            "gain_pd": gain_pd, "gain_pg": gain_pg, "metastable_v": sum(nodes) / len(nodes),
            "metastable_spread_mv": (max(nodes) - min(nodes)) * 1e3}


def figures(folder):
    found = {}
    for name in CONDITIONS:
        for key, value in condition(Path(folder) / name).items():
            found[f"{name}_{key}"] = value
    return found


def table(found):
    """One line a condition: CONDITION white_mv flicker_mv window_ns."""
    return "".join(f"{name} {found[name + '_noise_white_mv']:.4g} {found[name + '_noise_flicker_mv']:.4g} "
                   f"{found[name + '_window_ns']:.4g}\n" for name in CONDITIONS)


def main(argv):
    if len(argv) != 2 or argv[0] not in ("figures", "table", "guess"):
        print("pair_noise_measure.py figures|table|guess DIR", file=sys.stderr)
        return 2
    try:
        if argv[0] == "guess":
            print(f"{guess(argv[1]):.6g}")
            return 0
        found = figures(argv[1])
    except (Garbled, OSError) as error:
        print(f"pair_noise_measure: {error}", file=sys.stderr)
        return 1
    if argv[0] == "figures":
        print_figures(found)
    else:
        sys.stdout.write(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
