"""Writes benches/column_rw.sp: every cell of column 0 written and read, both backgrounds, at the controller's timing."""

import sys
from pathlib import Path

ROWS = 16
CYCLE = 5.0         # ns, 200 MHz
HALF = CYCLE / 2
RAMP = 0.05         # ns, source edge (the controller's pin model, dac_bridge in knotrow_ctrl_logic)
FIRST = CYCLE       # first operation after one idle cycle of precharge
WRITE = 2 * CYCLE   # W0 W1
READ = 3 * CYCLE    # R0 R1 R2
BACKGROUNDS = (0, 1)
# ns: the wordline sources lag the controls by what column_fixture.inc's row driver leaves out of the decoder's path. From
# wl_en to wordline the decoder takes 217 ps at tt and 344 ps at ss_cold (benches/decoder.sp), the fixture's driver
# 73 and 111 ps from its source; the ss_cold difference, so that elsewhere the wordline comes a little late.
WL_LAG = 0.23


def cell_value(background, row, column=0):
    """(r + c) mod 2 xor background."""
    return (row + column) % 2 ^ background


def schedule():
    """[(kind, background, row, start ns)]: per background, rows 0 to 15 written, then read back in the same order."""
    ops, t = [], FIRST
    for background in BACKGROUNDS:
        for kind, length in (("write", WRITE), ("read", READ)):
            for row in range(ROWS):
                ops.append((kind, background, row, t))
                t += length
    return ops, t


def levels(ops):
    """{signal: [(time ns, 0 or 1)]} of every source, from rtl/knotrow_ctrl.sv's phase tables:
    write: preb/eqb and wen high from W0 rising to W1 falling, wordline W0 falling to W1 rising;
    read: preb/eqb high from R0 falling to R2 falling, wordline R1 rising to R2 rising, saen R1 falling to R2 falling;
    wd = background xor addr_a[0] from each operation's first edge."""
    changes = {name: [] for name in ("preb", "wen", "saen", "wd", *(f"wl_{r}" for r in range(ROWS)))}
    for kind, background, row, t in ops:
        changes["wd"].append((t, cell_value(background, row)))
        if kind == "write":
            spans = {"preb": (t, t + 3 * HALF), "wen": (t, t + 3 * HALF),
                     f"wl_{row}": (t + HALF + WL_LAG, t + 2 * HALF + WL_LAG)}
        else:
            spans = {"preb": (t + HALF, t + 5 * HALF), f"wl_{row}": (t + 2 * HALF + WL_LAG, t + 4 * HALF + WL_LAG),
                     "saen": (t + 3 * HALF, t + 5 * HALF)}
        for name, (up, down) in spans.items():
            changes[name] += [(up, 1), (down, 0)]
    return changes


def pwl(changes):
    """pwl() text of a 0/1 signal, starting at 0, with RAMP edges; a level already held adds no point."""
    points, level = ["0 0"], 0
    for t, new in sorted(changes):
        if new == level:
            continue
        points += [f"{t:g}n {'{vdd}' if level else 0}", f"{t + RAMP:g}n {'{vdd}' if new else 0}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def measures(ops, end):
    """Raw levels and times for benches/column_measure.py, named by background b and row r:
    w_b_r_rise/fall (wordline at half supply), w_b_r_flip (q = qb), w_b_r_q/qb (after that background's writes);
    r_b_r_bl/blb (at saen's rise), r_b_r_out (sense output at the capture edge), h_b_r_q/qb (after its reads)."""
    lines = []
    starts = {(kind, b): min(t for k, bb, _, t in ops if (k, bb) == (kind, b)) for kind, b, _, _ in ops}
    for kind, background, row, t in ops:
        name, wl, cell = f"b{background}_r{row}", f"v(wl_{row})", f"xcol.xc{row}"
        if kind == "write":
            lines += [f"meas tran w_{name}_rise when {wl}=$&half rise=1 from={t:g}n to={t + WRITE:g}n",
                      f"meas tran w_{name}_fall when {wl}=$&half fall=1 from={t:g}n to={t + WRITE:g}n",
                      f"meas tran w_{name}_flip when v({cell}.q)=v({cell}.qb) cross=1 from={t:g}n to={t + WRITE:g}n"]
        else:
            # the controller's flop takes sa_out at the rising edge that ends R2
            lines += [f"meas tran r_{name}_bl find v(xcol.bl) when v(saen)=$&half rise=1 from={t:g}n to={t + READ:g}n",
                      f"meas tran r_{name}_blb find v(xcol.blb) when v(saen)=$&half rise=1 from={t:g}n to={t + READ:g}n",
                      f"meas tran r_{name}_out find v(sa_out) at={t + READ:g}n"]
    for background in BACKGROUNDS:
        checks = {"w": starts[("read", background)],  # every row written, before the first read
                  "h": starts.get(("write", background + 1), end)}  # every row read, before the next background
        for prefix, at in checks.items():
            for row in range(ROWS):
                for node in ("q", "qb"):
                    lines.append(f"meas tran {prefix}_b{background}_r{row}_{node} find v(xcol.xc{row}.{node}) at={at:g}n")
    return lines


def deck():
    ops, end = schedule()
    changes = levels(ops)
    first = BACKGROUNDS[0]
    lines = [
        "* column_rw: every cell of column 0 written and read with both backgrounds at the controller's timing, on the",
        "* column alone with its core drivers and loads; mismatch. Written by benches/make_column_rw.py: edit that, not this.",
        ".param vdd=1.2",
        ".include column_fixture.inc",
        "vsup vddv 0 {vdd}",
        "vctrl vddc 0 {vdd}",
        f"* {ROWS} writes of 2 cycles then {ROWS} reads of 3 for background 0, then again for background 1;"
        " cell (r, 0) holds r mod 2 xor background",
        f"vpreb preb_src 0 {pwl(changes['preb'])}",
        f"veqb eqb_src 0 {pwl(changes['preb'])}",
        f"vwen wen_src 0 {pwl(changes['wen'])}",
        f"vwd wd_src 0 {pwl(changes['wd'])}",
        f"vsaen saen_src 0 {pwl(changes['saen'])}",
    ]
    lines += [f"vwl_{r} wl_{r}_src 0 {pwl(changes[f'wl_{r}'])}" for r in range(ROWS)]
    lines.append("* every cell starts opposite to its first write, so that write flips it")
    for r in range(ROWS):
        q = 1 - cell_value(first, r)
        lines.append(f".ic v(xcol.xc{r}.q)={'{vdd}' if q else 0} v(xcol.xc{r}.qb)={0 if q else '{vdd}'}")
    lines.append(".ic v(xcol.xsa.q)=0 v(xcol.xsa.q_n)={vdd}")
    cells = " ".join(f"v(xcol.xc{r}.q) v(xcol.xc{r}.qb)" for r in range(ROWS))
    wordlines = " ".join(f"v(wl_{r})" for r in range(ROWS))
    lines += [
        ".control",
        f"save {cells} {wordlines} v(xcol.bl) v(xcol.blb) v(saen) v(sa_out) v(vddv)",
        f"tran 100p {end + 1:g}n 0 100p",
        "let half = v(vddv)[0] / 2",
        "meas tran vdd_v find v(vddv) at=1n",
        *measures(ops, end),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if argv:
        print("make_column_rw.py (writes column_rw.sp beside it)", file=sys.stderr)
        return 2
    (Path(__file__).resolve().parent / "column_rw.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
