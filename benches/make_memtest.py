"""Writes benches/memtest.sp: the controller's selftest of both backgrounds on the core behind its header, the core's
controls driven through the controller's output pin cells in the controller's order of events (rtl/, checked half
cycle by half cycle by tests/test_memtest_timing.py), every sense output probed at its capture edge."""

import sys
from pathlib import Path

from knotrow_plan import CLOCK_NS, COLUMNS, ROWS, SETS, expected_cell, pin_cell

HERE = Path(__file__).resolve().parent
EDGE_NS = 0.05           # PWL edge into the pin cells; the pin cells make the real edge
CLOCK_TO_OUT_NS = 0.1    # the controller's flops: outputs move this long after their clock edge
FIRST_EDGE_NS = 5.0      # the first selftest's accepting edge E0; before it the core sits precharged
ADDRESS_PERIOD_NS = 10.0  # each selftest op is two cycles: its addresses move at its first rising edge
ADDRESS_WINDOW_NS = 2.5   # the step bounded from each address edge to this long after it ...
ADDRESS_FINE_PS = 50      # ... to this
SAMPLE_BEFORE_NS = 0.5   # each read's sense outputs are sampled this long before its capture edge
PORTS = ["preb", "eqb", "wen", "wd", "saen", "wl_en"] + [f"addr_a_{b}" for b in range(4)] + \
        [f"addr_b_{b}" for b in range(4)] + ["en_b", "wl_keep"]   # knotrow_core's control inputs, in its port order
SAVE_PER_LINE = 64
# rtl/knotrow_ctrl_gated.sv's phase tables: {preb, wl_en, wen} from the rising edge, {preb, wl_en, wen, saen} from the
# falling edge (eqb follows preb); a cycle with no operation holds them all low (precharge on)
HIGH_HALF = {"W0": (1, 0, 1), "W1": (1, 0, 1), "R0": (0, 0, 0), "R1": (1, 1, 0)}
LOW_HALF = {"W0": (1, 1, 1, 0), "W1": (0, 0, 0, 0), "R0": (1, 1, 0, 1), "R1": (1, 0, 0, 0)}
PAIRS = [(0, 2), (1, 3), (4, 6), (5, 7), (8, 10), (9, 11), (12, 14), (13, 15)]   # the selftest's double-row writes


def selftest_ops():
    """[(op, addr_a, addr_b, en_b)] a cycle, from the cycle after the accepting edge: eight double-row writes of 2
    cycles (rows of one parity, one datum), then rows 0 to 15 read, 2 cycles each; the capture edge ends the last
    read. addr_b keeps its last write's row through the reads."""
    ops = []
    for a, b in PAIRS:
        ops += [("W0", a, b, 1), ("W1", a, b, 1)]
    for row in range(ROWS):
        ops += [("R0", row, PAIRS[-1][1], 0), ("R1", row, PAIRS[-1][1], 0)]
    return ops


def schedule():
    """([(challenge name, accepting edge ns)], every cycle from the first accepting edge on as (start ns, op or None,
    addr_a, addr_b, en_b, wd), end ns). The registers as the RTL has them: the accepting edge loads addr_a = 15 and
    the background, and wd = background xor addr_a[0] at every rising edge from the background held before that
    edge. After the capture edge the controller is IDLE for a cycle, and the next start is taken at the edge after."""
    runs, cycles, t = [], [], FIRST_EDGE_NS
    addr_a, addr_b, en_b, background = 0, 0, 0, 0   # as the gated part's reset leaves them
    for challenge in SETS["memtest"]["challenges"]:
        runs.append((challenge.name, t))
        addr_a, wd, background = 15, background ^ 1, challenge.background
        cycles.append((t, None, addr_a, addr_b, en_b, wd))   # SELFTEST entered, no operation yet
        t += CLOCK_NS
        for op, addr_a, addr_b, en_b in selftest_ops():
            cycles.append((t, op, addr_a, addr_b, en_b, background ^ (addr_a & 1)))
            t += CLOCK_NS
        cycles.append((t, None, addr_a, addr_b, en_b, background ^ (addr_a & 1)))   # IDLE at the capture edge
        t += CLOCK_NS
    return runs, cycles, t + CLOCK_NS


def levels(cycles):
    """{port: [(time ns, 0 or 1)]} at each clock edge's output time: the double-edge controls per half cycle, saen from
    the falling edge, the addresses, en_b and wd from the rising edge."""
    changes = {port: [] for port in PORTS}
    for start, op, addr_a, addr_b, en_b, wd in cycles:
        rise, fall = start + CLOCK_TO_OUT_NS, start + CLOCK_NS / 2 + CLOCK_TO_OUT_NS
        high = HIGH_HALF.get(op, (0, 0, 0))
        low = LOW_HALF.get(op, (0, 0, 0, 0))
        for port, value in (("preb", high[0]), ("eqb", high[0]), ("wl_en", high[1]), ("wen", high[2])):
            changes[port].append((rise, value))
        for port, value in (("preb", low[0]), ("eqb", low[0]), ("wl_en", low[1]), ("wen", low[2]), ("saen", low[3])):
            changes[port].append((fall, value))
        for bit in range(4):
            changes[f"addr_a_{bit}"].append((rise, (addr_a >> bit) & 1))
            changes[f"addr_b_{bit}"].append((rise, (addr_b >> bit) & 1))
        changes["en_b"].append((rise, en_b))
        changes["wd"].append((rise, wd))
    return changes


def pwl(port, changes):
    points, level = [(0.0, 0)], 0
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"v_{port} {port}_src 0 pwl({text})"


