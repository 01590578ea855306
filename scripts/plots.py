#!/usr/bin/env python3
"""The datasheet's plots (doc/knotrow_*.png) from one sign-off run of signoff/knotrow.toml, read from the run's own
outputs; `make plots` runs it (matplotlib in build/plots-venv).

    scripts/plots.py [RUN] [--out doc] [--label TEXT] [--sweep build/model/sequence_sweep.csv] [--table]

RUN is the folder that `signoff run signoff/knotrow.toml` writes (default build/signoff/knotrow). The figures come
from spec/values.csv and from each run folder's post.log (deck benches) or command.log (command benches), lines
'name = number'; the limits from the configuration and its limits file; the view of each bench from its run
folders' cells.spice (which blocks ran extracted). Every per-sample figure drawn is checked against the value
signoff recorded for its row in values.csv.

Each plot names the run (the label) and the view. The label is "sign-off run of commit X" when the git work tree
that holds RUN has every input of the run (report.json) unchanged against its HEAD; otherwise give --label (for
example "CI run of commit 5638b52"). A missing file or figure ends the script with an error before any plot is
drawn: no plot is drawn empty or in part. The sequence-length sweep of the timed model is optional: without its
CSV (columns length, hd_pct, flips_pct) it is reported as not run and not drawn.

--table prints every row of the run per corner as a Markdown table (no plot, no matplotlib needed).
--characteristics prints the datasheet's electrical characteristics from the run: each row with a unit, its least,
typical (the tt corner: its value, or its samples' mean) and greatest value over every corner and sample it ran at,
the corners, the limit and the view (no plot); rows of benches with no transistors (the flow, the logic) are left to
the timing tables.
"""

import argparse
import csv
import hashlib
import os
import re
import subprocess
import sys
import tomllib

PLOTS = {  # file in --out: what it shows
    "knotrow_hd.png": "inter-instance Hamming distance over the hd bench's seeds",
    "knotrow_flips.png": "flips against the golden at the ber bench's supply and temperature conditions",
    "knotrow_wakeup.png": "wake-up latency, vddv ramp, wake-up margin and energy per bit per corner",
    "knotrow_wordline_order.png": "wordline-order sensitivity, decoder row-pair skew and skew flips per corner",
}
SWEEP_PLOT = "knotrow_sequence_sweep.png"
SWEEP_COLUMNS = ("length", "hd_pct", "flips_pct")

# The ber bench's conditions (benches/statistics_plan.py, PLANS["ber"]): figure name, axis label.
BER_CONDITIONS = [
    ("flips_low_cold_pct", "1.08 V, -20 °C"),
    ("flips_high_hot_pct", "1.32 V, 85 °C"),
]
# The wordline-order benches are evidence outside CI (make wordline-order): their run and configuration
WORDLINE_RUN = "build/signoff/wordline_order"
WORDLINE_CONFIG = "benches/evidence/knotrow_evidence.toml"
WORDLINE_ROWS = ("wordline_sensitivity", "decoder_pair_skew_sigma", "wordline_skew_flips")

FIGSIZE = (7.5, 3.2)  # inches; at 100 dpi each PNG stays well under 80 kB
DPI = 100


class Missing(Exception):
    """A file, figure or value the plots need is not in the run, or does not agree with it."""


# ---- reading the run

def read_text(path):
    if not os.path.isfile(path):
        raise Missing(f"no file {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfaN]+)\s*$")


