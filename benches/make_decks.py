"""Writes the full-macro decks challenge.sp and wakeup.sp from the plan in knotrow_plan.py (memtest.sp: make_memtest.py)."""

import sys
from pathlib import Path

from make_model_decks import output_measures, output_path
from knotrow_plan import (CLOCK_NS, COLUMNS, FIRST_RISE_NS, PD_FALL_NS, READ_CYCLES, RESET_RELEASE_NS, SHORT_CYCLES,
                          VALID_DELAY_NS, schedule)

HERE = Path(__file__).resolve().parent
EDGE_NS = 0.05
# A cell node inside the drawn array: the array is simulated from its flat extracted netlist, where the schematic's
# xcol2/xc3/q is the net xcol2_xc3_q (signoff renames probes only on a listed cell's top-level instance).
CELL = "xdut.xcore.xarr.xcol{column}_xc{row}_{node}"
TITLES = {
    "challenge": ["* challenge: the challenge set at typical, from wake-up: lengths 2 to 5, both backgrounds, invalid",
                  "* challenges, reversed order and a repeat after the array was overwritten. Expected bits are the final row's cells."],
    "wakeup": ["* wakeup: power-down falling to a valid 2-row response and its repeat, start held high so the first ready",
               "* edge accepts; energy from the header supply over the same interval. Expected bits are the final row's cells."],
}


def pwl(name, changes, start_level=0):
    """A PWL source from [(time ns, 0 or 1)]; levels scale with {vdd}, edges EDGE_NS long."""
    points, level = [(0.0, start_level)], start_level
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"v_{name}_src {name}_src 0 pwl({text})"


def stimulus(bench):
    plan, end = schedule(bench)
    held = held_start(bench)
    bits = {name: [] for name in ["start", "chal_bg", "chal_mode", "selftest"] + [f"chal_len_{i}" for i in range(3)] +
            [f"chal_rows_{i}" for i in range(20)]}
    for challenge, edge in plan:
        setup = PD_FALL_NS if held else edge - CLOCK_NS / 2  # inputs change half a cycle before the edge
        word, length = challenge.word(), challenge.length
        bits["chal_bg"].append((setup, challenge.background))
        bits["chal_mode"].append((setup, challenge.mode))
        bits["selftest"].append((setup, int(challenge.selftest)))
        for i in range(3):
            bits[f"chal_len_{i}"].append((setup, (length >> i) & 1))
        for i in range(20):
            bits[f"chal_rows_{i}"].append((setup, (word >> i) & 1))
        if held:
            bits["start"].append((PD_FALL_NS, 1))
        else:
            bits["start"] += [(edge - CLOCK_NS / 2, 1), (edge + CLOCK_NS / 2, 0)]
        if held:
            break  # one challenge; its repeat comes from the held start
    # the clock is the fixture's digital source (init_phase 180), rising one period in and every period after
    assert FIRST_RISE_NS == CLOCK_NS, "macro_fixture_mixed.inc's clock rises first at one clock period"
    lines = [pwl("rst_n", [(RESET_RELEASE_NS, 1)]), pwl("pd", [(PD_FALL_NS, 0)], start_level=1)]
    lines += [pwl(name, changes) for name, changes in bits.items()]
    return plan, end, lines


def asleep_state():
    """.ic for the operating point: the macro asleep, vddv at 0 V. The unpowered array then sits at 0 V by itself and
    powers up with vddv after pd falls, into whatever its mismatch gives: the power-up state the first challenge meets.
    (Holding the cells in a drawn pattern instead pushed charge into vddv through the pull-ups and falsified the
    wake-up energy.) Every .ic node costs a sweep of the whole matrix at each operating-point iteration, so only the
    nodes that need one get it (notes/macro-bench-cpu.md)."""
    return ["* asleep at the operating point: the gated domain empty", ".ic v(xdut.vddv)=0"]


def save_lines(saved, per_line=64):
    """ngspice's save takes a bounded number of names a line (one of about 1,000 printed 'save: too many args.' and
    saved every node), so the names go in lines of 64."""
    return ["save " + " ".join(saved[i:i + per_line]) for i in range(0, len(saved), per_line)]


def step_limit_ns(bench):
    """100 ps for every full-macro deck: larger limits stopped with 'timestep too small' in the array's power-up, and
    memtest at 1 ns did at ff_hot at a controller output event (notes/memtest-step-limit.md)."""
    return 0.1


def trtol(bench):
    """The challenge set judges bits and states: 15, twice ngspice's default, took 16 % fewer iterations with every
    printed level on the same side of half supply. The wake-up deck times edges (latency, the model's sense and output
    delays): 7, at which its sense delay is 3.5 % shorter than at 15."""
    return 15 if bench == "challenge" else 7


