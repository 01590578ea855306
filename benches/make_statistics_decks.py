"""Writes the statistics decks (hd.sp, ber.sp, sequence.sp, shorts.sp and the evidence decks) from statistics_plan.py:
the core alone, its controls driven through the controller's pin cells in the controller's order of events, the
background held at the operating point, each step's rows read at the cell nodes once precharge is back."""

import sys
from pathlib import Path

from statistics_plan import (CLOCK_NS, CLOCK_TO_OUT_NS, COLUMNS, PLANS, ROWS, SHORT_CYCLES, START_NS, STEP_WINDOWS_NS,
                             WINDOWS,
                             background_bit)
from knotrow_plan import pin_cell

HERE = Path(__file__).resolve().parent
EDGE_NS = 0.05           # PWL edge into the pin cells; the pin cells make the real edge
SAVE_PER_LINE = 64       # names a save line
PORTS = ["preb", "eqb", "wen", "wd", "saen", "wl_en"] + [f"addr_a_{b}" for b in range(4)] + \
        [f"addr_b_{b}" for b in range(4)] + ["en_b", "wl_keep"]   # knotrow_core's control inputs, in its port order
TITLES = {
    "hd": ["* hd: two cores, each its own mismatch draw, short eight disjoint opposite-parity row pairs one after another;",
           "* 128 bits an instance, read at the cell nodes."],
    "ber": ["* ber: one core shorts the pair (3, 8) at 1.2 V 27 C (golden), 1.08 V -20 C and 1.32 V 85 C; one mismatch draw",
            "* throughout."],
    "ber_floor": ["* ber_floor: one core shorts two opposite-parity pairs at 1.2 V 27 C (golden), then the first again (the draw",
                  "* kept) and both at half the step limit (the numerical floor); one mismatch draw throughout."],
    "ber_window": ["* ber_window: the ber bench with the fight's fine-step window held to the wordlines' fall; the same",
                   "* bits as ber's on the same seeds show that the window does not decide them."],
    "sequence": ["* sequence: the length-3 challenge (a,b,c) and its reversal (c,b,a) in chal_mode 1 (the last row written with",
                 "* its complement), each from its own data on the same mismatch draw."],
    "sequence_mode0": ["* sequence_mode0: the length-3 challenge (a,b,c), its reversal (c,b,a) and its swap (b,a,c) in chal_mode 0,",
                       "* then (a,b,c) and (c,b,a) in chal_mode 1, each from its own data on the same mismatch draw."],
    "shorts": ["* shorts: one core at the corner's own supply and temperature shorts four disjoint opposite-parity row pairs",
               "* one after another; 64 bits, read at the cell nodes, for the timed model's agreement (model_bench.py)."],
    "sequence_drive": ["* sequence_drive: two reversible length-3 challenges and their reversals in chal_mode 1 at both backgrounds,",
                       "* then the forward ones at 1.08 V -20 C and 1.32 V 85 C, on one mismatch draw (the short's drive)."],
    "sequence_long": ["* sequence_long: a length-4 and a length-5 challenge whose middle rows share a parity, and their reversals,",
                      "* each order from the same background on the same mismatch draw."],
}


def cell_node(instance, row, column, node="q"):
    """A cell node inside the drawn array, whose flat extracted netlist names the schematic's xcol2/xc3/q as
    xcol2_xc3_q; columns -1 and 16 are the dummy columns xduml and xdumr."""
    return f"xi{instance}.xarr.{column_instance(column)}_xc{row}_{node}"


def column_instance(column):
    return {-1: "xduml", COLUMNS: "xdumr"}.get(column, f"xcol{column}")


def address_params(condition, steps):
    """{name: 0 or 1}: the address bits of each step, as .params, so that every condition of a run reuses one set of
    sources (alterparam and reset between conditions keep the mismatch draw; sources cannot be swapped there)."""
    params = {}
    pairs = [(a, b) for _, a, b in condition.steps()]
    for step in range(steps):
        row_a, row_b = pairs[step] if step < len(pairs) else pairs[-1]
        for bit in range(4):
            params[f"ra{step}b{bit}"] = (row_a >> bit) & 1
            params[f"rb{step}b{bit}"] = (row_b >> bit) & 1
    return params