def cell(row, column, node="q"):
    """A cell node inside the drawn array, whose flat extracted netlist names the schematic's xcol2/xc3/q as
    xcol2_xc3_q; columns -1 and 16 are the dummy columns xduml and xdumr."""
    name = {-1: "xduml", COLUMNS: "xdumr"}.get(column, f"xcol{column}")
    return f"xcore.xarr.{name}_xc{row}_{node}"


def powered_state():
    """vddv up at the operating point and every cell holding the complement of the first selftest's background, so
    that the first selftest flips every cell one way and the second every cell back. One node a latch is held by a
    behavioural current source of 1 S to its level at time 0 and none from the first time step on; the operating
    point settles the other node (not .ic: ngspice clears an .ic node's matrix row by looking up every node of the
    matrix at each operating-point iteration, notes/statistics-bench-cpu.md)."""
    first = SETS["memtest"]["challenges"][0].background
    lines = ["* powered at the operating point: vddv up, each cell holding the complement of the first background",
             "* (the dummy columns' cells as columns -1 and 16)",
             ".ic v(vddv)={vdd}"]
    for column in range(-1, COLUMNS + 1):
        for row in range(ROWS):
            node = cell(row, column)
            level = "0" if expected_cell(first, row, column) else "vdd"
            name = {-1: "dl", COLUMNS: "dr"}.get(column, column)
            lines.append(f"bhold_{row}_{name} {node} 0 i = (time > 0) ? 0 : (v({node}) - {level})")
    return lines


def deck():
    runs, cycles, end = schedule()
    changes = levels(cycles)
    lines = ["* memtest: the controller's selftest of both backgrounds on all 256 cells, on the core behind its header; every",
             "* sense output probed at its capture edge.",
             "* Generated by benches/make_memtest.py from benches/knotrow_plan.py; edit those, not this file.",
             ".param vdd=1.2",
             ".include ../cells/knotrow_array.spice",
             ".include ../cells/knotrow_core.spice",
             "vvdd vdd 0 {vdd}",
             "* the header on from the start (its sleep input low through the always-on driver), its decap on vddv",
             "vsleep sleep_src 0 0", "xdrv_sleep sleep sleep_src vdd 0 sg13g2_buf_2", "xhdr sleep vdd vddv 0 knotrow_header",
             "* the controller's order of events at 200 MHz, 0.1 ns after each clock edge (rtl/knotrow_ctrl_gated.sv)"]
    lines += [pwl(port, changes[port]) for port in PORTS]
    lines.append("* the core's controls through the controller's output pin cells and 40 um of wire (knotrow_macro); its sense")
    lines.append("* outputs loaded by the controller's input pins")
    lines.append("xcore " + " ".join(PORTS) + " " + " ".join(f"sa_out_{c}" for c in range(COLUMNS)) + " vddv 0 knotrow_core")
    for port in PORTS:
        lines += [f"xpin_{port} {port} {port}_src vdd 0 {pin_cell(port)}", f"cw_{port} {port} 0 6f"]
    for c in range(COLUMNS):
        lines += [f"xsa_pin_{c} sa_in_{c} sa_out_{c} vdd 0 sg13g2_buf_1", f"cw_sa_{c} sa_out_{c} 0 6f"]
    lines += powered_state()
    saved = ["v(vdd)", "v(vddv)"] + [f"v(sa_out_{c})" for c in range(COLUMNS)]
    # Step control: the bench judges bits, and every control edge is a source breakpoint, so the step may grow to
    # 0.5 ns between edges and the truncation error to twice ngspice's default: 30 % fewer Newton iterations, every
    # sense output within 0.5 mV and each write's flip 19 ps later (3.4 %) at ss_cold (notes/memtest-step-control.md).
    # vntol 1e-4: the Newton test of nodes near ground at 0.1 mV, 3 to 4 % fewer iterations, the same bits and
    # sa_worst_v within 0.01 % at tt and ss_cold (notes/solver-options.md)
    # The drawn decoder's predecode and select lines settle 1 to 3 ns after each op's address edge (every 10 ns, 0.1 ns
    # after the op's first rising edge); with the step free to grow to 0.5 ns there, runs stopped on 'timestep too
    # small' (fs_hot in the CI run of 800e0ff): 50 ps from the edge to 2.5 ns after it (benches/step_window.va),
    # which ran all five corners through by hand at 1.4 times the time (notes/decoder-narrow-fingers.md)
    lines += [".option trtol=15 vntol=1e-4",
              f".model address_windows step_window first={CLOCK_TO_OUT_NS}n period={ADDRESS_PERIOD_NS}n "
              f"fine={ADDRESS_FINE_PS}p w1a=0 w1b={ADDRESS_WINDOW_NS}n w2a=0 w2b=0 w3a=0 w3b=0 w4a=0 w4b=0",
              "nstep_address 0 address_windows",
              f".tran 100p {end:.3f}n 0 0.5n", ".control"]
    lines += ["save " + " ".join(saved[i:i + SAVE_PER_LINE]) for i in range(0, len(saved), SAVE_PER_LINE)]
    lines += ["run", "rusage all", "meas tran vdd_v find v(vdd) at=1n"]
    for name, e0 in runs:
        for row in range(ROWS):
            # row r is read in cycles 17 + 2r and 18 + 2r after E0; its capture edge ends the second
            at = e0 + (1 + 2 * len(PAIRS) + 2 * (row + 1)) * CLOCK_NS - SAMPLE_BEFORE_NS
            for column in range(COLUMNS):
                lines.append(f"meas tran {name}_sa_r{row}_c{column} find v(sa_out_{column}) at={at:.3f}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    if argv:
        print("make_memtest.py (writes memtest.sp beside it)", file=sys.stderr)
        return 2
    (HERE / "memtest.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