def held_start(bench):
    """The wake-up deck holds start high: the first ready edge accepts, and the same challenge repeats at once."""
    return bench == "wakeup"


def wordline(row):
    return f"xdut.xcore.wl_{row}"


def bitline(column, line):
    return f"xdut.xcore.xarr.xcol{column}_{line}"


def cell(row, column, node="q"):
    return f"v({CELL.format(row=row, column=column, node=node)})"


def before_capture(tv, ns):
    """A time ns before the capture edge (negative: after it), from valid's rise tv, which comes VALID_DELAY_NS after
    the capture edge: every sample keeps its place against the writes, shorts and read."""
    return f"{tv} - {ns + VALID_DELAY_NS:.3f}e-9"


def measures(bench, plan, end):
    """The .control lines: every sampled level is printed as name = value for knotrow_measure.py."""
    half_cycle = CLOCK_NS / 2
    lines = ["meas tran vdd_v find v(vdd) at=1n", "let half = vdd_v / 2",
             f"meas tran t_pd when v(pd)=$&half fall=1"]
    valid_count = 0
    for k, (challenge, edge) in enumerate(plan):
        window_end = plan[k + 1][1] if k + 1 < len(plan) else end
        name = challenge.name
        if bench == "wakeup":
            window_end = end
        if not held_start(bench):
            lines.append(f"meas tran {name}_ready find v(ready) at={window_end - half_cycle - 0.5:.3f}n")
        if challenge.kind == "invalid":
            # from 1 ns after the accepting edge: the answer before it holds valid until that edge clears it
            lines.append(f"meas tran {name}_valid_max max v(valid) from={edge + 1.0:.3f}n to={window_end - half_cycle:.3f}n")
            continue
        valid_count += 1
        tv = f"{name}_tv"
        lines.append(f"meas tran {tv} when v(valid)=$&half rise={valid_count}")
        if held_start(bench):  # ready rises at the capture edge; the held start takes the controller again one edge later
            lines += [f"let t_at = {before_capture(tv, -1.0)}", f"meas tran {name}_ready find v(ready) at=$&t_at"]
        lines.append(f"let t_at = {before_capture(tv, -1.0)}")
        for column in range(COLUMNS):
            lines += [f"meas tran {name}_resp_{column} find v(response_{column}) at=$&t_at",
                      f"meas tran {name}_q_{column} find {cell(challenge.final_row, column)} at=$&t_at",
                      f"meas tran {name}_qb_{column} find {cell(challenge.final_row, column, 'qb')} at=$&t_at"]
        steps = challenge.steps()
        # every challenged row as written, 1 ns before the first short starts: the background, or the short has
        # nothing to resolve
        lines.append(f"let t_at = {before_capture(tv, (READ_CYCLES + SHORT_CYCLES * len(steps)) * CLOCK_NS - 1.0)}")
        for row in challenge.rows[:challenge.length]:
            for column in range(COLUMNS):
                lines.append(f"meas tran {name}_w_r{row}_c{column} find {cell(row, column)} at=$&t_at")
        for s, (row_a, row_b) in enumerate(steps, 1):
            # step s ends at the start of the next operation; the read's first edge is READ_CYCLES before the capture
            back = (READ_CYCLES + SHORT_CYCLES * (len(steps) - s)) * CLOCK_NS - 1.0
            lines.append(f"let t_at = {before_capture(tv, back)}")
            for column in range(COLUMNS):
                lines += [f"meas tran {name}_s{s}_a_{column} find {cell(row_a, column)} at=$&t_at",
                          f"meas tran {name}_s{s}_b_{column} find {cell(row_b, column)} at=$&t_at"]
    if bench == "wakeup":
        # raw times, charge and minima only: knotrow_measure.py makes wake_ns, pj_per_bit, vddv_ramp_ns and
        # vddv_droop_pct of them, where they are tested. The header's charge is integrated from pd falling to valid
        # rising, as the row energy_per_bit says (design review D10), the bitlines' restore after the read included.
        first = plan[0][0].name + "_tv"
        lines += [
            f"meas tran q_header integ i(vvdd) from=$&t_pd to=$&{first}",
            "meas tran t_sleep when v(xdut.sleep)=$&half fall=1",
            "let v95 = 0.95 * vdd_v",
            "meas tran t_vddv95 when v(xdut.vddv)=$&v95 rise=1",
            # droop at the short's wordline pulse and at the read's wordline rise and sense, not at the restore peak
            f"let t_a = {before_capture(first, (READ_CYCLES + SHORT_CYCLES - 1) * CLOCK_NS + 0.5)}",
            f"let t_b = {before_capture(first, READ_CYCLES * CLOCK_NS + 2.0)}",
            "meas tran vddv_short_min min v(xdut.vddv) from=$&t_a to=$&t_b",
            # the read's wordline and sense: from 0.5 ns before R0's falling edge to R1's falling edge
            f"let t_a = {before_capture(first, (READ_CYCLES - 0.5) * CLOCK_NS + 0.5)}",
            f"let t_b = {before_capture(first, 0.5 * CLOCK_NS)}",
            "meas tran vddv_read_min min v(xdut.vddv) from=$&t_a to=$&t_b",
            # wake-up margin: the first wordline (the first written row) against vddv and every bitline at 95 %
            f"meas tran t_wl_first when v({wordline(min(plan[0][0].rows))})=$&half rise=1",
            # printed, not judged: the logic switch's ramp, and the gated controls and that wordline while vddv
            # ramps (the gated part's output stages are unpowered until vddl passes their threshold)
            "meas tran t_vddl95 when v(xdut.vddl)=$&v95 rise=1",
            "meas tran wl_en_ramp_max max v(xdut.wl_en) from=$&t_sleep to=$&t_vddv95",
            "meas tran wen_ramp_max max v(xdut.wen) from=$&t_sleep to=$&t_vddv95",
            f"meas tran wl_ramp_max max v({wordline(min(plan[0][0].rows))}) from=$&t_sleep to=$&t_vddv95",
        ]
        for column in range(COLUMNS):
            for line in ("bl", "blb"):
                lines.append(f"meas tran t_{line}95_c{column} when v({bitline(column, line)})=$&v95 rise=1")
        # the timed model's sense delay (benches/model_bench.py): saen's first rise (the first read) to each sense output
        # that changes in it; each holds its power-up state until then, so a measure of one that does not change fails
        lines += ["meas tran t_saen when v(xdut.saen)=$&half rise=1", "let t_before = t_saen - 0.2e-9",
                  "let t_after = t_saen + 4.0e-9"]
        for column in range(COLUMNS):
            lines += [f"meas tran sa_before_{column} find v(xdut.sa_out_{column}) at=$&t_before",
                      f"meas tran sa_after_{column} find v(xdut.sa_out_{column}) at=$&t_after",
                      f"meas tran t_sa_{column} when v(xdut.sa_out_{column})=$&half cross=1 from=$&t_saen"]
        lines += output_measures()
    return lines


