"""The timed model's sweeps on the parameters that a sign-off run's wake-up bench made (make model-sweeps).

For each corner and sample of RUN/spec/wakeup/ it reads params.txt (the block decks' figures at that corner, the
per-cell strengths of that sample's draw) and runs model/sweep_tb.sv in Icarus on fixed-seed challenge sets, each in
chal_mode 0 and 1 (doc/sequence_mode.md; at length 2 the modes are one challenge, checked and reported once):
  - per length 2 to 5, CHALLENGES random valid challenges (both backgrounds): the inter-instance Hamming distance
    (sample 1 against sample 2 at tt), the flips of each other corner against tt on the same sample (the same seed
    draws the same mismatch), and the share of response bits that the simple rule 'the first row's background
    value' predicts;
  - every valid challenge of lengths 2 and 3 on tt sample 1: how many distinct responses they give, and how many
    length-3 challenges answer as their reversal (a, b, c) and (c, b, a).
Writes OUT/sequence_sweep.csv (length, hd_pct, flips_pct; mode 0) and OUT/model_sweeps.md (generated; every figure
from the model, with the run it took its parameters from). Majority-voted error rates need a noise term that the
model does not have; they are not computed, and the report says so.
"""

import argparse
import csv
import itertools
import random
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sweep_tb.sv", ROOT / "model" / "knotrow_macro.sv", ROOT / "model" / "knotrow_macro_model.sv"] + \
          [ROOT / "rtl" / f"knotrow_{name}.sv" for name in ("wake_switch", "domain_drivers", "ctrl_wake", "ctrl_gated",
                                                              "ctrl_std", "ctrl")]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]


class Failed(Exception):
    pass


def word(rows):
    return sum(row << (4 * k) for k, row in enumerate(rows))


def random_challenges(length, count, seed):
    """count valid challenges of the length: distinct rows, rows 0 and 1 of opposite parity, random background."""
    draw = random.Random(seed)
    found = []
    while len(found) < count:
        rows = [draw.randrange(16)]
        rows.append(draw.choice([r for r in range(16) if r % 2 != rows[0] % 2]))
        rows += draw.sample([r for r in range(16) if r not in rows], length - 2)
        found.append((draw.randrange(2), rows))
    return found


def all_challenges(length):
    for first in range(16):
        for second in range(16):
            if second % 2 == first % 2:
                continue
            for rest in itertools.permutations([r for r in range(16) if r not in (first, second)], length - 2):
                for bg in (0, 1):
                    yield bg, [first, second, *rest]


def reversal_pairs(challenges):
    """[(challenge, its reversal)] among (bg, rows) challenges of length 3, both valid, each pair once."""
    found = {(bg, tuple(rows)) for bg, rows in challenges}
    pairs = [((bg, tuple(rows)), (bg, tuple(reversed(rows)))) for bg, rows in sorted(found)
             if len(rows) == 3 and rows[0] < rows[2] and (bg, tuple(reversed(rows))) in found]
    if not pairs:
        raise Failed("no challenge and its reversal among the challenges")
    return pairs


def reversal_figures(index, pairs):
    """(pairs answering alike, % of response bits that differ between a challenge and its reversal)."""
    alike = sum(index[x] == index[y] for x, y in pairs)
    return alike, 100 * sum(distance(index[x], index[y]) for x, y in pairs) / (16 * len(pairs))


def listing_lines(challenges):
    """sweep_tb's challenge file: a line 'BACKGROUND LENGTH ROWS MODE' for each (bg, rows) or (bg, rows, mode) tuple,
    mode 0 where it is not given."""
    lines = []
    for challenge in challenges:
        if len(challenge) not in (2, 3):
            raise Failed(f"challenge {challenge!r}: not (bg, rows) or (bg, rows, mode)")
        bg, rows, mode = (*challenge, 0)[:3]
        if bg not in (0, 1) or mode not in (0, 1):
            raise Failed(f"challenge {challenge!r}: background and mode take 0 or 1")
        lines.append(f"{bg} {len(rows)} {word(rows):05x} {mode}\n")
    return "".join(lines)


