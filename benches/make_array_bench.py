"""Writes benches/array.sp: each background written into two opposite-parity rows of every column of the array, the
rows shorted and the final row read through each column's sense amplifier, at the controller's timing
(benches/make_column_rw.py's phase tables), on benches/array_fixture.inc."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_column_rw import (FIRST, HALF, IDLE, READ, ROWS, SHORT, WRITE, cell_value, levels,  # noqa: E402
                            sources, step_name)

COLUMNS = 16
# (background, (port A row, port B row)): B is the final row, read after the short. Rows 0 and 15 are the bitline's
# ends (beside the periphery and farthest from it), 8 and 7 neighbours mirrored about a shared vss rail; one pair a
# background keeps the run short (the column bench runs both pairs in both backgrounds on one column).
STEPS = ((0, (0, 15)), (1, (8, 7)))


def schedule():
    """[(kind, background, row or pair, start ns)], end ns: per step both rows written in ascending order (the
    controller's write order), the short, the final row read; IDLE between steps."""
    ops, t = [], FIRST
    for background, pair in STEPS:
        if ops:
            t += IDLE
        for row in sorted(pair):
            ops.append(("write", background, row, t))
            t += WRITE
        ops.append(("short", background, pair, t))
        t += SHORT
        ops.append(("read", background, pair[1], t))
        t += READ
    return ops, t


def cell(column, row):
    return f"xarr.xcol{column}.xc{row}"


def measures(ops):
    """Raw levels for benches/array_measure.py, by step b<background>_s<a>_<b> and column c:
    w_<step>_c<c>_r<row>_q/qb (both rows as the short starts), s_<step>_r<row>_rise/fall (the short's wordlines at
    half supply), e_<step>_c<c>_r<row>_q/qb (both rows once the read's first half cycle is over, before its wordline
    rises), r_<step>_c<c>_bl/blb (at saen's rise), r_<step>_c<c>_out (sense output at the capture edge that ends R1),
    h_<step>_c<c>_r<b>_q/qb (the final row at that edge)."""
    lines = []
    for k, (kind, background, pair, t) in enumerate(ops):
        if kind != "short":
            continue
        name, (a, b), read = step_name(background, pair), pair, ops[k + 1][3]
        for r in (a, b):
            lines += [f"meas tran s_{name}_r{r}_rise when v(wl_{r})=$&half rise=1 from={t:g}n to={t + SHORT:g}n",
                      f"meas tran s_{name}_r{r}_fall when v(wl_{r})=$&half fall=1 from={t:g}n to={t + SHORT:g}n"]
        for c in range(COLUMNS):
            step = f"{name}_c{c}"
            for r in (a, b):
                lines += [f"meas tran w_{step}_r{r}_{n} find v({cell(c, r)}.{n}) at={t:g}n" for n in ("q", "qb")]
                lines += [f"meas tran e_{step}_r{r}_{n} find v({cell(c, r)}.{n}) at={read + HALF:g}n"
                          for n in ("q", "qb")]
            lines += [f"meas tran r_{step}_{line} find v(xarr.xcol{c}.{line}) when v(saen)=$&half rise=1 "
                      f"from={read:g}n to={read + READ:g}n" for line in ("bl", "blb")]
            lines.append(f"meas tran r_{step}_out find v(sa_out_{c}) at={read + READ:g}n")
            lines += [f"meas tran h_{step}_r{b}_{n} find v({cell(c, b)}.{n}) at={read + READ:g}n" for n in ("q", "qb")]
    return lines


def ic_lines():
    """Each challenged row starts opposite to what its step writes, so that the write flips it; every other cell holds
    background 0."""
    start = {r: background for background, pair in STEPS for r in pair}
    lines = []
    for c in range(COLUMNS):
        for r in range(ROWS):
            q = cell_value(start[r], r, c) ^ 1 if r in start else cell_value(0, r, c)
            lines.append(f".ic v({cell(c, r)}.q)={'{vdd}' if q else 0} v({cell(c, r)}.qb)={0 if q else '{vdd}'}")
        lines.append(f".ic v(xarr.xcol{c}.xsa.q)=0 v(xarr.xcol{c}.xsa.q_n)={{vdd}}")
    return lines


def deck():
    ops, end = schedule()
    used = sorted({r for _, pair in STEPS for r in pair})
    steps = ", ".join(f"({a}, {b}) on background {bg}" for bg, (a, b) in STEPS)
    probes = " ".join([*(f"v(wl_{r})" for r in used), *(f"v(sa_out_{c})" for c in range(COLUMNS)),
                       *(f"v({cell(c, r)}.q) v({cell(c, r)}.qb)" for c in range(COLUMNS) for r in used),
                       *(f"v(xarr.xcol{c}.bl) v(xarr.xcol{c}.blb)" for c in range(COLUMNS))])
    return "\n".join([
        "* array: each background written into two opposite-parity rows of every column, the rows shorted and the final",
        "* row read through each column's sense amplifier, at the controller's timing; the array with the core's",
        "* buffers and a decoder-sized driver on each row; mismatch. Written by benches/make_array_bench.py: edit that.",
        ".param vdd=1.2",
        ".include array_fixture.inc",
        "vsup vddv 0 {vdd}",
        "vctrl vddc 0 {vdd}",
        "* awake throughout: the wordline keepers off",
        "vwake wake_done_src 0 {vdd}",
        f"* the steps {steps}: both rows written (ascending), shorted 3 cycles with both wordlines up",
        "* 1.5 cycles, the second row read in 2 cycles; 2 idle cycles between steps",
        *sources(levels(ops), used),
        *ic_lines(),
        ".control",
        f"save {probes} v(saen) v(vddv)",
        # the column bench's 0.1 ns step limit: 0.4 ns stopped at ss_cold (notes/array-bench-step.md)
        f"tran 100p {end + 1:g}n 0 100p",
        "let half = v(vddv)[0] / 2",
        "meas tran vdd_v find v(vddv) at=1n",
        *measures(ops),
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def main(argv):
    if argv:
        print("make_array_bench.py (writes array.sp beside it)", file=sys.stderr)
        return 2
    (Path(__file__).resolve().parent / "array.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
