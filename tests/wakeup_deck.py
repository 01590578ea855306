"""A synthetic wakeup deck: ideal sources on the macro's node names with known edges, levels and header current,
measured by the lines that make_decks.measures() writes for the wakeup bench. PDK-free; ngspice runs it in a second."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from knotrow_plan import COLUMNS, expected_cell, schedule  # noqa: E402
from make_decks import bitline, cell, measures, wordline  # noqa: E402

VDD = 1.2
EDGE_NS = 0.1                       # every edge crosses half its swing 0.05 ns after it starts
ROWS_SHORTED = (3, 8)               # the wakeup challenge; 8 is the final row
WINNER = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]   # the value both rows take in each column's short

PD_FALL, PD_RISE = 22.5, 205.0      # pd at half the supply: 22.55 ns falling, 205.05 ns rising
SLEEP_FALL, SLEEP_RISE = 37.5, 206.0
VDDV_START, VDDV_FULL = 38.0, 48.0  # linear from 0 V: 95 % at 47.5 ns
VALID_EDGES = (130.25, 135.25, 160.25)  # rises (half at 130.3), falls (135.3), rises again (160.3)
# ready rises at the capture edge, half a cycle before valid, and falls with it at the accepting edge
READY_EDGES = (127.75, 135.25, 157.75)
RESPONSE_AT = 125.0                 # the response register takes WINNER
WORDLINE_RISE = 75.0                # row 3's wordline, written first: half the supply at 75.05 ns
LATE_BITLINE = (5, "blb")           # this bitline ramps from 40 to 50 ns, 95 % at 49.5 ns; the others follow vddv
# rows written with the background until ROWS_RESOLVED[0], shorted there, rewritten at 131 ns, shorted at 140 ns
ROWS_RESOLVED, ROWS_REWRITTEN = (110.0, 140.0), 131.0
# header current (start ns, stop ns, A): before pd falls, between pd falling and valid, after valid
HEADER_PULSES = [(10.0, 20.0, 50e-6), (40.0, 100.0, 100e-6), (140.0, 150.0, 200e-6)]
END_NS = 165.0                      # the transient's end, past the second valid edge: these edges, not the plan's


def vddv_dips(short_min, read_min):
    """(bottom ns, bottom V) of triangular dips 1 ns either side: one in each droop window of the first challenge
    (short 107.3 to 115.8 ns, read 119.8 to 125.3 ns: from the capture edge, 2.5 ns before valid) and deeper ones
    outside both."""
    return [(100.0, 1.0), (111.0, short_min), (117.8, 1.05), (122.5, read_min), (141.0, 0.9)]


def pwl(name, node, points, kind="v"):
    text = " ".join(f"{t:.3f}n {v:.6g}" for t, v in points)
    return f"{kind}{name} {node} 0 pwl({text})"


def steps(changes, start):
    """PWL points of a level that starts at start and moves to each new level at each time, EDGE_NS long."""
    points, level = [(0.0, start)], start
    for time, new in changes:
        points += [(time, level), (time + EDGE_NS, new)]
        level = new
    return points


def deck(valid_rises=2, short_min=1.16, read_min=1.13):
    """The deck text; valid_rises 0 or 1 leaves out valid's edges from the first or the second rise on."""
    plan, _ = schedule("wakeup")
    end = END_NS
    rise_1, fall_1, rise_2 = VALID_EDGES
    valid = [(rise_1, VDD), (fall_1, 0.0), (rise_2, VDD)][:{0: 0, 1: 1, 2: 3}[valid_rises]]
    ready = list(zip(READY_EDGES, (VDD, 0.0, VDD)))[:len(valid)]
    vddv = [(0.0, 0.0), (VDDV_START, 0.0), (VDDV_FULL, VDD)]
    for bottom, level in vddv_dips(short_min, read_min):
        vddv += [(bottom - 1.0, VDD), (bottom, level), (bottom + 1.0, VDD)]
    header = [(0.0, 0.0)]
    for start, stop, current in HEADER_PULSES:
        header += [(start, 0.0), (start + EDGE_NS, current), (stop, current), (stop + EDGE_NS, 0.0)]
    lines = ["* synthetic wakeup deck (tests/wakeup_deck.py): ideal sources, known edges", "vvdd vdd 0 1.2",
             pwl("header", "vdd", header, kind="i"),  # drawn from vdd: i(vvdd) is negative
             pwl("pd", "pd", steps([(PD_FALL, 0.0), (PD_RISE, VDD)], VDD)),
             pwl("sleep", "xdut.sleep", steps([(SLEEP_FALL, 0.0), (SLEEP_RISE, VDD)], VDD)),
             pwl("vddv", "xdut.vddv", vddv),
             pwl("valid", "valid", steps(valid, 0.0)), pwl("ready", "ready", steps(ready, 0.0))]
    lines.append(pwl("wl_first", wordline(min(ROWS_SHORTED)), steps([(WORDLINE_RISE, VDD)], 0.0)))
    for c in range(COLUMNS):
        for line in ("bl", "blb"):
            ramp = [(0.0, 0.0), (40.0, 0.0), (50.0, VDD)] if (c, line) == LATE_BITLINE else [(0.0, 0.0), (VDDV_START, 0.0), (VDDV_FULL, VDD)]
            lines.append(pwl(f"_{line}_c{c}", bitline(c, line), ramp))
        lines.append(pwl(f"response_{c}", f"response_{c}", steps([(RESPONSE_AT, VDD * WINNER[c])], 0.0)))
        for row in ROWS_SHORTED:
            written = VDD * expected_cell(0, row, c)
            resolved = VDD * WINNER[c]
            changes = [(ROWS_RESOLVED[0], resolved), (ROWS_REWRITTEN, written), (ROWS_RESOLVED[1], resolved)]
            for node, flip in (("q", False), ("qb", True)):
                points = [(t, VDD - v if flip else v) for t, v in steps(changes, written)]
                lines.append(pwl(f"_r{row}_c{c}_{node}", cell(row, c, node)[2:-1], points))
    lines += [f".tran 0.05n {end:.3f}n", ".control", "set num_threads=1", "run"]
    lines += measures("wakeup", plan, end) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck())