def read_figures(path):
    """{name: value} of the 'name = number' lines of a post.log or command.log; the last one wins."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


FOLDER = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


class Run:
    def __init__(self, folder, config=None, rows_only=None):
        self.folder = os.path.normpath(folder)
        self.spec = os.path.join(self.folder, "spec")
        if not os.path.isdir(self.spec):
            raise Missing(f"no run folder {self.spec}: run `signoff run signoff/{os.path.basename(self.folder)}.toml` first, "
                          "or give the folder of a finished run (make plots RUN=folder)")
        self.name = os.path.basename(self.folder)
        self.root = git_root(self.folder)
        self.config = config or self.find_config()
        self.corners, self.rows = load_config(self.config)
        if rows_only is not None:  # a run of some benches alone (signoff sim): its table holds their rows only
            self.rows = [row for row in self.rows if row["name"] in rows_only]
        self.values = self.read_values()
        self.table = self.read_table()

    def find_config(self):
        here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        for root in ([self.root] if self.root else []) + [here]:
            path = os.path.join(root, "signoff", f"{self.name}.toml")
            if os.path.isfile(path):
                return path
        raise Missing(f"no configuration signoff/{self.name}.toml beside the run or the script (give --config)")

    def read_values(self):
        """{row: [(where, value, unit, netlist)]} from spec/values.csv."""
        path = os.path.join(self.spec, "values.csv")
        text = read_text(path)
        values = {}
        reader = csv.DictReader(text.splitlines())
        need = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise Missing(f"{path}: columns {sorted(need)} expected, found {reader.fieldnames}")
        for line in reader:
            values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"], line["netlist"]))
        return values

    def read_table(self):
        """{row name: status} from spec/table.md, whose rows stand in the configuration's order of rows."""
        path = os.path.join(self.spec, "table.md")
        lines = [line for line in read_text(path).splitlines() if line.startswith("|")][2:]
        if len(lines) != len(self.rows):
            raise Missing(f"{path}: {len(lines)} rows, the configuration {self.config} has {len(self.rows)}")
        status = {}
        for line, row in zip(lines, self.rows):
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
            about = cells[0].replace("\\|", "|")
            if about != row["about"].strip():
                raise Missing(f"{path}: row '{about[:60]}' stands where the configuration has {row['name']}")
            status[row["name"]] = cells[-1]
        return status

    def folders(self, bench):
        """[(corner, sample or None, path)] of a bench's run folders, in the configuration's corner order."""
        path = os.path.join(self.spec, bench)
        if not os.path.isdir(path):
            raise Missing(f"no bench folder {path}")
        found = []
        for name in os.listdir(path):
            match = FOLDER.match(name)
            if os.path.isdir(os.path.join(path, name)) and match and match.group("corner") in self.corners:
                sample = match.group("sample")
                found.append((match.group("corner"), int(sample) if sample else None, os.path.join(path, name)))
        if not found:
            raise Missing(f"no run folder under {path}")
        order = list(self.corners)
        return sorted(found, key=lambda item: (order.index(item[0]), item[1] or 0))

    def bench_figures(self, bench, names, row=None):
        """{(corner, sample): {name: value}} of one bench; every name must be printed in every expected folder."""
        folders = self.folders(bench)
        spec = self.row(row) if row else None
        if spec:
            expected = {(c, s) for c in spec["corners"] for s in (range(1, spec["samples"] + 1) if spec["samples"] else [None])}
            have = {(c, s) for c, s, _ in folders}
            if expected - have:
                raise Missing(f"{bench}: no run folder for " + ", ".join(where(c, s) for c, s in sorted(expected - have, key=str)))
        result = {}
        for corner, sample, path in folders:
            log = os.path.join(path, "post.log")
            if not os.path.isfile(log):
                log = os.path.join(path, "command.log")
            if not os.path.isfile(log):
                raise Missing(f"no post.log or command.log in {path}")
            printed = read_figures(log)
            absent = [name for name in names if name not in printed]
            if absent:
                raise Missing(f"{log}: no figure {', '.join(absent)} (the run did not finish or the bench failed)")
            result[(corner, sample)] = {name: printed[name] for name in names}
        return result

    def row(self, name):
        for row in self.rows:
            if row["name"] == name:
                return row
        raise Missing(f"no row {name} in {self.config}")

    def check_against_values(self, row_name, figures, figure):
        """Each folder's printed figure must be the value signoff recorded for the row (values.csv)."""
        recorded = {w: v for w, v, _, _ in self.values.get(row_name, [])}
        if not recorded:
            raise Missing(f"values.csv has no value of row {row_name}")
        for (corner, sample), found in figures.items():
            key = where(corner, sample)
            if key not in recorded:
                raise Missing(f"values.csv has no value of row {row_name} at {key}")
            if not close(recorded[key], found[figure]):
                raise Missing(f"row {row_name} at {key}: values.csv {recorded[key]}, the run folder printed {found[figure]}")

    def check_mean(self, row_name, samples):
        recorded = [v for w, v, _, _ in self.values.get(row_name, []) if "mean of" in w]
        if not recorded:
            raise Missing(f"values.csv has no mean of row {row_name}")
        mean = sum(samples) / len(samples)
        if not close(recorded[0], mean):
            raise Missing(f"row {row_name}: values.csv mean {recorded[0]}, the run folders' mean {mean}")

    def view(self, bench):
        """The netlist a bench ran, from the cells.spice of its first run folder."""
        cells = os.path.join(self.folders(bench)[0][2], "cells.spice")
        text = read_text(cells)
        names, extracted, resistors, current = [], [], 0, None
        for line in text.splitlines():
            match = re.match(r"^\*\s+(\S+?)(,\s*extracted.*)?$", line)
            if match and not line.startswith("* The cells"):
                names.append(match.group(1))
                if match.group(2):
                    extracted.append(match.group(1))
            low = line.lower()
            if low.startswith(".subckt"):
                current = line.split()[1]
            elif low.startswith(".ends"):
                current = None
            elif current in extracted and line[:1] in "rR":
                resistors += 1
        if not names:
            return "logic simulation, no transistors"
        if not extracted:
            return "transistors, schematic"
        detail = " (capacitance only)" if resistors == 0 else ""
        return f"transistors, {', '.join(extracted)} extracted{detail}, other blocks schematic"


