"""The short's drive as a lever on sequence dependence (make drive-study): benches/sequence_drive.sp on netlists that
differ from the project's in one thing each, 8 seeds at tt, the same mismatch draws wherever the option adds no device
ahead of the array; writes build/drive/study.md (generated) and each option's netlists and runs under build/drive/."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import statistics_measure as sm  # noqa: E402
from knotrow_measure import Garbled  # noqa: E402
from statistics_plan import COLUMNS, DRIVE_TRIPLES, PLANS  # noqa: E402

SAMPLES = 8
BENCH = "sequence_drive"
DRIVER_P = "vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u"
DRIVER_N = "vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u"
# the shared rail's feeds: the wide one off while en_b is high (a short), beside it what feeds the short alone
FEED_WIDE = "Xfeed_full vwl en_b vddv vddv sg13_lv_pmos w=48u l=0.13u ng=24 ad=2.04p as=2.04p pd=28.08u ps=28.08u"
FEEDS = {"feed_1u": "Xfeed_short vwl vss vddv vddv sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
         "follower": "Xfeed_short vddv vddv vwl vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
OPTIONS = {
    "base": "the decoder as drawn: 8/4 um driver on vddv",
    "driver_2_1": "every row's driver at 2/1 um",
    "decoder_no_mismatch": "the decoder's devices with mm_ok=0 (the kit then draws nothing for them: the array's draws move)",
    "header": "the core behind its header and 1.0 pF decap (vddv dips in the short), the header placed last",
    "feed_1u": "the drivers' PMOS on a shared rail: a 48 um PMOS feeds it but in a short, a 1/0.13 um PMOS always",
    "follower": "the shared rail fed in a short by a 2/0.13 um NMOS follower from vddv (a wordline under vddv)",
    "cell_pg20": "the drawn column's extraction with the cells' access devices at 0.20 um and pull-downs at 0.40 um",
}


class Failed(Exception):
    pass


def driver_2_1(decoder):
    text, n = re.subn(rf"^(Xr\d+_drv_p wl_\d+ wl_b_\d+) {re.escape(DRIVER_P)}$",
                      r"\1 vddv vddv sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u", decoder, flags=re.M)
    text, m = re.subn(rf"^(Xr\d+_drv_n wl_\d+ wl_b_\d+) {re.escape(DRIVER_N)}$",
                      r"\1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u", text, flags=re.M)
    if (n, m) != (16, 16):
        raise Failed(f"the decoder has {n} and {m} of the 16 row drivers expected")
    return text


def no_mismatch(decoder):
    text, n = re.subn(r"^(X\S+ .* sg13_lv_[np]mos .*)$", r"\1 mm_ok=0", decoder, flags=re.M)
    if n < 300:
        raise Failed(f"only {n} devices in the decoder")
    return text


def shared_rail(decoder, core, feed):
    """The drivers' PMOS sources on vwl, a decoder port; the feed its own subcircuit, placed last in the core so that
    no draw ahead of the array moves."""
    text, n = re.subn(rf"^(Xr\d+_drv_p wl_\d+ wl_b_\d+) {re.escape(DRIVER_P)}$",
                      r"\1 vwl vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u", decoder, flags=re.M)
    if n != 16 or "+ vddv vss\n" not in text:
        raise Failed(f"the decoder has {n} of the 16 row drivers expected, or no port line ending in vddv vss")
    text = text.replace("+ vddv vss\n", "+ vwl vddv vss\n", 1)
    old = "wl_15 vddv vss knotrow_decoder"
    if core.count(old) != 1 or core.count(".ends knotrow_core") != 1:
        raise Failed("the core's decoder instance or end not found once")
    core = core.replace(old, "wl_15 vwl vddv vss knotrow_decoder").replace(
        ".ends knotrow_core", "XWLF en_b vwl vddv vss knotrow_wl_feed\n.ends knotrow_core")
    # in the core's file, which the deck includes (signoff takes the decoder's subcircuit alone from its file)
    core += "\n".join(["", ".subckt knotrow_wl_feed en_b vwl vddv vss", FEED_WIDE, feed, ".ends knotrow_wl_feed", ""])
    return text, core


def behind_header(deck):
    """The core on vddv from its header (awake, sleep low) and decap; the header last in the deck; vddv's low point in
    each condition printed."""
    if deck.count(" vdd 0 knotrow_core") != 1 or deck.count("\nrun\n") != 1:
        raise Failed("the deck's core instance or run line not found once")
    deck = deck.replace(" vdd 0 knotrow_core", " vddv 0 knotrow_core")
    deck = deck.replace(".include ../cells/knotrow_core.spice",
                        ".include ../cells/knotrow_core.spice\n.include ../cells/knotrow_header.spice")
    deck = deck.replace(".option noopiter", "xhdr 0 vdd vddv 0 knotrow_header\n.option noopiter")
    deck = deck.replace("\nrun\n", "\nsave v(vddv)\nrun\n")
    lines, k = [], 0
    for line in deck.splitlines():
        lines.append(line)
        if line.startswith("let half = "):
            lines.append(f"meas tran vddv_min_{k} min v(vddv) from=5n")
            k += 1
    return "\n".join(lines) + "\n"


def widen_cells(column, access=0.20, pull_down=0.40, columns=1):
    """The extracted column's cell devices widened (or the drawn array's, flat, with columns = 16: its nets named
    xcol<c>_xc<r>_q): access devices (a bitline terminal, 0.15 um) and pull-downs (a cell node gate, a vss terminal,
    0.30 um); junction areas scaled with the width, perimeters by twice its change."""
    out, counts = [], {"access": 0, "pull_down": 0}
    cell_net = re.compile(r"(?:xcol\d+_)?(?:xc\d+_q|xdum_)")
    bitline = re.compile(r"(?:xcol\d+_)?blb?$")
    pattern = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos ad=(\S+) pd=(\S+)u as=(\S+) ps=(\S+)u "
                         r"w=(\S+)u l=0\.13u(.*)$")
    for line in column.splitlines():
        m = pattern.match(line)
        if m:
            name, d, g, s, b, ad, pd, as_, ps, w, rest = m.groups()
            in_cell = any(cell_net.match(node) for node in (d, g, s))
            new = None
            if in_cell and w == "0.3" and cell_net.match(g) and "vss" in (d, s):
                new, kind = pull_down, "pull_down"
            elif in_cell and w == "0.15" and any(bitline.match(node) for node in (d, s)):
                new, kind = access, "access"
            if new is not None:
                counts[kind] += 1
                scale = new / float(w)

                def area(value):
                    number = float(value[:-1]) * {"f": 1e-15, "p": 1e-12}[value[-1]]
                    return f"{number * scale * 1e12:.5g}p"

                def perimeter(value):
                    return f"{float(value) + 2 * (new - float(w)):.4g}u"
                line = (f"{name} {d} {g} {s} {b} sg13_lv_nmos ad={area(ad)} pd={perimeter(pd)} as={area(as_)} "
                        f"ps={perimeter(ps)} w={new}u l=0.13u{rest}")
        out.append(line)
    if counts != {"access": 34 * columns, "pull_down": 34 * columns}:
        raise Failed(f"widened {counts}, not the 17 cells' 34 and 34 a column (16 cells and the dummy row's) in "
                     f"{columns} column(s)")
    return "\n".join(out) + "\n"


def extracted(run_folder, cell="knotrow_array"):
    text = (run_folder / "cells.spice").read_text()
    start, end = text.find(f".subckt {cell} "), text.find(f".ends {cell}")
    if start < 0 or end < 0:
        raise Failed(f"no extracted {cell} in {run_folder / 'cells.spice'}")
    return text[start:end + len(f".ends {cell}")]


def configuration(option, folder):
    """The project's configuration with the option's decoder or column and the one bench."""
    text = (ROOT / "signoff/knotrow.toml").read_text()
    text = text[:text.index("[[bench]]")]
    drawn = 'name = "knotrow_array"\nlayout = "build/layout/knotrow_array.mag"'
    if drawn not in text:
        raise Failed("signoff/knotrow.toml names the drawn array otherwise")
    rel = folder.relative_to(ROOT)
    if option == "cell_pg20":
        text = text.replace(drawn, f'name = "knotrow_array"\nschematic = "{rel}/cells/knotrow_array.spice"\nlayout = ""')
    text += f'\n[[cell]]\nname = "knotrow_decoder"\nschematic = "{rel}/cells/knotrow_decoder.spice"\n'
    text += (f'\n[[bench]]\nname = "{BENCH}"\ndeck = "{rel}/benches/{BENCH}.sp"\n'
             f'post = "python3 benches/statistics_measure.py {BENCH}"\nminutes = 60\n')
    return text


def prepare(option, out):
    """build/drive/OPTION: cells/ (the project's, with the option's changes), benches/sequence_drive.sp, run.toml."""
    folder = out / option
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    cells = {f.name: f.read_text() for f in (ROOT / "cells").glob("*.spice")}
    deck = (ROOT / f"benches/{BENCH}.sp").read_text()
    decoder, core = cells["knotrow_decoder.spice"], cells["knotrow_core.spice"]
    if option == "driver_2_1":
        decoder = driver_2_1(decoder)
    elif option == "decoder_no_mismatch":
        decoder = no_mismatch(decoder)
    elif option in FEEDS:
        decoder, core = shared_rail(decoder, core, FEEDS[option])
    elif option == "header":
        deck = behind_header(deck)
    elif option == "cell_pg20":
        base_run = out / "base" / "r8" / "spec" / BENCH / "tt_sample_1"
        cells["knotrow_array.spice"] = ("* the drawn array's extraction (from the base option's run), the cells' access "
                                        "and pull-down devices widened\n" + widen_cells(extracted(base_run), columns=16))
    elif option != "base":
        raise Failed(f"no option {option}")
    cells["knotrow_decoder.spice"], cells["knotrow_core.spice"] = decoder, core
    for name, text in cells.items():
        (folder / "cells" / name).write_text(text)
    (folder / "benches" / f"{BENCH}.sp").write_text(deck)
    (folder / "run.toml").write_text(configuration(option, folder))
    return folder


def simulate(folder, cores):
    runs = folder / "r8"
    command = ["signoff", "sim", str(folder.relative_to(ROOT) / "run.toml"), BENCH, "--corner", "tt", "-j", str(cores),
               "--samples", str(SAMPLES), "--out", str(runs.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return runs


def sample_figures(runs):
    """{sample: figures or the reason it has none}."""
    found = {}
    for s in range(1, SAMPLES + 1):
        log = runs / "spec" / BENCH / f"tt_sample_{s}" / "run.log"
        try:
            found[s] = sm.sequence_drive_figures(sm.Log(log.read_text()))
        except (OSError, Garbled) as error:
            found[s] = str(error)
    return found


def step_bits(runs, sample):
    """Every step's row-a bits of the four nominal conditions, or None."""
    log = runs / "spec" / BENCH / f"tt_sample_{sample}" / "run.log"
    try:
        parsed = sm.Log(log.read_text())
        return [b for c in PLANS[BENCH][1][:4] for step in sm.run_condition(parsed, c, 0, f"{c.name}_")[1] for b in step.a]
    except (OSError, Garbled):
        return None


