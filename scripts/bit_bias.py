"""Share of ones at each bit position of the hd bench's responses over all its instances, and the worst column's:
bit_bias.py RUN, RUN a sign-off run's folder (build/signoff/knotrow). Each hd run folder (spec/hd/*) holds
response_bits.txt from benches/model_bench.py: a line an instance, its 128 bits as 0 and 1, bit 16 k + c being
column c of the k-th short. A bias that every chip shares (IR drop, a drawn neighbour) shows at a position or a
column before it moves the mean Hamming distance."""

import sys
from pathlib import Path

COLUMNS = 16
BITS = 128


class Garbled(Exception):
    pass


def read_words(run):
    """[(folder name, [bits])] of every instance of every hd run under RUN."""
    folders = sorted(p for p in Path(run, "spec", "hd").glob("*") if p.is_dir())
    if not folders:
        raise Garbled(f"no hd run folder under {run}/spec/hd")
    words = []
    for folder in folders:
        path = folder / "response_bits.txt"
        if not path.is_file():
            raise Garbled(f"{path} is missing")
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        if len(lines) < 1:
            raise Garbled(f"{path} holds no response")
        for line in lines:
            if len(line) != BITS or set(line) - {"0", "1"}:
                raise Garbled(f"{path}: '{line[:40]}' is not {BITS} bits")
            words.append((folder.name, [int(b) for b in line]))
    return words


def shares(words):
    """(share of ones at each position, at each column), in %, over the instances."""
    count = len(words)
    if count < 2:
        raise Garbled(f"{count} instance: a share needs at least two")
    position = [100.0 * sum(bits[p] for _, bits in words) / count for p in range(BITS)]
    per_column = BITS // COLUMNS
    column = [sum(position[k * COLUMNS + c] for k in range(per_column)) / per_column for c in range(COLUMNS)]
    return position, column


def worst(values):
    """(index, share) furthest from 50 %; the first such index on a tie."""
    index = max(range(len(values)), key=lambda i: (abs(values[i] - 50.0), -i))
    return index, values[index]


def report(run):
    words = read_words(run)
    position, column = shares(words)
    runs = len({name for name, _ in words})
    lines = [f"hd: share of ones over {len(words)} instances of {runs} runs, by short and column, %"]
    lines.append("short " + " ".join(f"{c:>5}" for c in range(COLUMNS)))
    for k in range(BITS // COLUMNS):
        lines.append(f"{k:>5} " + " ".join(f"{position[k * COLUMNS + c]:>5.1f}" for c in range(COLUMNS)))
    lines.append("col   " + " ".join(f"{v:>5.1f}" for v in column))
    p, share = worst(position)
    c, column_share = worst(column)
    # an unbiased bit is one with probability 1/2: the share of n such bits has a sigma of 50 / sqrt(n) %
    n_column = len(words) * BITS // COLUMNS
    lines.append(f"worst position: bit {p} (short {p // COLUMNS}, column {p % COLUMNS}) {share:.1f} % of "
                 f"{len(words)} bits (sigma of an unbiased bit's share {50 / len(words) ** 0.5:.1f} %)")
    lines.append(f"worst column: {c} {column_share:.1f} % of {n_column} bits (sigma {50 / n_column ** 0.5:.1f} %)")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("bit_bias.py RUN", file=sys.stderr)
        return 2
    try:
        print(report(argv[1]))
    except (OSError, Garbled) as error:
        print(f"bit_bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