def where(corner, sample):
    return f"{corner} sample {sample}" if sample else corner


def close(a, b):
    return abs(a - b) <= 1e-4 * max(abs(a), abs(b), 1e-9)


def load_config(path):
    """(corners {name: corner}, spec rows in signoff's order: the included limits file's, then the config's)."""
    # include paths are the project's root's: the folder above signoff/ or above benches/evidence/
    folder = os.path.dirname(os.path.abspath(path))
    root = os.path.dirname(os.path.dirname(folder)) if os.path.basename(folder) == "evidence" else os.path.dirname(folder)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    parts = []
    include = config.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        full = os.path.join(root, name)
        if not os.path.isfile(full):
            raise Missing(f"{path} includes {name}, which is missing")
        with open(full, "rb") as handle:
            parts.append(tomllib.load(handle))
    parts.append(config)
    corners, rows = {}, []
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for spec in part.get("spec", []):
            rows.append({"name": spec["name"], "figure": spec["figure"], "about": spec.get("about", ""),
                         "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                         "samples": spec.get("samples"), "corners": spec.get("corners", []),
                         "stretch": spec.get("stretch", False), "statistic": spec.get("statistic")})
    if not corners:
        raise Missing(f"no [[corner]] in {path} or its include")
    return corners, rows


# ---- which run made it

def git(folder, *args):
    try:
        done = subprocess.run(["git", "-C", folder, *args], capture_output=True, text=True, check=False)
    except OSError:
        return None
    return done.stdout.strip() if done.returncode == 0 else None


def git_root(folder):
    return git(folder, "rev-parse", "--show-toplevel")


def derive_label(run):
    """'sign-off run of commit X' when every tracked input of the run is unchanged against HEAD of its work tree."""
    if not run.root:
        raise Missing(f"{run.folder} is in no git work tree, so its commit is unknown: give --label")
    report = os.path.join(run.folder, "report.json")
    import json
    inputs = json.loads(read_text(report)).get("inputs", {})
    if not inputs:
        raise Missing(f"{report} lists no inputs, so the run cannot be tied to a commit: give --label")
    short = git(run.root, "rev-parse", "--short", "HEAD")
    tracked = set((git(run.root, "ls-files") or "").splitlines())
    changed = []
    for name, digest in inputs.items():
        path = os.path.normpath(name)
        if path not in tracked:
            continue  # a build output (controller netlist, layout): made from the tracked sources
        full = os.path.join(run.root, path)
        same = os.path.isfile(full) and hashlib.sha256(open(full, "rb").read()).hexdigest() == digest
        if not same or git(run.root, "diff", "--quiet", "HEAD", "--", path) is None:
            changed.append(path)
    if changed:
        raise Missing(f"the run's inputs differ from commit {short} of {run.root} in {', '.join(changed[:5])}"
                      f"{' and more' if len(changed) > 5 else ''}: give --label")
    return f"sign-off run of commit {short}"


# ---- the figures each plot needs (all read and checked before anything is drawn)

def hd_data(run):
    spec = run.row("inter_instance_hd")
    found = run.bench_figures("hd", ["inter_instance_pct"], "inter_instance_hd")
    samples = [f["inter_instance_pct"] for f in found.values()]
    run.check_mean("inter_instance_hd", samples)
    return {"samples": samples, "spec": spec, "view": run.view("hd")}


