"""Writes the column benches from one plan, at the controller's timing (rtl/knotrow_ctrl.sv):
benches/column_rw.sp, every cell of column 0 written and read with both backgrounds, and benches/column.sp, each
background written into two opposite-parity rows, the rows shorted and the final row read through the sense amplifier."""

import sys
from pathlib import Path

ROWS = 16
CYCLE = 5.0         # ns, 200 MHz
HALF = CYCLE / 2
RAMP = 0.05         # ns, source edge (the controller's pin model, dac_bridge in knotrow_ctrl_logic)
FIRST = CYCLE       # first operation after one idle cycle of precharge
WRITE = 2 * CYCLE   # W0 W1
READ = 2 * CYCLE    # R0 R1
SHORT = 3 * CYCLE   # S0 S1 S2
IDLE = 2 * CYCLE    # between challenges: the cycle valid and ready come back (IDLE), then the check (CHECK)
BACKGROUNDS = (0, 1)
# column.sp's challenges (port A row, port B row): B is the final row, read after the short. Rows 0 and 15 are the
# ends of the bitline (next to the periphery and farthest from it); 8 and 7 two neighbours mirrored about the edge
# where their access devices and bitline contacts meet (rows 2k + 1 and 2k + 2; row 0's NMOS side is the column's
# bottom edge). The second challenge runs port A above port B, the first below.
PAIRS = ((0, 15), (8, 7))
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


def column_schedule():
    """[(kind, background, row, start ns)] of column.sp: per background and challenge (a, b) of PAIRS, the two rows
    written in ascending order (the controller's write order), the short with row = (a, b), then row b read; IDLE
    between challenges."""
    ops, t = [], FIRST
    for background in BACKGROUNDS:
        for a, b in PAIRS:
            if ops:
                t += IDLE
            for row in sorted((a, b)):
                ops.append(("write", background, row, t))
                t += WRITE
            ops.append(("short", background, (a, b), t))
            t += SHORT
            ops.append(("read", background, b, t))
            t += READ
    return ops, t


def levels(ops):
    """{signal: [(time ns, 0 or 1)]} of every source, from rtl/knotrow_ctrl.sv's phase tables:
    write: preb/eqb and wen high from W0 rising to W1 falling, wordline W0 falling to W1 rising;
    short: preb/eqb high from S0 falling to S2 falling, both wordlines S1 rising to S2 falling;
    read: preb/eqb high from R0 falling to the rising edge after R1, wordline and saen R0 falling to R1 falling;
    wd = background xor addr_a[0] from each operation's first edge (a short's port A row); wl_en, the sense timer's
    input for the core's wl_en, with every operation's wordline span (the rows' lag for the decoder included)."""
    changes = {name: [] for name in ("preb", "wen", "saen", "wd", "wl_en", *(f"wl_{r}" for r in range(ROWS)))}
    for kind, background, row, t in ops:
        changes["wd"].append((t, cell_value(background, row[0] if kind == "short" else row)))
        if kind == "write":
            spans = {"preb": (t, t + 3 * HALF), "wen": (t, t + 3 * HALF),
                     f"wl_{row}": (t + HALF + WL_LAG, t + 2 * HALF + WL_LAG)}
            spans["wl_en"] = spans[f"wl_{row}"]
        elif kind == "short":
            spans = {"preb": (t + HALF, t + 6 * HALF), "wl_en": (t + 2 * HALF + WL_LAG, t + 5 * HALF + WL_LAG),
                     **{f"wl_{r}": (t + 2 * HALF + WL_LAG, t + 5 * HALF + WL_LAG) for r in row}}
        else:
            spans = {"preb": (t + HALF, t + 4 * HALF), f"wl_{row}": (t + HALF + WL_LAG, t + 3 * HALF + WL_LAG),
                     "saen": (t + HALF, t + 3 * HALF), "wl_en": (t + HALF + WL_LAG, t + 3 * HALF + WL_LAG)}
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
            # the controller's flop takes sa_out at the rising edge that ends R1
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


def sources(changes, rows):
    """The control and wordline sources of a deck (eqb follows preb, as in the controller)."""
    lines = [f"vpreb preb_src 0 {pwl(changes['preb'])}",
             f"veqb eqb_src 0 {pwl(changes['preb'])}",
             f"vwen wen_src 0 {pwl(changes['wen'])}",
             f"vwd wd_src 0 {pwl(changes['wd'])}",
             f"vsaen saen_src 0 {pwl(changes['saen'])}",
             f"vwl_en wl_en_src 0 {pwl(changes['wl_en'])}"]
    return lines + [f"vwl_{r} wl_{r}_src 0 {pwl(changes[f'wl_{r}']) if r in rows else 0}" for r in range(ROWS)]