def run(params, challenges, work, name):
    """[response] of the model on params for the challenges, (bg, rows) or (bg, rows, mode) tuples."""
    work.mkdir(parents=True, exist_ok=True)
    listing = work / f"{name}.txt"
    listing.write_text(listing_lines(challenges))
    vvp = work / "sweep.vvp"
    # compiled again when a source is newer: a bench left from before a format change would misread the listing
    if not vvp.exists() or vvp.stat().st_mtime < max(source.stat().st_mtime for source in SOURCES):
        done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], capture_output=True, text=True)
        if done.returncode != 0:
            raise Failed(f"iverilog: {done.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+challenges={listing}"], capture_output=True,
                          text=True)
    if done.returncode != 0 or "sweep done" not in done.stdout or "FATAL" in done.stdout:
        raise Failed(f"the model failed on {params} ({name}): {(done.stdout + done.stderr)[-300:]}")
    found = {}
    for index, value in re.findall(r"^response (\d+) (\S+)$", done.stdout, re.M):
        if value == "invalid" or "x" in value.lower():
            raise Failed(f"challenge {index} of {name} on {params}: response {value}")
        found[int(index)] = int(value, 16)
    if len(found) != len(challenges):
        raise Failed(f"{len(found)} responses for {len(challenges)} challenges ({name} on {params})")
    return [found[i] for i in range(len(challenges))]


# Majority votes (a noise term from benches/pair_noise.sp, .noise at the pair's balance: an estimate): the golden
# condition and the supply and temperature extremes of the specification, typical process
CONDITIONS = {"golden": (1.2, 27.0), "cold_low": (1.08, -20.0), "hot_high": (1.32, 85.0)}
VOTES = (1, 3, 5, 9)