def flips_data(run):
    names = [name for name, _ in BER_CONDITIONS]
    found = run.bench_figures("ber", names, "flips_low_cold")
    per = {name: [f[name] for f in found.values()] for name in names}
    run.check_mean("flips_low_cold", per["flips_low_cold_pct"])
    run.check_mean("flips_high_hot", per["flips_high_hot_pct"])
    return {"per": per, "spec": run.row("flips_low_cold"), "stretch": run.row("flips_low_cold_stretch"),
            "view": run.view("ber"), "n": len(found)}


def wakeup_data(run):
    names = ["wake_ns", "vddv_ramp_ns", "wake_margin_ns", "pj_per_bit"]
    found = run.bench_figures("wakeup", names, "wakeup_latency")
    run.check_against_values("wakeup_latency", found, "wake_ns")
    run.check_against_values("wakeup_margin", found, "wake_margin_ns")
    run.check_against_values("energy_per_bit", {k: v for k, v in found.items() if k[0] == "tt"}, "pj_per_bit")
    return {"found": found, "latency": run.row("wakeup_latency"), "margin": run.row("wakeup_margin"),
            "energy": run.row("energy_per_bit"), "view": run.view("wakeup"), "corners": run.corners}


def wordline_data(run):
    skew = run.bench_figures("wordline_skew", ["sensitivity_mv_per_ps"], "wordline_sensitivity")
    run.check_against_values("wordline_sensitivity", skew, "sensitivity_mv_per_ps")
    decoder = run.bench_figures("decoder_skew", ["pair_skew_sigma_ps"], "decoder_pair_skew_sigma")
    run.check_against_values("decoder_pair_skew_sigma", decoder, "pair_skew_sigma_ps")
    flips = run.bench_figures("wordline_skew_flips", ["flips_pct_10", "columns"], "wordline_skew_flips")
    run.check_against_values("wordline_skew_flips", flips, "flips_pct_10")
    views = {bench: run.view(bench) for bench in ("wordline_skew", "decoder_skew", "wordline_skew_flips")}
    return {"skew": skew, "decoder": decoder, "flips": flips, "views": views, "corners": run.corners}


def sweep_data(path):
    """The timed model's sequence-length sweep, or None when its CSV is absent."""
    if not os.path.isfile(path):
        return None
    reader = csv.DictReader(read_text(path).splitlines())
    if not reader.fieldnames or not set(SWEEP_COLUMNS) <= set(reader.fieldnames):
        raise Missing(f"{path}: columns {', '.join(SWEEP_COLUMNS)} expected, found {reader.fieldnames}")
    rows = []
    for line in reader:
        try:
            rows.append(tuple(float(line[c]) for c in SWEEP_COLUMNS))
        except (TypeError, ValueError):
            raise Missing(f"{path}: a line that is not numbers: {line}")
    if not rows:
        raise Missing(f"{path} has no data line")
    return sorted(rows)


# ---- drawing

# The timed model's figures: compared against the bench's own transistor run, or the model alone (its timing from
# the bench's block decks). A model figure not listed here ends the table with an error rather than take the
# transistors' view.
MODEL_FIGURES = {"wakeup.model_error_pct": "against", "wakeup.model_bits_agree_pct": "against",
                 "hd.model_agree_pct": "against", "wake_count.model_count_short": "alone",
                 "wake_count.model_wake_ns": "alone"}


def row_view(figure, bench_view):
    """The view a row's figure comes from: the bench's netlist, or the timed model's for a model figure."""
    if not figure.split(".", 1)[-1].startswith("model_"):
        return bench_view
    kind = MODEL_FIGURES.get(figure)
    if kind is None:
        raise Missing(f"figure {figure}: a model figure whose view (against the transistors or alone) is not listed")
    if kind == "alone":
        return f"model, its timing from block decks on the {bench_view}" if bench_view else "model"
    return f"model against the {bench_view}" if bench_view else "model against transistors"


def limit_text(spec):
    lo, hi = spec["min"], spec["max"]
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f"at least {lo:g}"
    if hi is not None:
        return f"at most {hi:g}"
    return "none"


def corner_label(corner):
    return f"{corner['name']}\n{corner['vdd']:g} V\n{corner['temp']:g} °C"


def footnote(fig, label, view, extra="", source="the run's own outputs"):
    text = f"{label}; {view}. Generated by scripts/plots.py from {source}.{extra}"
    fig.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)