def wilson(k, n, z=1.96):
    p = k / n
    centre = (p + z * z / (2 * n)) / (1 + z * z / n)
    half = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / (1 + z * z / n)
    return 100 * (centre - half), 100 * (centre + half)


def pooled(found):
    """Pooled figures over the samples that have them: (samples, reversed bits, bits, same-value shorts, shorts,
    first-risen mean, flips cold, flips hot, unequal columns, least split mV, largest skew ps)."""
    good = [f for f in found.values() if isinstance(f, dict)]
    if not good:
        return None
    bits = 2 * len(DRIVE_TRIPLES) * COLUMNS                          # reversal pairs a sample, both data states
    shorts = 2 * len(DRIVE_TRIPLES) * COLUMNS                        # first shorts a sample, both orders
    reversed_bits = round(sum(f["reversed_len3_pct"] for f in good) * bits / 100)
    same = round(sum(f["same_value_pct"] for f in good) * shorts / 100)
    mean = lambda key: sum(f[key] for f in good) / len(good)  # noqa: E731
    return (len(good), reversed_bits, bits * len(good), same, shorts * len(good), mean("first_risen_pct"),
            mean("flips_low_cold_pct"), mean("flips_high_hot_pct"), sum(f["unequal_columns"] for f in good),
            min(f["split_min_mv"] for f in good), max(f["wordline_skew_max_ps"] for f in good))


