"""Why the timed model's shorts agree with the transistors' on only part of the hd bench's bits, by a fit:
fit_bits.py RUN_FOLDER... (each a folder of benches/model_bench.py hd, spec/hd/CORNER_sample_N of a sign-off run).

A fight is one column of one short: cells x (q = 0, the low cell) and y (q = 1, the high cell) of a row pair on the
same bitlines; its outcome is the value the pair settles to (1: the high cell's data). From each folder:
  cells.spice            the column's devices by role (model_bench.cell_devices);
  transistor/run.log     every cell device's drawn delvto, factuo, w, l (model_bench.drawn_devices), the cells after
                         each short and each short's wordline times (statistics_measure.run_condition);
  response_bits.txt      the bits model_bench wrote, which must equal those of the log;
  params_i0/i1.txt       the model's per-cell figures (iq, iqb in nA, fq, fqb in mV), which the nominal cell's
                         sensitivities (cell/run.log, model_bench.cell_figures) and the draw must give again;
  command.log            the run's model_agree_pct, which rule (a) must reproduce seed by seed.
It reads the hd runs of the model's race rule (cell lines in params_i*.txt: the CI run of 6c93875 and those before);
a run of the pair-balance rule that replaced it (device and weight lines) has no cells to check, and fails.
Rules are fitted on seeds 1 to 8 and scored on seeds 9 to 16 (the seed of each folder's header.spice; a fixed split,
no randomness), by logistic regression (Newton's method with a fixed weak ridge on the standardised features). The
weights print in mV of threshold of the low cell's access device on bl (x.pg_q): the logit that 1 mV of a device's
threshold, or 1 % of its beta, moves, as the shift of x.pg_q's threshold that moves it as much.
"""

import math
import os
import re
import sys
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")   # one thread: the machine's cores are shared
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench as mb  # noqa: E402
import statistics_measure as sm  # noqa: E402
from knotrow_measure import Garbled  # noqa: E402
from statistics_plan import COLUMNS, PLANS, ROWS, background_bit  # noqa: E402

DEVICES = ("pg_q", "pd_q", "pu_q", "pg_qb", "pd_qb", "pu_qb")   # q on bl, qb on blb, in every cell
ROLES = ("x", "y")                                                # the low cell (q = 0) and the high cell (q = 1)
DRAWN = [f"{role}.{device}.{what}" for role in ROLES for device in DEVICES for what in ("vt", "beta")]
# ln beta in its three parts: ln factuo, ln (w / w0) and ln (l / l0), each drawn on its own by the kit's mismatch
PARTS = {"vt": "vt", "lnf": "ln_factuo", "lnw": "ln_w", "lnl": "ln_l"}
SPLIT = [f"{role}.{device}.{what}" for role in ROLES for device in DEVICES for what in PARTS]
REFERENCE = "x.pg_q.vt"          # the unit of the printed weights: mV of threshold of the low cell's bl access device
FIT_SEEDS, SCORE_SEEDS = range(1, 9), range(9, 17)
RIDGE = 1.0                      # on the standardised weights, against a log-likelihood summed over 2,048 fights
INSTANCES, (CONDITION,) = PLANS["hd"]


class Failed(Exception):
    pass


# ---- reading one seed's folder