def save(fig, path, label):
    fig.savefig(path, dpi=DPI, metadata={"Description": f"Generated by scripts/plots.py from {label}; do not edit"})
    import matplotlib.pyplot as plt
    plt.close(fig)
    print(f"plots: wrote {path} ({os.path.getsize(path) / 1024:.1f} kB)")


def spread(values, width=0.07):
    """x offsets that set equal values side by side (a dot plot)."""
    seen, offsets = {}, []
    for value in values:
        k = seen.get(value, 0)
        seen[value] = k + 1
        offsets.append(k)
    counts = {v: seen[v] for v in seen}
    return [(k - (counts[v] - 1) / 2) * width for k, v in zip(offsets, values)]


def draw_hd(plt, data, label, path):
    samples, spec = data["samples"], data["spec"]
    bit = 100 / 128
    edges = [bit * (4 * k + 2) for k in range(0, 32)]
    lo = max(e for e in edges if e <= min(samples + [spec["min"] or 100]) - 1)
    hi = min(e for e in edges if e >= max(samples + [spec["max"] or 0]) + 1)
    bins = [e for e in edges if lo <= e <= hi]
    mean = sum(samples) / len(samples)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.hist(samples, bins=bins, color="#4c72b0", edgecolor="white")
    first = True
    for value in (spec["min"], spec["max"]):
        if value is not None:
            ax.axvline(value, color="#c44e52", ls="--", lw=1,
                       label=f"limit on the mean, {limit_text(spec)} %" if first else None)
            first = False
    ax.axvline(mean, color="black", lw=1.2, label=f"mean {mean:.1f} %")
    ax.set_ylim(0, ax.get_ylim()[1] * 1.25)
    ax.legend(fontsize=7, loc="upper left", frameon=False)
    ax.set_xlabel("inter-instance Hamming distance of one seed, % of 128 bits")
    ax.set_ylabel("seeds")
    ax.set_title(f"Inter-instance HD, {len(samples)} seeds, tt (hd bench)", fontsize=9)
    ax.yaxis.get_major_locator().set_params(integer=True)
    fig.subplots_adjust(bottom=0.24, top=0.9)
    footnote(fig, label, data["view"])
    save(fig, path, label)


def draw_flips(plt, data, label, path):
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for x, (name, text) in enumerate(BER_CONDITIONS):
        values = data["per"][name]
        offsets = spread(values)
        ax.scatter([x + o for o in offsets], values, s=14, color="#4c72b0", zorder=3)
        mean = sum(values) / len(values)
        ax.plot([x - 0.3, x + 0.3], [mean, mean], color="black", lw=1.2)
        ax.text(x + 0.32, mean, f"mean {mean:.1f} %", fontsize=7, va="center")
    spec, stretch = data["spec"], data["stretch"]
    ax.axhline(spec["max"], color="#c44e52", ls="--", lw=1)
    ax.text(1.45, spec["max"], f"limit on the mean {spec['max']:g} %", fontsize=7, color="#c44e52", ha="right", va="bottom")
    ax.axhline(stretch["max"], color="#dd8452", ls=":", lw=1)
    ax.text(1.45, stretch["max"], f"stretch {stretch['max']:g} %", fontsize=7, color="#dd8452", ha="right", va="bottom")
    ax.set_xticks(range(len(BER_CONDITIONS)), [text for _, text in BER_CONDITIONS], fontsize=8)
    ax.set_xlim(-0.5, 1.5)
    ax.set_ylim(-1, max(spec["max"], max(max(v) for v in data["per"].values())) + 2)
    ax.set_ylabel("bits flipped against the golden, %")
    ax.set_title(f"Flips against 1.2 V, 27 °C, {data['n']} seeds x 16 bits, tt (ber bench)", fontsize=9)
    fig.subplots_adjust(bottom=0.27, top=0.9)
    footnote(fig, label, data["view"], " Thermal noise not simulated.")
    save(fig, path, label)


def per_corner(ax, corners, found, figure, marker="o", color="#4c72b0", name=None, shift=0.0):
    order = list(corners)
    for k, ((corner, sample), values) in enumerate(found.items()):
        x = order.index(corner) + shift + (0.08 * ((sample or 1) - 1.5) if sample else 0)
        ax.scatter(x, values[figure], marker=marker, s=16, color=color, zorder=3,
                   label=name if k == 0 else None)
    ax.set_xticks(range(len(order)), [corner_label(corners[c]) for c in order], fontsize=6.5)
    ax.set_xlim(-0.5, len(order) - 0.5)


