"""Runs, wall and core-minutes of each bench and fault of sign-off runs, from the run folders' file times, and each in
hd-runs (its core-minutes over the mean of one run of the hd bench, the yardstick):
ci_bench_times.py [--total CORE_MIN] RUN [RUN ...], each a sign-off run's folder (build/signoff/NAME); with --total,
the whole CI run's core-minutes in hd-runs too. A run folder is one that holds a
tool's command line (*.cmd, written as the run starts); its wall time runs from that file to the folder's last write.
Every run is one process on one core (ngspice single-threaded, or a script that runs its tools one after another),
so a bench's core-minutes are the sum of its runs' minutes; the flow runs on two threads and is counted so."""

import sys
from pathlib import Path

TWO_THREADS = {"flow"}   # benches whose runs use two cores (flow/config.mk NUM_CORES)
YARDSTICK = "spec/hd"    # the bench whose mean run is one hd-run


class Missing(Exception):
    pass


def run_folders(root):
    """{group: [(start s, end s)]}: group is 'spec/BENCH' or 'faults/NAME', from the folder's place under root."""
    groups = {}
    for cmd in root.rglob("*.cmd"):
        folder = cmd.parent
        parts = folder.relative_to(root).parts
        if len(parts) < 2:
            continue
        group = "/".join(parts[:2])
        files = [p for p in folder.iterdir() if p.is_file()]
        start = min(p.stat().st_mtime for p in files if p.suffix == ".cmd")
        end = max(p.stat().st_mtime for p in files)
        groups.setdefault(group, {})[folder] = (start, end)
    if not groups:
        raise Missing(f"no run folder under {root}")
    return {group: sorted(runs.values()) for group, runs in groups.items()}


def table(roots):
    """[(configuration, group, runs, longest minutes, core-minutes)], longest group first."""
    rows = []
    for root in roots:
        root = Path(root)
        if not root.is_dir():
            raise Missing(f"no sign-off run folder {root}")
        for group, runs in run_folders(root).items():
            minutes = [(end - start) / 60 for start, end in runs]
            cores = 2 if group.split("/")[-1] in TWO_THREADS else 1
            rows.append((root.name, group, len(runs), max(minutes), cores * sum(minutes)))
    return sorted(rows, key=lambda row: -row[4])


def hd_run_minutes(rows):
    """The mean core-minutes of one run of the yardstick bench; an error if no configuration ran it."""
    found = [(runs, core) for _, group, runs, _, core in rows if group == YARDSTICK]
    if not found or sum(runs for runs, _ in found) == 0:
        raise Missing(f"no run of {YARDSTICK}: no yardstick for hd-runs")
    return sum(core for _, core in found) / sum(runs for runs, _ in found)


def main(argv):
    args = argv[1:]
    total_ci = None
    if args[:1] == ["--total"]:
        try:
            total_ci = float(args[1])
        except (IndexError, ValueError):
            print("ci_bench_times: --total takes the CI run's core-minutes", file=sys.stderr)
            return 2
        args = args[2:]
    if not args:
        print("ci_bench_times.py [--total CORE_MIN] RUN [RUN ...]", file=sys.stderr)
        return 2
    try:
        rows = table(args)
        yardstick = hd_run_minutes(rows)
    except (OSError, Missing) as error:
        print(f"ci_bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'configuration':<16} {'bench or fault':<40} {'runs':>5} {'longest min':>12} {'core-min':>9} {'2-core min':>11} "
          f"{'hd-runs':>8}")
    for name, group, runs, longest, core in rows:
        print(f"{name:<16} {group:<40} {runs:>5} {longest:>12.1f} {core:>9.1f} {core / 2:>11.1f} {core / yardstick:>8.1f}")
    total = sum(row[4] for row in rows)
    print(f"{'all':<16} {'':<40} {sum(row[2] for row in rows):>5} {max(row[3] for row in rows):>12.1f} {total:>9.1f} "
          f"{total / 2:>11.1f} {total / yardstick:>8.1f}")
    print(f"one hd-run: {yardstick:.2f} core-minutes")
    if total_ci is not None:
        print(f"CI: {total_ci:.1f} core-minutes, {total_ci / yardstick:.1f} hd-runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