def read_noise(path):
    """{condition: (white_mv, flicker_mv, window_ns)} from make pair-noise's file, one line a condition."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 4 or words[0] not in CONDITIONS or words[0] in found:
                raise ValueError
            white, flicker, window = (float(w) for w in words[1:])
            if not (white > 0 and flicker >= 0 and window > 0):
                raise ValueError
        except ValueError:
            raise Failed(f"{path}:{number}: not 'CONDITION WHITE_MV FLICKER_MV WINDOW_NS' with a known condition") from None
        found[words[0]] = (white, flicker, window)
    if set(found) != set(CONDITIONS):
        raise Failed(f"{path} holds {sorted(found)}, not {sorted(CONDITIONS)}")
    return found


def condition_weights(run_dir, work, condition):
    """The pair's weights at a condition (typical process, its supply and temperature): benches/model_pair.sp on
    the run's tt netlist, its header's temperature and supply set to the condition's."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    vdd, temp = CONDITIONS[condition]
    source = (run_dir / "spec" / "wakeup" / "tt_sample_1").resolve()
    header = source / "header.spice"
    text = header.read_text()
    if not re.search(r"^\.temp\s", text, re.M) or not re.search(r"^\.param vdd=", text, re.M):
        raise Failed(f"{header}: no .temp or .param vdd line to set")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
    folder = (work / f"pair_{condition}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(text)
    # the kit's .spiceinit loads its device models from $PDK_ROOT/$PDK
    os.environ["PDK"] = "ihp-sg13g2"
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if spiceinit.is_file():
        (folder / ".spiceinit").write_text(spiceinit.read_text())
    try:
        model_bench.write_deck(ROOT / "benches" / "model_pair.sp", source / "cells.spice", folder / "header.spice", folder)
        weights, _, _, _ = model_bench.pair_weights(model_bench.simulate(folder))
    except model_bench.Failed as error:
        raise Failed(f"pair deck at {condition}: {error}") from None
    return weights


def with_terms(params, weights=None, noise_mv=None, noise_seed=None, out=None):
    """params' text with its weight lines replaced, and a noise term added, written to out."""
    lines = [line for line in Path(params).read_text().splitlines()
             if not (weights and line.startswith("weight ")) and not line.startswith(("noise_mv", "noise_seed"))
             and line != "end"]
    if weights:
        lines += [f"weight {device} {move} {value:.6g}" for (device, move), value in weights.items()]
    if noise_mv:
        lines += [f"noise_mv {noise_mv:.6g}", f"noise_seed {noise_seed}"]
    Path(out).write_text("\n".join(lines + ["end"]) + "\n")
    return out


def read_terms(path):
    """(weights {(device, move): mV}, {(row, column): {device: [vt_mV, ln_factuo, ln_w, ln_l]}}, offset_mv,
    neighbour {pulls: mV}) of a model parameter file."""
    weights, devices, offset, neighbour = {}, {}, 0.0, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["weight"]:
            weights[(words[1], words[2])] = float(words[3])
        elif words[:1] == ["neighbour"]:
            neighbour[int(words[1])] = float(words[2])
        elif words[:1] == ["device"]:
            devices.setdefault((int(words[1]), int(words[2])), {})[words[3]] = [float(w) for w in words[4:8]]
        elif words[:1] == ["offset_mv"]:
            offset = float(words[1])
    if len(weights) != 24 or len(devices) != 256 or any(len(d) != 6 for d in devices.values()):
        raise Failed(f"{path}: {len(weights)} weights and {len(devices)} cells, 24 and 256 (six devices each) needed")
    if set(neighbour) != {1, 2}:
        raise Failed(f"{path}: neighbour lines for {sorted(neighbour)} pulls, 1 and 2 needed")
    return weights, devices, offset, neighbour


DEVICES = ("pg_q", "pd_q", "pu_q", "pg_qb", "pd_qb", "pu_qb")
MOVES = ("vt", "factuo", "w", "l")


def margins(weights, devices, offset, challenges, neighbour=None):
    """Each fight's margin in mV (positive: the pair ends 1), the model's equation, for length-2 challenges: the
    cell holding 1 (its devices as drawn) against the one holding 0 (mirrored: pg_q for pg_qb and so on), and the
    neighbour term ({pulls: mV}, none if not given): column c - 1's cells holding 1 pull the line beside c's bl,
    column c + 1's holding 0 the line beside its blb; beyond the array the dummy columns -1 and 16, whose cells hold
    the background's checkerboard as those columns would."""
    def strength(cell, holding):
        x = devices[cell]
        return sum(weights[(d, m)] * x[DEVICES[(k + (0 if holding else 3)) % 6]][j]
                   for k, d in enumerate(DEVICES) for j, m in enumerate(MOVES))
    term = {0: 0.0, **(neighbour or {1: 0.0, 2: 0.0})}
    found = []
    for bg, rows in challenges:
        a, b = rows[:2]
        held = lambda r, c: bg ^ (r & 1) ^ (c & 1)   # the background's checkerboard
        for c in range(16):
            qa = held(a, c)
            y, x = (a, b) if qa else (b, a)
            n_bl = held(a, c - 1) + held(b, c - 1)
            n_blb = 2 - held(a, c + 1) - held(b, c + 1)
            found.append(strength((y, c), 1) - strength((x, c), 0) + term[n_blb] - term[n_bl] + offset)
    return found


def expected_vote_rates(golden, read, sigma):
    """{votes: expected error in %}: each fight's reads err with p = Phi(-s m / sigma) (s the sign of its golden
    margin, m its margin at the condition), the majority of n independent reads with the binomial sum."""
    rates = {}
    for n in VOTES:
        total = 0.0
        for g, m in zip(golden, read):
            p = 0.5 * math.erfc((m if g > 0 else -m) / (sigma * math.sqrt(2)))
            total += sum(math.comb(n, k) * p ** k * (1 - p) ** (n - k) for k in range(n // 2 + 1, n + 1))
        rates[n] = 100 * total / len(golden)
    return rates


def vote_rates(reference, reads):
    """{votes: error rate in %}: the bits of the majority of the first n reads against the reference, n in VOTES."""
    rates = {}
    for n in VOTES:
        wrong = total = 0
        for k, ref in enumerate(reference):
            for c in range(16):
                ones = sum((read[k] >> c) & 1 for read in reads[:n])
                wrong += (ones > n // 2) != bool((ref >> c) & 1)
                total += 1
        rates[n] = 100 * wrong / total
    return rates


def distance(a, b):
    return bin(a ^ b).count("1")


def length_figures(challenges, answers):
    """(HD tt sample 1 against 2 in %, {corner: flips against tt in %}, % of response bits the first row's background
    predicts) of answers {(corner, sample): [response]} to challenges [(bg, rows)]."""
    wanted = [(corner, s) for corner in CORNERS for s in (1, 2)]
    missing = [key for key in wanted if len(answers.get(key, ())) != len(challenges)]
    if missing or not challenges:
        raise Failed(f"no answers of {len(challenges)} challenges for {missing or 'any'}")
    bits = 16 * len(challenges)
    hd = 100 * sum(distance(a, b) for a, b in zip(answers[("tt", 1)], answers[("tt", 2)])) / bits
    flips = {corner: 100 * sum(distance(a, b) for s in (1, 2) for a, b in
                               zip(answers[("tt", s)], answers[(corner, s)])) / (2 * bits)
             for corner in CORNERS[1:]}
    predicted = 0
    for s in (1, 2):
        for (bg, rows), response in zip(challenges, answers[("tt", s)]):
            # slot 0 is written with its checkerboard value in both modes
            rule = sum((bg ^ (rows[0] & 1) ^ (c & 1)) << c for c in range(16))
            predicted += 16 - distance(rule, response)
    return hd, flips, 100 * predicted / (2 * bits)


def check_alike(mode0, mode1, what):
    """A length-2 challenge has no slot 2: mode 1 must answer as mode 0, or the report's single row is wrong."""
    if len(mode0) != len(mode1) or not mode0:
        raise Failed(f"{what}: {len(mode0)} answers in mode 0, {len(mode1)} in mode 1")
    differ = sum(a != b for a, b in zip(mode0, mode1))
    if differ:
        raise Failed(f"{what}: {differ} of {len(mode0)} length-2 challenges answer otherwise in mode 1")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "knotrow"))
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    parser.add_argument("--challenges", type=int, default=400)
    parser.add_argument("--label", default=None, help="the run's name in the report")
    parser.add_argument("--noise", default=str(ROOT / "build" / "pair_noise" / "noise.txt"),
                        help="make pair-noise's figures (benches/pair_noise.sp)")
    parser.add_argument("--votes-challenges", type=int, default=400)
    args = parser.parse_args(argv)
    run_dir, out = Path(args.run), Path(args.out)
    params = {(corner, sample): run_dir / "spec" / "wakeup" / f"{corner}_sample_{sample}" / "params.txt"
              for corner in CORNERS for sample in (1, 2)}
    try:
        # the sweeps' bench is compiled afresh each run: a build left from an older model would answer for it
        (out / "work" / "sweep.vvp").unlink(missing_ok=True)
        missing = [str(path) for path in params.values() if not path.is_file()]
        if missing:
            raise Failed(f"no model parameters: {', '.join(missing[:3])}")
        rows_csv, lines = [], []
        for length in range(2, 6):
            challenges = random_challenges(length, args.challenges, 100 + length)
            for mode in (0, 1):
                tag = f"len{length}" + ("_mode1" if mode else "")
                answers = {key: run(path, [(bg, rows, mode) for bg, rows in challenges], out / "work",
                                    f"{tag}_{key[0]}_{key[1]}") for key, path in params.items()}
                if length == 2 and mode == 1:
                    for key in params:
                        check_alike(mode0_answers[key], answers[key], f"{tag} on {key[0]} sample {key[1]}")
                    continue
                mode0_answers = answers
                hd, flips, share = length_figures(challenges, answers)
                if mode == 0:
                    rows_csv.append((length, hd, max(flips.values())))
                modes = "0 and 1" if length == 2 else str(mode)
                lines.append(f"| {length} | {modes} | {hd:.1f} | " + " | ".join(f"{flips[c]:.2f}" for c in CORNERS[1:]) +
                             f" | {share:.1f} |")
        # every reversible length-3 challenge in both modes on every corner sample: the sequence bench's reversal
        # figure (reversed_len3_pct, on transistors a single challenge) over all of them; tt sample 1's answers
        # give the length-3 counts too
        challenges = list(all_challenges(3))
        pairs = reversal_pairs(challenges)
        reversal_lines, all3 = [], {}
        for key, path in params.items():
            cells = []
            for mode in (0, 1):
                answers = run(path, [(bg, rows, mode) for bg, rows in challenges], out / "work", f"all3_mode{mode}_{key[0]}_{key[1]}")
                all3[(key, mode)] = answers
                alike, share = reversal_figures({(bg, tuple(rows)): a for (bg, rows), a in zip(challenges, answers)}, pairs)
                cells += [f"{share:.2f}", f"{alike}"]
            reversal_lines.append(f"| {key[0]} | {key[1]} | " + " | ".join(cells) + " |")
        all2 = list(all_challenges(2))
        answers2 = run(params[("tt", 1)], all2, out / "work", "all2")
        check_alike(answers2, run(params[("tt", 1)], [(bg, rows, 1) for bg, rows in all2], out / "work", "all2_mode1"),
                    "every length-2 challenge on tt sample 1")
        counts = [f"| 2 | 0 and 1 | {len(all2)} | {len(set(answers2))} | - |"]
        for mode in (0, 1):
            answers = all3[(("tt", 1), mode)]
            alike, _ = reversal_figures({(bg, tuple(rows)): a for (bg, rows), a in zip(challenges, answers)}, pairs)
            counts.append(f"| 3 | {mode} | {len(challenges)} | {len(set(answers))} | {alike} |")
        both = set(all3[(("tt", 1), 0)]) | set(all3[(("tt", 1), 1)])
        counts.append(f"| 3 | 0 and 1 together | {2 * len(challenges)} | {len(both)} | - |")
        # majority votes: each sample's tt draw, the weights and white noise of each condition, nine noisy reads of
        # each challenge (noise seeds 1 to 9), against the golden condition's noiseless answers
        noise = read_noise(args.noise)
        vote_lines, flicker_lines = [], []
        challenges = random_challenges(2, args.votes_challenges, 300)
        weights = {condition: condition_weights(run_dir, out / "work", condition) for condition in CONDITIONS}
        for sample in (1, 2):
            tt = params[("tt", sample)]
            golden = with_terms(tt, weights["golden"], out=out / "work" / f"params_votes_ref_{sample}.txt")
            reference = run(golden, challenges, out / "work", f"votes_ref_{sample}")
            for condition in CONDITIONS:
                white, flicker, window = noise[condition]
                reads = [run(with_terms(tt, weights[condition], white, seed,
                                        out / "work" / f"params_votes_{condition}_{sample}_{seed}.txt"),
                             challenges, out / "work", f"votes_{condition}_{sample}_{seed}") for seed in range(1, 10)]
                rates = vote_rates(reference, reads)
                terms = read_terms(tt)
                golden_m = margins(weights["golden"], terms[1], terms[2], challenges, terms[3])
                bits = [(word >> c) & 1 for word in reference for c in range(16)]
                if any((m > 0) != bool(b) for m, b in zip(golden_m, bits)):
                    raise Failed(f"sample {sample}: the margins computed here disagree with the model's golden answers")
                read_m = margins(weights[condition], terms[1], terms[2], challenges, terms[3])
                expected = expected_vote_rates(golden_m, read_m, white)
                vote_lines.append(f"| {condition} | {sample} | {white:.3g} | " +
                                  " | ".join(f"{rates[n]:.3f} ({expected[n]:.2g})" for n in VOTES) + " |")
                if sample == 1:
                    flicker_lines.append(f"| {condition} | {flicker:.3g} | {window:.3g} |")
    except (Failed, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "sequence_sweep.csv", "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["length", "hd_pct", "flips_pct"])
        for length, hd, worst in rows_csv:
            writer.writerow([length, f"{hd:.3f}", f"{worst:.3f}"])
    label = args.label or str(run_dir)
    # the default noise file is absolute; the committed report names it from the project's root, not a checkout
    noise_name = os.path.relpath(args.noise, ROOT) if Path(args.noise).resolve().is_relative_to(ROOT) else args.noise
    report = ["# The timed model's sweeps", "",
              f"Generated by scripts/model_sweeps.py (make model-sweeps) from the model's parameters of {label}: the block",
              "decks' figures at each corner (the pair's weights among them) and each sample's drawn cell devices. Every figure is",
              "the model's.",
              "", f"Per length, {args.challenges} random valid challenges (fixed seeds, both backgrounds), each run in chal_mode 0",
              "and in chal_mode 1 (rows in slot 2 and later written with their checkerboard complement; doc/sequence_mode.md):", "",
              "| length | chal_mode | HD tt sample 1 against 2 (%) | flips ss_cold (%) | ff_hot | sf_hot | fs_hot | bits the first row's background predicts (%) |",
              "|---|---|---|---|---|---|---|---|", *lines, "",
              "Flips: the same sample's response at the corner against tt (the same seed draws the same mismatch). A",
              "length-2 challenge has no slot 2, so it is the same challenge in both modes: one row (the model answered",
              "alike in both modes on every corner sample).", "",
              "Challenge-response counts on tt sample 1, every valid challenge (length 2 once, for the same reason; the",
              "last row counts the distinct responses of both modes' length-3 challenges taken together):", "",
              f"| length | chal_mode | valid challenges | distinct responses | of the {len(pairs)} pairs of a challenge and its reversal (both valid, each once), answering alike |",
              "|---|---|---|---|---|", *counts, "",
              f"Reversals: every valid length-3 challenge whose reversal is valid too ({len(pairs)} pairs, each once),",
              "in chal_mode 0 and 1 on each corner sample; the share of response bits that differ between a challenge and",
              "its reversal (the sequence bench's reversed_len3_pct over every such pair) and the pairs that answer alike:", "",
              "| corner | sample | mode 0 bits differing (%) | mode 0 pairs alike | mode 1 bits differing (%) | mode 1 pairs alike |",
              "|---|---|---|---|---|---|", *reversal_lines, "",
              "Independent fights behind the responses: each short decides a fight between two cells of one column that",
              "hold opposite data, so a column has 16 x 15 / 2 = 120 row pairs, each in two data states (which of the",
              "two holds 1): 240 fights a column, 3,840 over the 16 columns. Every response follows from these: the",
              "counts above are of challenges, not of independent fights, and an attacker who learns the 3,840 fights",
              "predicts every response.", "",
              f"Majority votes (the model with a noise term; make pair-noise's figures from {noise_name}, an estimate",
              "from .noise at the pair's balance, not a transient noise simulation): for each tt sample's draw, "
              f"{args.votes_challenges} random",
              "length-2 challenges read nine times at each condition (its pair weights from benches/model_pair.sp at",
              "typical process and that supply and temperature, its white noise sigma in each fight, noise seeds 1 to",
              "9), the majority of the first n reads against the golden condition's noiseless answer; in brackets the",
              "expected rate, the model's equation on the same fights (each read errs with Phi(-|margin| / sigma) against",
              "the golden sign, the majority of n independent reads by the binomial sum), which resolves rates far below",
              "the one bit in 6,400 that the counted reads can:", "",
              "| condition | sample | white noise sigma (mV) | single read (%) | 3 votes (%) | 5 votes (%) | 9 votes (%) |",
              "|---|---|---|---|---|---|---|", *vote_lines, "",
              "The 1/f part is kept apart (it does not average over votes that follow each other closely): its sigma",
              "over the band make pair-noise states, beside the decision window the white part was integrated over:", "",
              "| condition | 1/f sigma (mV) | decision window (ns) |", "|---|---|---|", *flicker_lines, ""]
    (out / "model_sweeps.md").write_text("\n".join(report))
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