def draw_wakeup(plt, data, label, path):
    corners, found = data["corners"], data["found"]
    fig, axes = plt.subplots(1, 3, figsize=FIGSIZE)
    ax = axes[0]
    per_corner(ax, corners, found, "wake_ns")
    limit = data["latency"]["max"]
    ax.axhline(limit, color="#c44e52", ls="--", lw=1)
    ax.text(len(corners) - 0.6, limit, f"limit {limit:g} ns", fontsize=7, color="#c44e52", ha="right", va="bottom")
    low, top = min(v["wake_ns"] for v in found.values()), max(v["wake_ns"] for v in found.values())
    ax.text((len(corners) - 1) / 2, top + 8, f"{low:.2f} to {top:.2f} ns", fontsize=7, ha="center", va="bottom")
    ax.set_ylim(0, limit * 1.12)
    ax.set_title("pd falling to valid, ns", fontsize=8)
    ax = axes[1]
    per_corner(ax, corners, found, "vddv_ramp_ns", name="vddv ramp (sleep to 95 %)")
    per_corner(ax, corners, found, "wake_margin_ns", marker="s", color="#55a868",
               name="margin (95 % to first wordline)")
    limit = data["margin"]["min"]
    ax.axhline(limit, color="#c44e52", ls="--", lw=1)
    ax.text(len(corners) - 0.6, limit, f"margin at least {limit:g}", fontsize=6.5, color="#c44e52", ha="right",
            va="bottom")
    ax.set_ylim(0, max(v["wake_margin_ns"] for v in found.values()) * 1.35)
    ax.legend(fontsize=6, loc="upper left", frameon=False)
    ax.set_title("vddv ramp and wake-up margin, ns", fontsize=8)
    ax = axes[2]
    per_corner(ax, corners, found, "pj_per_bit")
    spec = data["energy"]
    x = [list(corners).index(c) for c in spec["corners"]]
    for k in x:
        ax.plot([k - 0.35, k + 0.35], [spec["max"]] * 2, color="#c44e52", ls="--", lw=1)
    ax.text(x[0] + 0.4, spec["max"], f"limit {spec['max']:g}\n({', '.join(spec['corners'])})", fontsize=6.5,
            color="#c44e52", va="center")
    ax.set_ylim(0, max(v["pj_per_bit"] for v in found.values()) * 1.2)
    ax.set_title("energy per bit, 2-row challenge, pJ", fontsize=8)
    for ax in axes:
        ax.tick_params(labelsize=7)
    fig.suptitle("Wake-up, 200 MHz, 2-row challenge, 2 samples a corner (wakeup bench)", fontsize=9)
    fig.subplots_adjust(left=0.07, right=0.98, bottom=0.3, top=0.84, wspace=0.3)
    footnote(fig, label, data["view"])
    save(fig, path, label)


def draw_wordline(plt, data, label, path):
    corners = data["corners"]
    fig, axes = plt.subplots(1, 3, figsize=FIGSIZE)
    order = list(corners)
    ax = axes[0]
    xs = [order.index(c) for c, _ in data["skew"]]
    ax.bar(xs, [v["sensitivity_mv_per_ps"] for v in data["skew"].values()], width=0.5, color="#4c72b0")
    ax.set_xticks(range(len(order)), [corner_label(corners[c]) for c in order], fontsize=6.5)
    ax.axhline(0, color="black", lw=0.6)
    ax.set_title("balance point per ps of skew, mV/ps\n(nominal; wordline_skew)", fontsize=8)
    ax = axes[1]
    per_corner(ax, corners, data["decoder"], "pair_skew_sigma_ps")
    ax.set_ylim(0, max(v["pair_skew_sigma_ps"] for v in data["decoder"].values()) * 1.3)
    ax.set_title("row-pair skew sigma, ps\n(decoder_skew, per sample)", fontsize=8)
    ax = axes[2]
    per_corner(ax, corners, data["flips"], "flips_pct_10")
    columns = {int(v["columns"]) for v in data["flips"].values()}
    ax.set_ylim(-3, max(50, max(v["flips_pct_10"] for v in data["flips"].values()) * 1.2))
    ax.set_title(f"columns moved by 10 ps, % of {'/'.join(map(str, sorted(columns)))}\n"
                 "(wordline_skew_flips, per sample)", fontsize=8)
    for ax in axes:
        ax.tick_params(labelsize=7)
    fig.suptitle("Wordline-order sensitivity per corner (printed, no limit)", fontsize=9)
    fig.subplots_adjust(left=0.07, right=0.98, bottom=0.3, top=0.8, wspace=0.3)
    views = data["views"]
    if len(set(views.values())) == 1:
        view = next(iter(views.values()))
    else:
        view = "; ".join(f"{bench}: {text}" for bench, text in views.items())
    footnote(fig, label, view)
    save(fig, path, label)