def read_params(path):
    """(vdd in mV, {(row, column): (iq, iqb, fq, fqb)}) of one model parameter file: 256 cells, then 'end'."""
    if not path.is_file():
        raise Failed(f"{path} is missing")
    vdd, cells, ended = None, {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise Failed(f"{path}: a line after 'end'")
        try:
            if words[0] == "end":
                ended = True
            elif words[0] == "vdd_mv":
                vdd = float(words[1])
            elif words[0] == "cell":
                r, c = int(words[1]), int(words[2])
                figures = tuple(float(w) for w in words[3:7])
                if len(words) != 7 or not all(math.isfinite(f) and f > 0 for f in figures) or (r, c) in cells:
                    raise ValueError
                cells[(r, c)] = figures
        except (ValueError, IndexError):
            raise Failed(f"{path}: bad line '{line}'") from None
    if not ended or vdd is None or not vdd > 0 or set(cells) != {(r, c) for r in range(ROWS) for c in range(COLUMNS)}:
        raise Failed(f"{path}: {len(cells)} cells, vdd_mv {vdd}, end {ended}; 256 cells, a supply and 'end' needed")
    return vdd, cells


def run_seed(folder):
    """The seed's number from its header.spice ('.option seed=N')."""
    path = folder / "header.spice"
    hits = re.findall(r"^\s*\.option\b.*\bseed\s*=\s*(\d+)", path.read_text(), re.M | re.I) if path.is_file() else []
    if len(hits) != 1:
        raise Failed(f"{path}: no single '.option seed=N'")
    return int(hits[0])


def run_agree(folder):
    path = folder / "command.log"
    hits = re.findall(rf"^model_agree_pct = ({mb.NUMBER})$", path.read_text(), re.M) if path.is_file() else []
    if len(hits) != 1:
        raise Failed(f"{path}: no single model_agree_pct")
    return float(hits[0])


def model_rule(vdd, iq_x, iqb_y, fq_y, fqb_x):
    """The model's function fight: 1 where q ends 1 (t_y > t_x), 0 where it ends 0, -1 on a tie (X, never agrees)."""
    t_y, t_x = (vdd - fq_y) / iq_x, (vdd - fqb_x) / iqb_y
    return np.where(t_y == t_x, -1, (t_y > t_x).astype(int))


def read_folder(folder):
    """{name: array over the folder's 2 x 8 x 16 fights}: seed, instance, pair, column, low and high row, the 24 drawn
    quantities, the model's four figures and supply, the step's wordline skew (ps, positive: the high cell's row
    first), the outcome (1: q ends 1) and the run's own model_agree_pct."""
    folder = Path(folder)
    if not folder.is_dir():
        raise Failed(f"{folder} is not a folder")
    seed = run_seed(folder)
    listing = folder / "challenges.txt"
    # sweep_tb's lines BACKGROUND LENGTH ROWS MODE in mode 0, or the three fields of runs from before chal_mode
    lines = [f"{CONDITION.background} {len(ch)} {sum(r << (4 * k) for k, r in enumerate(ch)):05x}"
             for ch in CONDITION.challenges]
    wants = ("".join(f"{line} 0\n" for line in lines), "".join(f"{line}\n" for line in lines))
    if not listing.is_file() or listing.read_text() not in wants:
        raise Failed(f"{listing}: not the hd bench's eight shorts from background {CONDITION.background} in mode 0")
    for name in ("cells.spice", "transistor/run.log", "cell/run.log", "response_bits.txt"):
        if not (folder / name).is_file():
            raise Failed(f"{folder / name} is missing")
    table = mb.cell_devices((folder / "cells.spice").read_text(errors="replace"))
    text = (folder / "transistor" / "run.log").read_text(errors="replace")
    log = sm.Log(text)
    words = (folder / "response_bits.txt").read_text().split()
    if len(words) != INSTANCES:
        raise Failed(f"{folder}/response_bits.txt: {len(words)} words, {INSTANCES} needed")
    cell_log = (folder / "cell" / "run.log").read_text(errors="replace")
    rows = []
    for i in range(INSTANCES):
        drawn = mb.drawn_devices(text, table, f"xi{i}.xarr")
        vdd, cells = read_params(folder / f"params_i{i}.txt")
        sensitivities = mb.cell_figures(cell_log, vdd / 1000)
        i0, f0 = 1000 * sensitivities[0], 1000 * sensitivities[1]    # the nominal cell's read current and flip level
        for key, x in drawn.items():
            again = mb.cell_strengths(x, *sensitivities)
            if max(abs(1000 * a - b) for a, b in zip(again, cells[key])) > 1.0:   # nA and mV, as rounded in the file
                raise Failed(f"{folder}/params_i{i}.txt: cell {key} is {cells[key]}, the draw and cell/run.log give "
                             f"{tuple(round(1000 * a, 1) for a in again)}")
        # the model's rule with beta from factuo alone: w and l left out of the strengths
        factuo_only = {key: mb.cell_strengths({d: {"vt": v["vt"], "beta": v["ln_factuo"]} for d, v in x.items()},
                                              *sensitivities) for key, x in drawn.items()}
        answers, steps, _, _ = sm.run_condition(log, CONDITION, i, "")
        word = "".join(str(b) for ch in CONDITION.challenges for b in answers[ch])
        if words[i] != word:
            raise Failed(f"{folder}/response_bits.txt: instance {i} differs from the cells in the log")
        for k, (challenge, step) in enumerate(zip(CONDITION.challenges, steps)):
            row_a, row_b = challenge
            for c in range(COLUMNS):
                bits = {r: background_bit(r, c, CONDITION.background) for r in (row_a, row_b)}
                if sorted(bits.values()) != [0, 1]:
                    raise Failed(f"short {challenge} column {c}: both cells hold {bits[row_a]}")
                x, y = (row_a, row_b) if bits[row_a] == 0 else (row_b, row_a)
                iq_x, _, _, fqb_x = cells[(x, c)]
                _, iqb_y, fq_y, _ = cells[(y, c)]
                f_iq_x, _, _, f_fqb_x = (1000 * v for v in factuo_only[(x, c)])
                _, f_iqb_y, f_fq_y, _ = (1000 * v for v in factuo_only[(y, c)])
                rows.append([seed, i, k, c, x, y]
                            + [drawn[(row, c)][d][what] for row in (x, y) for d in DEVICES for what in ("vt", "beta")]
                            + [drawn[(row, c)][d][PARTS[what]] for row in (x, y) for d in DEVICES for what in PARTS
                               if what != "vt"]
                            + [iq_x, iqb_y, fq_y, fqb_x, f_iq_x, f_iqb_y, f_fq_y, f_fqb_x, i0, f0, vdd,
                               step.skew_ps if y == row_a else -step.skew_ps, answers[challenge][c]])
    a = np.array(rows, dtype=float)
    names = ["seed", "instance", "pair", "column", "x_row", "y_row", *DRAWN, *(n for n in SPLIT if n not in DRAWN),
             "iq_x", "iqb_y", "fq_y", "fqb_x", "f_iq_x", "f_iqb_y", "f_fq_y", "f_fqb_x", "i0", "f0", "vdd", "skew_ps",
             "outcome"]
    data = {n: a[:, j] for j, n in enumerate(names)}
    agree = 100 * np.mean(model_rule(data["vdd"], data["iq_x"], data["iqb_y"], data["fq_y"], data["fqb_x"])
                          == data["outcome"])
    data["run_agree"] = np.full(len(a), run_agree(folder))
    if abs(agree - data["run_agree"][0]) > 1e-3:
        raise Failed(f"{folder}: the model's rule on params_i*.txt agrees {agree:.4f} %, the run printed "
                     f"{data['run_agree'][0]:.4f} %: the fights are not read as the model reads them")
    return data


def read_folders(folders):
    """The fights of all folders; seeds 1 to 8 and 9 to 16 each present once."""
    parts = [read_folder(f) for f in folders]
    seeds = sorted(int(p["seed"][0]) for p in parts)
    if len(set(seeds)) != len(seeds):
        raise Failed(f"a seed given twice: {seeds}")
    if not set(FIT_SEEDS) | set(SCORE_SEEDS) <= set(seeds):
        raise Failed(f"seeds {seeds}: 1 to 16 needed (fit on 1 to 8, score on 9 to 16)")
    return {n: np.concatenate([p[n] for p in parts]) for n in parts[0]}


# ---- the fits

def logistic(X, y, ridge=RIDGE, steps=100):
    """Weights w of P(y = 1) = 1 / (1 + exp(-X w)), no offset unless X holds one; Newton's method on the columns
    scaled by their spread (an offset's column by 1), with a ridge on their weights."""
    scale = np.std(X, axis=0)
    scale[scale == 0] = 1
    Z = X / scale
    w = np.zeros(Z.shape[1])
    for _ in range(steps):
        p = 1 / (1 + np.exp(-np.clip(Z @ w, -40, 40)))
        gradient = Z.T @ (y - p) - ridge * w
        hessian = (Z * (p * (1 - p))[:, None]).T @ Z + ridge * np.eye(len(w))
        step = np.linalg.solve(hessian, gradient)
        w += step
        if np.max(np.abs(step)) < 1e-10:
            break
    return w / scale


def agreement(X, y, w):
    """% of fights whose predicted outcome (X w > 0: q ends 1) is the transistors'; X w = 0 never agrees."""
    score = X @ w
    return 100 * np.mean(np.where(score == 0, False, (score > 0) == (y == 1)))


def one_hot(values, count):
    return np.eye(count)[values.astype(int)]


def features(data):
    """{rule: (matrix, column names)}: each rule's terms, every fight a row."""
    drawn = np.column_stack([data[n] for n in DRAWN])
    split = np.column_stack([data[n] for n in SPLIT])
    # the race terms against the nominal cell's (t0 = (vdd - f0) / i0), so that equal weights are the model's rule
    swing = data["vdd"] - data["f0"]
    t_y = (data["vdd"] - data["fq_y"]) / data["iq_x"] / (swing / data["i0"])
    t_x = (data["vdd"] - data["fqb_x"]) / data["iqb_y"] / (swing / data["i0"])
    race = np.column_stack([np.log(t_y), -np.log(t_x)])
    race4 = np.column_stack([np.log((data["vdd"] - data["fq_y"]) / swing), -np.log(data["iq_x"] / data["i0"]),
                             -np.log((data["vdd"] - data["fqb_x"]) / swing), np.log(data["iqb_y"] / data["i0"])])
    one = np.ones((len(t_y), 1))
    columns = one_hot(data["column"], COLUMNS)
    pairs = one_hot(data["pair"], ROWS // 2)[:, 1:]       # pair 0 the reference: the columns' offsets hold the rest
    # the even row's advantage in each pair: +1 where the high cell is the pair's even row
    even_high = (1 - 2 * (data["y_row"] % 2))[:, None] * one_hot(data["pair"], ROWS // 2)
    skew = data["skew_ps"][:, None]
    squares = drawn ** 2
    cross = np.column_stack([drawn[:, i] * drawn[:, j] for i in range(24) for j in range(i + 1, 24)])
    col_names = [f"column {c}" for c in range(COLUMNS)]
    pair_names = [f"pair {k}" for k in range(1, ROWS // 2)]
    even_names = [f"even row high, pair {k}" for k in range(ROWS // 2)]
    return {
        "b  race terms, free weights": (race, ["ln t_y", "-ln t_x"]),
        "b+ race terms and an offset": (np.hstack([race, one]), ["ln t_y", "-ln t_x", "offset"]),
        "b4 the race's four terms and an offset": (np.hstack([race4, one]),
                                                   ["ln(vdd-fq_y)", "-ln iq_x", "-ln(vdd-fqb_x)", "ln iqb_y", "offset"]),
        "c  24 drawn quantities": (drawn, DRAWN),
        "c+ (c) and one offset": (np.hstack([drawn, one]), DRAWN + ["offset"]),
        "d  (c) and an offset per column": (np.hstack([drawn, columns]), DRAWN + col_names),
        "e  (d) and a term per row pair": (np.hstack([drawn, columns, pairs]), DRAWN + col_names + pair_names),
        "e2 (d) and the even row's advantage per pair": (np.hstack([drawn, columns, even_high]),
                                                         DRAWN + col_names + even_names),
        "f  (d) and the step's wordline skew": (np.hstack([drawn, columns, skew]), DRAWN + col_names + ["skew_ps"]),
        "g  (d) and the squares of the 24": (np.hstack([drawn, columns, squares]),
                                             DRAWN + col_names + [f"{n}^2" for n in DRAWN]),
        "i  48 drawn quantities (w and l apart)": (split, SPLIT),
        "i+ (i) and one offset": (np.hstack([split, one]), SPLIT + ["offset"]),
        "j  (i) and an offset per column": (np.hstack([split, columns]), SPLIT + col_names),
        "k  (j) and a term per row pair": (np.hstack([split, columns, pairs]), SPLIT + col_names + pair_names),
        "l  (j) and the step's wordline skew": (np.hstack([split, columns, skew]), SPLIT + col_names + ["skew_ps"]),
        "m  (i), one offset and the step's wordline skew": (np.hstack([split, one, skew]),
                                                            SPLIT + ["offset", "skew_ps"]),
        "h  (d) and the 276 products of the 24": (np.hstack([drawn, columns, squares, cross]),
                                                  DRAWN + col_names + [f"{n}^2" for n in DRAWN]
                                                  + [f"{DRAWN[i]}*{DRAWN[j]}" for i in range(24) for j in range(i + 1, 24)]),
    }


def fit_all(data):
    """[(rule, in-sample %, held-out %, weights, names)], rule (a) first (no fit)."""
    y = data["outcome"]
    fit = np.isin(data["seed"], FIT_SEEDS)
    score = np.isin(data["seed"], SCORE_SEEDS)
    model = model_rule(data["vdd"], data["iq_x"], data["iqb_y"], data["fq_y"], data["fqb_x"])
    factuo = model_rule(data["vdd"], data["f_iq_x"], data["f_iqb_y"], data["f_fq_y"], data["f_fqb_x"])
    results = [("a  the model's rule as it stands", 100 * np.mean(model[fit] == y[fit]),
                100 * np.mean(model[score] == y[score]), None, None),
               ("a2 the model's rule, beta from factuo alone", 100 * np.mean(factuo[fit] == y[fit]),
                100 * np.mean(factuo[score] == y[score]), None, None)]
    for rule, (X, names) in features(data).items():
        w = logistic(X[fit], y[fit])
        results.append((rule, agreement(X[fit], y[fit], w), agreement(X[score], y[score], w), w, names))
    return results


def equivalent_mv(w, names):
    """{name: weight in mV of REFERENCE's threshold}: a vt weight per mV of that device, a beta weight per 1 % of its
    beta, an offset as is."""
    ref = w[names.index(REFERENCE)]
    out = {}
    for value, name in zip(w, names):
        per = 1e-3 if name.endswith(".vt") else 0.01 if name.endswith((".beta", ".lnf", ".lnw", ".lnl")) else 1.0
        out[name] = value * per / (ref * 1e-3)
    return out


def report(data, results):
    seeds = sorted(set(data["seed"].astype(int)))
    runs = [data["run_agree"][data["seed"] == s][0] for s in seeds]
    model = model_rule(data["vdd"], data["iq_x"], data["iqb_y"], data["fq_y"], data["fqb_x"])
    lines = [f"fights: {len(data['seed'])} ({len(seeds)} seeds x {INSTANCES} instances x 8 shorts x {COLUMNS} columns); "
             f"fit on seeds {FIT_SEEDS[0]} to {FIT_SEEDS[-1]}, scored on {SCORE_SEEDS[0]} to {SCORE_SEEDS[-1]}",
             f"outcome ones: {100 * np.mean(data['outcome']):.2f} %",
             f"rule (a) over all seeds: {100 * np.mean(model == data['outcome']):.4f} %; the runs' model_agree_pct, "
             f"mean {np.mean(runs):.4f} % (each seed reproduced)", "",
             f"{'rule':52s} {'terms':>5s} {'in-sample':>9s} {'held-out':>9s}"]
    for rule, inside, held, w, _ in results:
        lines.append(f"{rule:52s} {0 if w is None else len(w):5d} {inside:8.2f}% {held:8.2f}%")
    by_rule = {rule[:2].strip(): (w, names) for rule, _, _, w, names in results}
    for key in ("b", "b+", "b4"):
        w, names = by_rule[key]
        lines.append(f"weights of ({key}): " + ", ".join(f"{n} {v:.4g}" for n, v in zip(names, w)))
    for key in ("c", "d", "i", "j"):
        w, names = by_rule[key]
        mv = equivalent_mv(w, names)
        kinds = ("vt", "beta") if key in ("c", "d") else tuple(PARTS)
        lines += ["", f"weights of ({key}) in mV of {REFERENCE} (vt: per mV of the device; beta, lnf (factuo), lnw (w), "
                      f"lnl (l): per 1 %; positive: toward q = 1), logit per mV of {REFERENCE} "
                      f"{w[names.index(REFERENCE)] * 1e-3:.4f}"]
        for device in DEVICES:
            lines.append(f"  {device:6s} " + "   ".join(" ".join(f"{role}.{kind} {mv[f'{role}.{device}.{kind}']:+6.2f}"
                                                                 for kind in kinds) for role in ROLES))
        if key in ("d", "j"):
            offsets = np.array([mv[f"column {c}"] for c in range(COLUMNS)])
            even, odd = offsets[0::2], offsets[1::2]
            lines.append(f"  column offsets (mV of {REFERENCE}; positive: toward q = 1): "
                         + " ".join(f"{o:+.1f}" for o in offsets))
            lines.append(f"  mean {offsets.mean():+.2f}, spread (sd) {offsets.std(ddof=1):.2f}, range {offsets.min():+.1f} "
                         f"to {offsets.max():+.1f}; even columns mean {even.mean():+.2f} sd {even.std(ddof=1):.2f}, odd "
                         f"columns mean {odd.mean():+.2f} sd {odd.std(ddof=1):.2f}")
    # are the columns' offsets the column's own? the same rule fitted on the other half of the seeds
    for key, rule in (("d", "d  (c) and an offset per column"), ("j", "j  (i) and an offset per column")):
        X, names = features(data)[rule]
        halves = []
        for seeds in (FIT_SEEDS, SCORE_SEEDS):
            inside = np.isin(data["seed"], seeds)
            mv = equivalent_mv(logistic(X[inside], data["outcome"][inside]), names)
            halves.append(np.array([mv[f"column {c}"] for c in range(COLUMNS)]))
        lines.append(f"column offsets of ({key}) fitted on seeds 9 to 16: " + " ".join(f"{o:+.1f}" for o in halves[1])
                     + f"; mean {halves[1].mean():+.2f}, correlation with seeds 1 to 8's "
                     f"{np.corrcoef(halves[0], halves[1])[0, 1]:+.2f}")
    for key in ("e", "e2", "f", "k", "l", "m"):
        w, names = by_rule[key]
        mv = equivalent_mv(w, names)
        extra = [n for n in names if n.startswith(("pair", "even", "skew", "offset"))]
        lines.append(f"terms of ({key}) in mV of {REFERENCE}: " + ", ".join(f"{n} {mv[n]:+.2f}" for n in extra))
    every = features(data)
    score_set = np.isin(data["seed"], SCORE_SEEDS)
    for key, rule in (("d", "d  (c) and an offset per column"), ("m", "m  (i), one offset and the step's wordline skew")):
        X, names = every[rule]
        w = by_rule[key][0]
        lines += [""] + residuals(data, X @ w, w[names.index(REFERENCE)] * 1e-3, score_set, key)
    return "\n".join(lines)


def residuals(data, score, per_mv, held, key):
    """Where the held-out misses of a rule fall: by row pair, instance and balance; and whether its residuals share
    a term within one column of one instance (a periphery offset of that sample) or within one short (its wordlines)."""
    miss = ((score > 0) != (data["outcome"] == 1)) & held
    lines = [f"held-out misses of ({key}): {int(miss.sum())} of {int(held.sum())}; by row pair " + " ".join(
        f"{k}:{int(miss[data['pair'] == k].sum())}" for k in range(ROWS // 2)) + "; by instance " + " ".join(
        f"i{i}:{int(miss[data['instance'] == i].sum())}" for i in range(INSTANCES))]
    margin = np.abs(score) / abs(per_mv)
    edges = [0, 2, 5, 10, 20, np.inf]
    parts = [f"{lo:g}-{hi:g}: {int(miss[held & (margin >= lo) & (margin < hi)].sum())} of "
             f"{int((held & (margin >= lo) & (margin < hi)).sum())}" for lo, hi in zip(edges[:-1], edges[1:])]
    lines.append(f"  by |balance| in mV of {REFERENCE}: " + "; ".join(parts))
    r = data["outcome"] - 1 / (1 + np.exp(-np.clip(score, -40, 40)))
    for name, group in (("column of one instance", data["column"]), ("short of one instance", data["pair"])):
        key_of = (data["seed"] * INSTANCES + data["instance"]) * 100 + group
        shared = [(r[key_of == g].sum() ** 2 - (r[key_of == g] ** 2).sum()) / (n * (n - 1))
                  for g in np.unique(key_of) if (n := int((key_of == g).sum())) > 1]
        lines.append(f"  residual covariance within a {name}: {np.mean(shared):+.5f} (residual variance "
                     f"{np.mean(r ** 2):.5f})")
    return lines


def main(argv):
    if not argv:
        print("fit_bits.py RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        data = read_folders(argv)
        print(report(data, fit_all(data)))
    except (Failed, mb.Failed, Garbled, OSError, KeyError, ValueError) as error:
        print(f"fit_bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
