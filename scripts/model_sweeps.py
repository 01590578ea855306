"""The timed model's sweeps on the parameters that a sign-off run's wake-up bench made (make model-sweeps).

For each corner and sample of RUN/spec/wakeup/ it reads params.txt (the block decks' figures at that corner, the
per-cell strengths of that sample's draw) and runs model/sweep_tb.sv in Icarus on fixed-seed challenge sets:
  - per length 2 to 5, CHALLENGES random valid challenges (both backgrounds): the inter-instance Hamming distance
    (sample 1 against sample 2 at tt), the flips of each other corner against tt on the same sample (the same seed
    draws the same mismatch), and the share of response bits that the simple rule 'the first row's background
    value' predicts;
  - every valid challenge of lengths 2 and 3 on tt sample 1: how many distinct responses they give, and how many
    length-3 challenges answer as their reversal (a, b, c) and (c, b, a).
Writes OUT/sequence_sweep.csv (length, hd_pct, flips_pct) and OUT/model_sweeps.md (generated; every figure from the
model, with the run it took its parameters from). Majority-voted error rates need a noise term that the model does
not have; they are not computed, and the report says so.
"""

import argparse
import csv
import itertools
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sweep_tb.sv", ROOT / "model" / "knotrow_macro.sv", ROOT / "model" / "knotrow_macro_model.sv"] + \
          [ROOT / "rtl" / f"knotrow_ctrl{part}.sv" for part in ("", "_aon", "_gated")]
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


def run(params, challenges, work, name):
    """{index: response} of the model on params for the challenges."""
    work.mkdir(parents=True, exist_ok=True)
    listing = work / f"{name}.txt"
    listing.write_text("".join(f"{bg} {len(rows)} {word(rows):05x}\n" for bg, rows in challenges))
    vvp = work / "sweep.vvp"
    if not vvp.exists():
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


def distance(a, b):
    return bin(a ^ b).count("1")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "knotrow"))
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    parser.add_argument("--challenges", type=int, default=400)
    parser.add_argument("--label", default=None, help="the run's name in the report")
    args = parser.parse_args(argv)
    run_dir, out = Path(args.run), Path(args.out)
    params = {(corner, sample): run_dir / "spec" / "wakeup" / f"{corner}_sample_{sample}" / "params.txt"
              for corner in CORNERS for sample in (1, 2)}
    try:
        missing = [str(path) for path in params.values() if not path.is_file()]
        if missing:
            raise Failed(f"no model parameters: {', '.join(missing[:3])}")
        rows_csv, lines = [], []
        for length in range(2, 6):
            challenges = random_challenges(length, args.challenges, 100 + length)
            answers = {key: run(path, challenges, out / "work", f"len{length}_{key[0]}_{key[1]}")
                       for key, path in params.items()}
            bits = 16 * len(challenges)
            hd = 100 * sum(distance(a, b) for a, b in zip(answers[("tt", 1)], answers[("tt", 2)])) / bits
            flips = {corner: 100 * sum(distance(a, b) for s in (1, 2) for a, b in
                                       zip(answers[("tt", s)], answers[(corner, s)])) / (2 * bits)
                     for corner in CORNERS[1:]}
            predicted = []
            for s in (1, 2):
                for (bg, rows), response in zip(challenges, answers[("tt", s)]):
                    rule = sum((bg ^ (rows[0] & 1) ^ (c & 1)) << c for c in range(16))
                    predicted.append(16 - distance(rule, response))
            share = 100 * sum(predicted) / (2 * bits)
            worst = max(flips.values())
            rows_csv.append((length, hd, worst))
            lines.append(f"| {length} | {hd:.1f} | " + " | ".join(f"{flips[c]:.2f}" for c in CORNERS[1:]) + f" | {share:.1f} |")
        counts = []
        for length in (2, 3):
            challenges = list(all_challenges(length))
            answers = run(params[("tt", 1)], challenges, out / "work", f"all{length}")
            distinct = len(set(answers))
            note = ""
            if length == 3:
                index = {(bg, tuple(rows)): a for (bg, rows), a in zip(challenges, answers)}
                alike = sum(index[(bg, tuple(rows))] == index[(bg, tuple(reversed(rows)))]
                            for bg, rows in challenges if (rows[2] % 2) != (rows[1] % 2) and rows[0] < rows[2])
                pairs = sum(1 for bg, rows in challenges if (rows[2] % 2) != (rows[1] % 2) and rows[0] < rows[2])
                note = f"; {alike} of the {pairs} challenges whose reversal is valid answer as their reversal"
            counts.append(f"- length {length}: {len(challenges)} valid challenges, {distinct} distinct responses{note}")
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
    report = ["# The timed model's sweeps", "",
              f"Generated by scripts/model_sweeps.py (make model-sweeps) from the model's parameters of {label}: the block",
              "decks' figures at each corner and the per-cell strengths of each sample's draw. Every figure is the model's.",
              "", f"Per length, {args.challenges} random valid challenges (fixed seeds, both backgrounds):", "",
              "| length | HD tt sample 1 against 2 (%) | flips ss_cold (%) | ff_hot | sf_hot | fs_hot | bits the first row's background predicts (%) |",
              "|---|---|---|---|---|---|---|", *lines, "",
              "Flips: the same sample's response at the corner against tt (the same seed draws the same mismatch).", "",
              "Challenge-response counts on tt sample 1:", "", *counts, "",
              "Not computed: majority-voted error rates (3, 5, 9 votes). The model decides each short without noise, so",
              "repeated reads at one condition always agree; a noise term from the cell's .noise is not in the model.", ""]
    (out / "model_sweeps.md").write_text("\n".join(report))
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