def pwl(port, points):
    text = " ".join(f"{t:.3f}n {level}" for t, level in points)
    return f"v_{port} {port}_src 0 pwl({text})"


def pwl_alter(port, points, params, vdd):
    """An alter of the port's PWL to a later condition's points, its levels as numbers (no reset between them)."""
    def volts(level):
        if level == "0":
            return 0.0
        name = level.strip("{}").replace("*vdd", "")
        return vdd * (1 if name == "vdd" else params[name])
    text = " ".join(f"{t * 1e-9:.6g} {volts(level):.6g}" for t, level in points)
    return f"alter @v_{port}[pwl] = [ {text} ]"


def pwl_sources(condition, steps):
    """One PWL source a control, as (port, points). Per step: addresses from S0's rising edge, precharge and
    equaliser released at its falling edge, wordlines from S1 rising to S2 falling, precharge back at the next rising
    edge."""
    timing = {"preb": [], "wl_en": []}
    address = {f"addr_{port}_{bit}": [] for port in "ab" for bit in range(4)}
    for step in range(steps):
        s0 = condition.step_start_ns(step) + CLOCK_TO_OUT_NS
        timing["preb"] += [(s0 + CLOCK_NS / 2, 1), (s0 + SHORT_CYCLES * CLOCK_NS, 0)]
        timing["wl_en"] += [(s0 + CLOCK_NS, 1), (s0 + 2.5 * CLOCK_NS, 0)]
        for port in "ab":
            for bit in range(4):
                address[f"addr_{port}_{bit}"].append((s0, f"{{r{port}{step}b{bit}*vdd}}"))
    lines = []
    for port in PORTS:
        points = [(0.0, "0")]
        changes = timing["preb"] if port == "eqb" else timing.get(port)
        if changes is not None:
            for time, level in changes:
                points += [(time, "{vdd}" if not level else "0"), (time + EDGE_NS, "{vdd}" if level else "0")]
        elif port in address:
            previous = "0"
            for time, level in address[port]:
                points += [(time, previous), (time + EDGE_NS, level)]
                previous = level
        elif port == "en_b":
            first = condition.step_start_ns(0) + CLOCK_TO_OUT_NS
            points += [(first, "0"), (first + EDGE_NS, "{vdd}")]
        lines.append((port, points))   # wen, wd, saen stay low: no write, no read; wl_keep low: awake
    return lines


def core_instance(instance):
    """A core behind the controller's output pin cells (sg13g2_buf_2, 40 um of wire), its sense outputs loaded by the
    controller's input pin cells."""
    lines = [f"* core {instance}, its own mismatch draw",
             f"xi{instance} " + " ".join(f"{port}_{instance}" for port in PORTS) + " " +
             " ".join(f"sa_out_{c}_{instance}" for c in range(COLUMNS)) + " vdd 0 knotrow_core"]
    for port in PORTS:
        lines += [f"xpin_{port}_{instance} {port}_{instance} {port}_src vdd 0 {pin_cell(port)}",
                  f"cw_{port}_{instance} {port}_{instance} 0 6f"]
    for c in range(COLUMNS):
        lines += [f"xsa_pin_{c}_{instance} sa_in_{c}_{instance} sa_out_{c}_{instance} vdd 0 sg13g2_buf_1",
                  f"cw_sa_{c}_{instance} sa_out_{c}_{instance} 0 6f"]
    return lines