def assemble(title, plan, ic, probes, end, meas):
    """A deck on column_fixture.inc: title lines, the sources, .ic lines, then one transient and its measures."""
    return "\n".join([
        *title,
        ".param vdd=1.2",
        ".include column_fixture.inc",
        "vsup vddv 0 {vdd}",
        "vctrl vddc 0 {vdd}",
        "* awake throughout: the wordline keepers off",
        "vwake wake_done_src 0 {vdd}",
        *plan,
        *ic,
        ".ic v(xcol.xsa.q)=0 v(xcol.xsa.q_n)={vdd}",
        ".control",
        f"save {probes} v(xcol.bl) v(xcol.blb) v(saen) v(sa_out) v(vddv)",
        f"tran 100p {end + 1:g}n 0 100p",
        "let half = v(vddv)[0] / 2",
        "meas tran vdd_v find v(vddv) at=1n",
        *meas,
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def cell_ic(row, q):
    return f".ic v(xcol.xc{row}.q)={'{vdd}' if q else 0} v(xcol.xc{row}.qb)={0 if q else '{vdd}'}"


def deck():
    ops, end = schedule()
    first = BACKGROUNDS[0]
    title = ["* column_rw: every cell of column 0 written and read with both backgrounds at the controller's timing, on the",
             "* column alone with its core drivers and loads; mismatch. Written by benches/make_column_rw.py: edit that, not this."]
    plan = [f"* {ROWS} writes of 2 cycles then {ROWS} reads of 2 for background 0, then again for background 1;"
            " cell (r, 0) holds r mod 2 xor background", *sources(levels(ops), range(ROWS))]
    ic = ["* every cell starts opposite to its first write, so that write flips it",
          *(cell_ic(r, 1 - cell_value(first, r)) for r in range(ROWS))]
    cells = " ".join(f"v(xcol.xc{r}.q) v(xcol.xc{r}.qb)" for r in range(ROWS))
    wordlines = " ".join(f"v(wl_{r})" for r in range(ROWS))
    return assemble(title, plan, ic, f"{cells} {wordlines}", end, measures(ops, end))


def step_name(background, pair):
    return f"b{background}_s{pair[0]}_{pair[1]}"


def column_measures(ops):
    """Raw levels for benches/column_measure.py column, named by step b<background>_s<a>_<b>:
    w_<step>_r<row>_q/qb (both rows as the short starts), s_<step>_r<row>_rise/fall (the short's wordlines at half
    supply), e_<step>_r<row>_q/qb (both rows once the read's first half cycle of precharge is over, before its
    wordline rises), r_<step>_bl/blb (at saen's rise), r_<step>_out (sense output at the capture edge that ends R1),
    h_<step>_r<b>_q/qb (the final row at that edge)."""
    lines = []
    for k, (kind, background, row, t) in enumerate(ops):
        if kind != "short":
            continue
        name, (a, b), read = step_name(background, row), row, ops[k + 1][3]
        for r in (a, b):
            cell, wl = f"xcol.xc{r}", f"v(wl_{r})"
            lines += [f"meas tran w_{name}_r{r}_{node} find v({cell}.{node}) at={t:g}n" for node in ("q", "qb")]
            lines += [f"meas tran s_{name}_r{r}_rise when {wl}=$&half rise=1 from={t:g}n to={t + SHORT:g}n",
                      f"meas tran s_{name}_r{r}_fall when {wl}=$&half fall=1 from={t:g}n to={t + SHORT:g}n"]
            lines += [f"meas tran e_{name}_r{r}_{node} find v({cell}.{node}) at={read + HALF:g}n" for node in ("q", "qb")]
        lines += [f"meas tran r_{name}_bl find v(xcol.bl) when v(saen)=$&half rise=1 from={read:g}n to={read + READ:g}n",
                  f"meas tran r_{name}_blb find v(xcol.blb) when v(saen)=$&half rise=1 from={read:g}n to={read + READ:g}n",
                  f"meas tran r_{name}_out find v(sa_out) at={read + READ:g}n"]
        lines += [f"meas tran h_{name}_r{b}_{node} find v(xcol.xc{b}.{node}) at={read + READ:g}n" for node in ("q", "qb")]
    return lines


def column_deck():
    ops, end = column_schedule()
    used = sorted({r for a, b in PAIRS for r in (a, b)})
    first = BACKGROUNDS[0]
    title = ["* column: each background written into two opposite-parity rows of column 0, the rows shorted and the final row",
             "* read through the sense amplifier, at the controller's timing; the column alone with its core drivers and",
             "* loads; mismatch. Written by benches/make_column_rw.py: edit that, not this."]
    steps = ", ".join(f"({a}, {b})" for a, b in PAIRS)
    plan = [f"* for background 0, then 1, the challenges {steps}: both rows written (ascending), shorted 3 cycles with",
            "* both wordlines up 1.5 cycles, the second row read in 2 cycles; 2 idle cycles between challenges",
            *sources(levels(ops), used)]
    ic = ["* the challenged rows start opposite to their first write, so that it flips them; the others hold background 0",
          *(cell_ic(r, 1 - cell_value(first, r) if r in used else cell_value(first, r)) for r in range(ROWS))]
    probes = " ".join([*(f"v(xcol.xc{r}.q) v(xcol.xc{r}.qb)" for r in used), *(f"v(wl_{r})" for r in used)])
    return assemble(title, plan, ic, probes, end, column_measures(ops))


DECKS = {"column_rw.sp": deck, "column.sp": column_deck}


def main(argv):
    if argv:
        print("make_column_rw.py (writes column_rw.sp and column.sp beside it)", file=sys.stderr)
        return 2
    for name, make in DECKS.items():
        (Path(__file__).resolve().parent / name).write_text(make())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