def deck(bench):
    plan, end, sources = stimulus(bench)
    saved = "v(valid) v(ready) v(pd) v(vdd) " + " ".join(f"v(response_{c})" for c in range(COLUMNS))
    saved += " v(xdut.vddv) v(xdut.sleep) i(vvdd)"
    if bench == "wakeup":
        saved += f" v(xdut.vddl) v(xdut.wl_en) v(xdut.wen) v({wordline(min(plan[0][0].rows))}) " + " ".join(f"v({bitline(c, line)})" for c in range(COLUMNS) for line in ("bl", "blb"))
    rows = sorted({row for challenge, _ in plan for row in challenge.rows[:challenge.length] if challenge.kind != "invalid"})
    saved += " " + " ".join(cell(row, c, node) for row in rows for c in range(COLUMNS) for node in ("q", "qb"))
    text = TITLES[bench] + [f"* Generated by benches/make_decks.py from benches/knotrow_plan.py; edit those, not this file.",
                            ".param vdd=1.2", ".include macro_fixture_mixed.inc"] + sources
    if bench == "wakeup":
        # the timed model's output delay comes from this deck too (benches/model_bench.py): the output path on a supply of
        # its own, so that the header's charge carries none of it
        saved += " v(xdut.saen) v(oclk_in) v(opin) " + " ".join(f"v(xdut.sa_out_{c})" for c in range(COLUMNS))
        text += ["vvout vdd_out 0 {vdd}"] + output_path("vdd_out")
    text += asleep_state() + ["* vntol 1e-4: the Newton test of nodes near ground at 0.1 mV, 3 % fewer iterations (notes/solver-options.md)",
                              ".option vntol=1e-4", f".tran 100p {end:.3f}n 0 {step_limit_ns(bench)}n",
             f"* xtrtol sets trtol, which ngspice would cut to 1 with d_cosim present: {trtol(bench)} (notes/full-macro-trtol.md)",
             ".control"] + save_lines(saved.split()) + [f"set xtrtol={trtol(bench)}", "run", "rusage all"] + measures(bench, plan, end) + [".endc", ".end"]
    return "\n".join(text) + "\n"


def main(names):
    for bench in names or ["challenge", "wakeup"]:
        (HERE / f"{bench}.sp").write_text(deck(bench))


if __name__ == "__main__":
    main(sys.argv[1:])