def background_hold(instance, background, levels=False):
    """The background at the operating point: one node a latch held by a behavioural current source, 1 S to its
    level at time 0 and none from the first time step on (i = 0 for time > 0), so the transient sees the circuit
    alone; the operating point settles the latch's other node. Not .ic: ngspice clears an .ic node's matrix row by
    looking up every node of the matrix at each operating-point iteration, which took 90 s of the 2-core deck's
    operating point here against 10 s with these sources, in the same iterations (notes/statistics-bench-cpu.md).
    With levels, each cell's level is the node lev_R_P of its row and column parity (level_sources), which an alter
    moves between conditions. The dummy columns' cells too, as columns -1 and 16 (they are written so)."""
    lines = []
    for c in range(-1, COLUMNS + 1):
        for r in range(ROWS):
            node = cell_node(instance, r, c)
            if levels:
                level = f"v(lev_{r}_{c % 2})"
            else:
                level = "vdd" if background_bit(r, c, background) else "0"
            name = {-1: "dl", COLUMNS: "dr"}.get(c, c)
            lines.append(f"bhold_{instance}_{r}_{name} {node} 0 i = (time > 0) ? 0 : (v({node}) - {level})")
    return lines


def level_volts(condition, row, parity):
    return condition.vdd * condition.initial_bit(row, parity)


def level_sources(condition):
    """The level each row's cells are held to at the operating point, by column parity; bench-side references of the
    background holds, drawing no current from the circuit."""
    return [f"vlev_{r}_{p} lev_{r}_{p} 0 {level_volts(condition, r, p):g}" for r in range(ROWS) for p in (0, 1)]


def step_window(condition, windows_ns=STEP_WINDOWS_NS):
    """The bench's step control (benches/step_window.va, loaded by the configuration): the condition's fine step
    limit inside each short's windows, its coarse one (the transient's own) between them. The fine limit is a
    .param so that a later condition can halve it with alterparam."""
    windows = " ".join(f"w{k}a={a:.1f}n w{k}b={b:.1f}n" for k, (a, b) in enumerate(windows_ns, 1))
    period = SHORT_CYCLES * CLOCK_NS
    return [f".param step_fine={condition.step_limit_ns}n",
            f".model step_windows step_window first={START_NS + CLOCK_TO_OUT_NS:.1f}n period={period:.1f}n "
            f"fine={{step_fine}} {windows}",
            "nstep_window 0 step_windows"]


def save_lines(saved, per_line=SAVE_PER_LINE):
    """ngspice's save takes a bounded number of names a line: one of about 1,000 printed 'save: too many args.' and
    saved every node, so the names go in lines of SAVE_PER_LINE."""
    return ["save " + " ".join(saved[i:i + per_line]) for i in range(0, len(saved), per_line)]


def condition_measures(instance, condition, prefix):
    """Per step: the two wordlines' half-supply crossings, and both rows' cells once precharge is back."""
    lines = []
    for step, (_, row_a, row_b) in enumerate(condition.steps()):
        s0 = condition.step_start_ns(step)
        for side, row in (("a", row_a), ("b", row_b)):
            lines.append(f"meas tran {prefix}i{instance}_s{step}_t{side} when v(xi{instance}.wl_{row})=$&half rise=1 td={s0:.3f}n")
        for side, row in (("a", row_a), ("b", row_b)):
            for c in range(COLUMNS):
                for node in ("q", "qb"):
                    lines.append(f"meas tran {prefix}i{instance}_s{step}_{side}{node}_{c} find "
                                 f"v({cell_node(instance, row, c, node)}) at={condition.read_ns(step):.3f}n")
    return lines