def draw_sweep(plt, rows, source, path):
    fig, ax = plt.subplots(figsize=(6, 3.5))
    lengths = [r[0] for r in rows]
    ax.plot(lengths, [r[1] for r in rows], "o-", color="#4c72b0", label="Hamming distance, %")
    ax.plot(lengths, [r[2] for r in rows], "s-", color="#dd8452", label="flips, %")
    ax.set_xticks(sorted(set(lengths)))
    ax.set_xlabel("challenge length, rows")
    ax.set_ylabel("%")
    ax.legend(fontsize=7, frameon=False)
    ax.set_title("Sequence-length sweep (timed model)", fontsize=9)
    fig.subplots_adjust(bottom=0.22, top=0.9)
    footnote(fig, "timed SystemVerilog model", "model", source=source)
    save(fig, path, f"the timed model's {source}")


# ---- the per-corner table

def fmt(value, digits=4):
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def fmt_range(low, high):
    """'low to high' at one number of decimals, enough that the two differ."""
    import math
    size = max(abs(low), abs(high))
    decimals = max(0, 3 - math.floor(math.log10(size))) if size else 0
    if low == int(low) and high == int(high):
        decimals = 0
    for extra in range(4):
        a, b = f"{low:.{decimals + extra}f}", f"{high:.{decimals + extra}f}"
        if a != b:
            break
    return f"{a} to {b}"


def print_table(run, label):
    order = list(run.corners)
    folder = os.path.relpath(run.folder, run.root) if run.root else run.folder
    print(f"<!-- generated by scripts/plots.py --table from {folder} of the {label}; do not edit -->")
    print("| row | limit | unit | " + " | ".join(order) + " | bench, view | status |")
    print("|---|---|---|" + "---|" * len(order) + "---|---|")
    for row in run.rows:
        values = run.values.get(row["name"], [])
        cells = {c: [] for c in order}
        note = {}
        for w, value, _, _ in values:
            corner = w.split(",")[0].split()[0]
            if corner in cells:
                cells[corner].append(value)
                match = re.search(r"mean of (\d+)", w)
                if match:
                    note[corner] = f" (mean of {match.group(1)})"
        text = []
        for corner in order:
            got = cells[corner]
            if not got:
                text.append("")
            elif min(got) == max(got):
                text.append(fmt(got[0]) + note.get(corner, ""))
            else:
                text.append(fmt_range(min(got), max(got)))
        bench = row["figure"].split(".")[0]
        try:
            view = run.view(bench) if values else ""
        except Missing:
            view = ""
        view = view.replace("transistors, knotrow_column extracted (capacitance only), other blocks schematic",
                            "extracted column")
        view = row_view(row["figure"], view)
        status = run.table[row["name"]]
        status = re.sub(r" on the (schematic|extracted layout|layout)", "", status)
        limit = limit_text(row)
        if row["stretch"]:
            limit = "none (printed)" if limit == "none" else f"{limit} (stretch)"
        print(f"| {row['name']} | {limit} | {row['unit']} | " + " | ".join(text) + f" | {bench}, {view or '-'} | {status} |")


# ---- the electrical characteristics

def characteristic(row, values, typical="tt"):
    """(least, typical, greatest, corners, samples a corner) of one row over its values [(where, value, ...)]: the
    typical is the value at the typical corner, or its samples' mean; None where the row has no value there."""
    if not values:
        raise Missing(f"row {row['name']}: no value in the run")
    found, order = {}, []
    for where, value, *_ in values:
        corner = where.split(",")[0].split()[0]
        if corner not in found:
            order.append(corner)
        found.setdefault(corner, []).append(value)
    every = [value for corner in order for value in found[corner]]
    typ = found.get(typical)
    return (min(every), sum(typ) / len(typ) if typ else None, max(every), order,
            max(len(found[corner]) for corner in order))