def report(out, options):
    lines = ["# The short's drive: the study", "",
             f"Generated by scripts/drive_study.py (make drive-study): benches/{BENCH}.sp at tt, {SAMPLES} seeds an "
             "option, schematic decoder and the drawn column's extraction unless the option says; transistors.", "",
             "| option | what differs | samples | reversed HD % [95 %] | r: same value % | first-risen % | flips 1.08 V -20 C % "
             "| flips 1.32 V 85 C % | unequal | least split mV | largest skew ps | step bits moved against base % |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    base_runs = out / "base" / "r8"
    notes, empty = [], []
    for option in options:
        runs = out / option / "r8"
        found = sample_figures(runs)
        p = pooled(found)
        for s, f in found.items():
            if not isinstance(f, dict):
                notes.append(f"- {option}, sample {s}: no figures ({f})")
        moved = total = 0
        for s in range(1, SAMPLES + 1):
            a, b = step_bits(base_runs, s), step_bits(runs, s)
            if a is not None and b is not None:
                moved += sum(x != y for x, y in zip(a, b))
                total += len(a)
        moved_text = f"{100 * moved / total:.1f}" if total else "-"
        if p is None:
            empty.append(option)
            lines.append(f"| {option} | {OPTIONS[option]} | 0 | - | - | - | - | - | - | - | - | {moved_text} |")
            continue
        n, k, bits, same, shorts, first, cold, hot, unequal, split, skew = p
        low, high = wilson(k, bits)
        lines.append(f"| {option} | {OPTIONS[option]} | {n} | {100 * k / bits:.1f} [{low:.1f}, {high:.1f}] | "
                     f"{100 * same / shorts:.1f} | {first:.1f} | {cold:.2f} | {hot:.2f} | {unequal} | {split:.0f} | "
                     f"{skew:.2f} | {moved_text} |")
    lines += ["", "Reversed HD: (a,b,c) against (c,b,a) in chal_mode 1 over the triples "
              f"{', '.join(str(t) for t in DRIVE_TRIPLES)}, from the checkerboard and with the challenges' rows on the "
              "other background (64 bits a sample). r: the challenges' first shorts that end on the same value in both "
              "data states. Flips: each forward step's bits against the nominal forward run's. Step bits moved: the "
              "share of the nominal conditions' step bits that differ from the base option's on the same seed (a few "
              "per cent where the draws are the same; near 50 % where they moved)."]
    if notes:
        lines += ["", "Samples without figures:"] + notes
    (out / "study.md").write_text("\n".join(lines) + "\n")
    return out / "study.md", empty


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("options", nargs="*", default=list(OPTIONS))
    parser.add_argument("--out", default="build/drive")
    parser.add_argument("-j", type=int, default=8)
    parser.add_argument("--report-only", action="store_true", help="write the table from the runs in --out")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    try:
        for option in args.options:
            if option not in OPTIONS:
                raise Failed(f"no option {option}; the options are {', '.join(OPTIONS)}")
        if not args.report_only:
            for option in args.options:
                simulate(prepare(option, out), args.j)
        path, empty = report(out, args.options)
        print(path.read_text())
        if empty:
            raise Failed(f"no figures for {', '.join(empty)} (see {path})")
    except (Failed, OSError) as error:
        print(f"drive_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