def deck(bench):
    """A run's deck. Conditions at one step limit follow each other by alter alone: the supply, the sources' PWLs, the
    held levels (level sources) and the temperature (option temp, which takes effect without a reset: measured on a
    transistor's current at 85 C, the same to six digits as after a reset). A condition at another step limit needs
    alterparam and reset, which re-expand the whole netlist (about 10 s a condition for one core); such a run keeps
    its data in the background."""
    instances, conditions = PLANS[bench]
    first = conditions[0]
    steps = max(len(c.steps()) for c in conditions)
    by_alter = len(conditions) > 1 and all(c.step_limit_ns == first.step_limit_ns for c in conditions)
    if not by_alter and any(c.background != first.background for c in conditions):
        raise ValueError(f"{bench}: a run by reset holds one background throughout")
    if not by_alter and any(c.mode for c in conditions):
        raise ValueError(f"{bench}: a chal_mode-1 condition moves the held levels, which only alter does")
    rows = sorted({r for condition in conditions for _, a, b in condition.steps() for r in (a, b)})
    params = address_params(first, steps)
    text = TITLES[bench] + ["* Generated by benches/make_statistics_decks.py from benches/statistics_plan.py; edit those.",
                            f".param vdd={first.vdd}"]
    text += [".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    text += [".include ../cells/knotrow_array.spice",
             ".include ../cells/knotrow_core.spice", "vvdd vdd 0 {vdd}"]
    sources = pwl_sources(first, steps)
    text += [pwl(port, points) for port, points in sources]
    if by_alter:
        text += level_sources(first)
    for instance in range(instances):
        text += core_instance(instance) + background_hold(instance, first.background, by_alter)
    saved = ["v(vdd)"] + [f"v(xi{i}.wl_{r})" for i in range(instances) for r in rows] + \
            [f"v({cell_node(i, r, c, n)})" for i in range(instances) for r in rows for c in range(COLUMNS) for n in ("q", "qb")]
    # noopiter: direct Newton never converged from the background (500 iterations tried, the background then laid by
    # .ic); gmin stepping at once takes about 140 to 200 iterations against 240
    text += step_window(first, WINDOWS.get(bench, STEP_WINDOWS_NS))
    text += [".option noopiter", f".tran 100p {first.end_ns():.3f}n 0 {first.coarse_step_ns}n", ".control"]
    text += save_lines(saved)
    fine_now = first.step_limit_ns
    for k, condition in enumerate(conditions):
        prefix = "" if len(conditions) == 1 else f"{condition.name}_"
        if k == 0:
            text.append("run")
        elif by_alter:
            # the supply, the sources that move (their levels are the supply's), the held levels that move, the
            # temperature
            previous, now = conditions[k - 1], address_params(condition, steps)
            if condition.vdd != previous.vdd:
                text.append(f"alter vvdd dc = {condition.vdd}")
            for (port, points), (_, points_before) in zip(pwl_sources(condition, steps), pwl_sources(previous, steps)):
                alter = pwl_alter(port, points, now, condition.vdd)
                if alter != pwl_alter(port, points_before, params, previous.vdd):
                    text.append(alter)
            text += [f"alter vlev_{r}_{p} dc = {level_volts(condition, r, p):g}" for r in range(ROWS) for p in (0, 1)
                     if level_volts(condition, r, p) != level_volts(previous, r, p)]
            if condition.temp != previous.temp:
                text.append(f"option temp={condition.temp}")
            params = now
            text += [f"tran 100p {condition.end_ns():.3f}n 0 {condition.coarse_step_ns}n"]
        else:
            changed = {name: value for name, value in address_params(condition, steps).items() if value != params[name]}
            params.update(changed)
            text += [f"alterparam vdd={condition.vdd}"] + [f"alterparam {name}={value}" for name, value in changed.items()]
            if condition.step_limit_ns != fine_now:
                text.append(f"alterparam step_fine={condition.step_limit_ns}n")
                fine_now = condition.step_limit_ns
            # temperature after reset: reset reloads the deck with the run's own .temp (shared notes, measured here)
            text += ["reset", f"option temp={condition.temp}", f"tran 100p {condition.end_ns():.3f}n 0 {condition.coarse_step_ns}n"]
        text += ["rusage totiter traniter tranpoints trantime", f"meas tran {prefix}vdd_v find v(vdd) at=1n", f"let half = {prefix}vdd_v / 2"]
        for instance in range(instances):
            text += condition_measures(instance, condition, prefix)
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def main(names):
    for bench in names or PLANS:
        (HERE / f"{bench}.sp").write_text(deck(bench))


if __name__ == "__main__":
    main(sys.argv[1:])