def characteristics_lines(run_rows, values, views, label, folder):
    """The Markdown table of the rows with a unit; views {row name: view text}."""
    lines = [f"<!-- generated by scripts/plots.py --characteristics from {folder} of the {label}; do not edit -->",
             "| parameter (row) | min | typ (tt) | max | unit | limit | conditions | view |",
             "|---|---|---|---|---|---|---|---|"]
    for row in run_rows:
        if not row["unit"]:
            continue
        low, typ, high, corners, samples = characteristic(row, values.get(row["name"], []))
        where = ", ".join(corners) + (f"; {samples} samples a corner" if samples > 1 else "")
        if row["statistic"]:
            where += f"; the {row['statistic']} of the samples"
        limit = limit_text(row)
        if row["stretch"]:
            limit = "none (printed)" if limit == "none" else f"{limit} (aim)"
        lines.append(f"| {row['name']} | {fmt(low)} | {'-' if typ is None else fmt(typ)} | {fmt(high)} | {row['unit']} "
                     f"| {limit} | {where} | {views.get(row['name']) or '-'} |")
    return lines


def print_characteristics(run, label):
    folder = os.path.relpath(run.folder, run.root) if run.root else run.folder
    views = {}
    for row in run.rows:
        if row["unit"] and run.values.get(row["name"]):
            bench = row["figure"].split(".")[0]
            try:
                view = run.view(bench)
            except Missing:
                view = ""
            views[row["name"]] = f"{bench}, {row_view(row['figure'], view)}"
    # the controller's flow and logic benches simulate no transistors: their slacks belong to the timing tables
    rows = [row for row in run.rows if not views.get(row["name"], "").split(", ", 1)[-1].startswith("logic simulation")]
    print("\n".join(characteristics_lines(rows, run.values, views, label, folder)))


# ---- main

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("run", nargs="?", default="build/signoff/knotrow", help="the sign-off run folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    parser.add_argument("--label", help='the run, as the plots name it, e.g. "CI run of commit 5638b52"')
    parser.add_argument("--config", help="the run's configuration (default signoff/NAME.toml of its work tree)")
    parser.add_argument("--sweep", default="build/model/sequence_sweep.csv",
                        help="the timed model's sequence-length sweep (optional)")
    parser.add_argument("--table", action="store_true", help="print the per-corner Markdown table and stop")
    parser.add_argument("--characteristics", action="store_true",
                        help="print the electrical characteristics (least, typical, greatest) and stop")
    parser.add_argument("--wordline", default=WORDLINE_RUN, help=f"the wordline-order benches' run (default {WORDLINE_RUN})")
    parser.add_argument("--wordline-label", help="that run, as its plot names it (default from its work tree)")
    args = parser.parse_args(argv)
    try:
        run = Run(args.run, args.config)
        label = args.label or derive_label(run)
        if args.table:
            print_table(run, label)
            return 0
        if args.characteristics:
            print_characteristics(run, label)
            return 0
        wordline = Run(args.wordline, WORDLINE_CONFIG, WORDLINE_ROWS)
        labels = {name: label for name in PLOTS}
        if not args.wordline_label and not os.path.isfile(os.path.join(wordline.folder, "report.json")):
            raise Missing(f"{wordline.folder} is a signoff sim run with no record of its inputs: give --wordline-label "
                          "(make plots WORDLINE_LABEL=...)")
        labels["knotrow_wordline_order.png"] = args.wordline_label or derive_label(wordline)
        data = {"knotrow_hd.png": hd_data(run), "knotrow_flips.png": flips_data(run),
                "knotrow_wakeup.png": wakeup_data(run), "knotrow_wordline_order.png": wordline_data(wordline)}
        sweep = sweep_data(args.sweep)
    except Missing as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(args.out, exist_ok=True)
    draw = {"knotrow_hd.png": draw_hd, "knotrow_flips.png": draw_flips, "knotrow_wakeup.png": draw_wakeup,
            "knotrow_wordline_order.png": draw_wordline}
    for name in PLOTS:
        draw[name](plt, data[name], labels[name], os.path.join(args.out, name))
    if sweep is None:
        print(f"plots: {args.sweep} is absent: the sequence-length sweep is not run (the timed model is not built); "
              f"{SWEEP_PLOT} not drawn")
    else:
        draw_sweep(plt, sweep, args.sweep, os.path.join(args.out, SWEEP_PLOT))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
