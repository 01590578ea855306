"""Writes benches/read_split.sp: the read's sense timing on the core behind its header, each control launched as the
routed controller launches it at the corner (benches/controller_launch.inc), every column read."""

import sys
from pathlib import Path

from knotrow_plan import pin_cell

HERE = Path(__file__).resolve().parent
COLUMNS = 16
ROWS = 16
EDGE_NS = 0.05        # PWL edge into the pin cells; the pin cells make the real edge
CLOCK_NS = 5.0
CAPTURE_NS = 7.5      # from the falling edge that raises saen to the rising edge after R1
FINE_PS = 20          # step limit from 0.2 to 1.8 ns after each read's falling edge: the split moves up to 3 mV/ps
EDGE_PS = 100         # from 0.1 ns before each clock edge to 1.2 ns after it, and to 3.5 ns after a read's edge
COARSE_PS = 500       # between them, where only the rail's recovery moves
END_NS = 35.2        # just past the second capture edge
PORTS = ["preb", "eqb", "wen", "wd", "saen", "wl_en"] + [f"addr_a_{b}" for b in range(4)] + \
        [f"addr_b_{b}" for b in range(4)] + ["en_b", "wl_keep"]   # knotrow_core's control inputs, in its port order

# The operations (doc/controller_timing.md, rtl/knotrow_ctrl_gated.sv): W0 W1 write row 14 from 5 ns, R0 R1 read row
# 15 from 15 ns and row 14 from 25 ns; captures at 25 and 35 ns. Background 0: cell (r, c) holds (r + c) mod 2, but
# row 14 starts at its complement so that the write flips every cell, and each sense latch starts opposite to its
# first read. wd is the row's data bg ^ r[0] for the operation that starts at each rising edge.
WRITE_ROW, READS = 14, ((15, 15.0), (14, 25.0))
# (edge time ns, new level): every change of each control group, from its register's clock edge
EVENTS = {
    "pre": [(5.0, 1), (12.5, 0), (17.5, 1), (25.0, 0), (27.5, 1), (35.0, 0)],   # 1: precharge and equaliser off
    "wen": [(5.0, 1), (12.5, 0)],
    "wl_en": [(7.5, 1), (10.0, 0), (17.5, 1), (22.5, 0), (27.5, 1), (32.5, 0)],
    "saen": [(17.5, 1), (22.5, 0), (27.5, 1), (32.5, 0)],
    "wd": [(5.0, 0), (15.0, 1), (25.0, 0)],
    "addr_a_0": [(15.0, 1), (25.0, 0)],
}
START = {"pre": 0, "wen": 0, "wl_en": 0, "saen": 0, "wd": 1, "addr_a_0": 0}   # row 14's address before 5 ns
HELD = {"addr_a_1": 1, "addr_a_2": 1, "addr_a_3": 1, "addr_b_0": 0, "addr_b_1": 0, "addr_b_2": 0, "addr_b_3": 0,
        "en_b": 0, "wl_keep": 0}
# each port's source: its group; saen takes its early arrival (the read's worst order), every other its late one
GROUP = {"preb": "pre", "eqb": "pre", "wen": "wen", "wl_en": "wl_en", "saen": "saen", "wd": "wd", "addr_a_0": "addr_a_0"}
SIDE = {"saen": "early"}


def cell_bit(row, column):
    if row == WRITE_ROW:
        return 1 - (row + column) % 2
    return (row + column) % 2


def launch(group, edge_ns, level):
    """The parameter of the group's arrival after that edge for that transition."""
    edge = "re" if edge_ns % CLOCK_NS == 0 else "fe"
    side = SIDE.get(group, "late")
    table = "addr" if group.startswith("addr") else group
    return f"launch_{side}_{table}_{edge}_{'rise' if level else 'fall'}"


def source(port):
    group = GROUP.get(port, port)
    events = EVENTS.get(group)
    if events is None:
        return f"v_{port} {port}_src 0 {'{vdd}' if HELD[port] else 0}"
    level = START[group]
    points = [f"0 {'{vdd}' if level else 0}"]
    for edge_ns, new in events:
        start = f"{edge_ns}n+{launch(group, edge_ns, new)}"
        points.append(f"{{{start}}} {'{vdd}' if level else 0}")
        points.append(f"{{{start}+{EDGE_NS}n}} {'{vdd}' if new else 0}")
        level = new
    return f"v_{port} {port}_src 0 pwl({' '.join(points)})"


def deck():
    lines = ["* read_split: the read's sense timing on the core (decoder, the 16 drawn columns, sense timer, control buffers)",
             "* behind its header and decap, each control launched as the routed controller launches it at the corner.",
             ".param vdd=1.2",
             ".include ../cells/knotrow_array.spice",
             ".include ../cells/knotrow_core.spice",
             ".include ../cells/knotrow_header.spice",
             "* generated from make flow's timing (scripts/launch_table.py): the slow, typical or fast corner by the supply",
             ".include controller_launch.inc",
             "vvdd vdd 0 {vdd}",
             "* awake: sleep low through the controller's pin, vddv from the header with its decap",
             "v_sleep sleep_src 0 0",
             "xpin_sleep sleep sleep_src vdd 0 sg13g2_buf_2",
             "cw_sleep sleep 0 6f",
             "xhdr sleep vdd vddv 0 knotrow_header",
             "* sources at each register's clock edge plus the control's arrival (late; saen early), into the controller's",
             "* output pin cells and 40 um of wire"]
    lines += [source(port) for port in PORTS]
    lines.append("xcore " + " ".join(PORTS) + " " + " ".join(f"sa_out_{c}" for c in range(COLUMNS)) + " vddv 0 knotrow_core")
    for port in PORTS:
        lines += [f"xpin_{port} {port} {port}_src vdd 0 {pin_cell(port)}", f"cw_{port} {port} 0 6f"]
    lines.append("* each sense output: 40 um of wire to the controller's input pin")
    for c in range(COLUMNS):
        lines += [f"xsa_pin_{c} sa_in_{c} sa_out_{c} vdd 0 sg13g2_buf_1", f"cw_sa_{c} sa_out_{c} 0 6f"]
    lines.append("* the background at the operating point, one node a latch (1 S at time 0, none after: not .ic, which costs")
    lines.append("* ngspice a matrix sweep per node at every operating-point iteration); each sense latch opposite its first read")
    for c in range(-1, COLUMNS + 1):   # -1 and 16: the dummy columns' cells, as those columns
        column = {-1: "xduml", COLUMNS: "xdumr"}.get(c, f"xcol{c}")
        for r in range(ROWS):
            node = f"xcore.xarr.{column}_xc{r}_q"
            name = {-1: "dl", COLUMNS: "dr"}.get(c, c)
            lines.append(f"bhold_{r}_{name} {node} 0 i = (time > 0) ? 0 : (v({node}) - {'vdd' if cell_bit(r, c) else '0'})")
        if column != f"xcol{c}":
            continue
        node = f"xcore.xarr.xcol{c}_xsa_q"
        first = cell_bit(READS[0][0], c)
        lines.append(f"bhold_sa_{c} {node} 0 i = (time > 0) ? 0 : (v({node}) - {'0' if first else 'vdd'})")
    first_fall = READS[0][1] + CLOCK_NS / 2
    half = CLOCK_NS / 2
    lines += [f"* the step limit (benches/step_window.va): {EDGE_PS} ps from 0.1 ns before each clock edge to 1.2 ns after it, "
              f"{FINE_PS} ps",
              f"* from 0.2 to 1.8 ns after each read's falling edge and {EDGE_PS} ps to 3.5 ns after it (the outputs settle), "
              f"{COARSE_PS} ps between",
              f".model edge_windows step_window first=5n period={CLOCK_NS}n fine={EDGE_PS}p "
              f"w1a=-0.1n w1b=1.2n w2a={half - 0.1}n w2b={half + 1.2}n w3a=0 w3b=0 w4a=0 w4b=0",
              f".model read_windows step_window first={first_fall}n period={2 * CLOCK_NS}n fine={FINE_PS}p "
              "w1a=0.2n w1b=1.8n w2a=0 w2b=0 w3a=0 w3b=0 w4a=0 w4b=0",
              f".model settle_windows step_window first={first_fall}n period={2 * CLOCK_NS}n fine={EDGE_PS}p "
              "w1a=1.8n w1b=3.5n w2a=0 w2b=0 w3a=0 w3b=0 w4a=0 w4b=0",
              "nstep_edges 0 edge_windows",
              "nstep_read 0 read_windows",
              "nstep_settle 0 settle_windows"]
    lines += [".control", measures(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures():
    saved = ["v(xcore.saen_d)", "v(vddv)", f"v(xcore.wl_{WRITE_ROW})"] + \
            [f"v(xcore.wl_{row})" for row, _ in READS if row != WRITE_ROW]
    for c in range(COLUMNS):
        saved += [f"v(xcore.xarr.xcol{c}_bl)", f"v(xcore.xarr.xcol{c}_blb)", f"v(sa_out_{c})",
                  f"v(xcore.xarr.xcol{c}_xc{WRITE_ROW}_q)"]
    lines = [f"save {' '.join(saved[i:i + 32])}" for i in range(0, len(saved), 32)]
    lines += [f"tran {COARSE_PS}p {END_NS}n 0 {COARSE_PS}p",
              "let half = v(vddv)[0] / 2",
              f"let splits = vector({2 * COLUMNS})",
              f"let settles = vector({2 * COLUMNS})",
              f"let fires = vector(2)",
              "let read_errors = 0",
              "let write_errors = 0"]
    write_check = READS[0][1] - 3.0   # the write's wordline fell at 10 ns, wen at 12.5 ns
    for c in range(COLUMNS):
        lines.append(f"meas tran w_q_{c} find v(xcore.xarr.xcol{c}_xc{WRITE_ROW}_q) at={write_check}n")
        lines.append(f"let write_errors = write_errors + (w_q_{c} {'lt' if (WRITE_ROW + c) % 2 else 'gt'} half)")
    for k, (row, rising) in enumerate(READS):
        fall = rising + CLOCK_NS / 2
        window = f"from={fall}n to={fall + CLOCK_NS}n"
        lines += [f"meas tran r{k}_fire when v(xcore.saen_d)=$&half rise=1 {window}",
                  f"meas tran r{k}_wl when v(xcore.wl_{row})=$&half rise=1 {window}",
                  f"let fires[{k}] = 1e9 * (r{k}_fire - {fall}n)"]
        for c in range(COLUMNS):
            bit = (row + c) % 2
            index = k * COLUMNS + c
            capture = fall + CAPTURE_NS
            # settled: within 10 % of vddv as it is at each moment (the output stage runs on vddv, which dips as the
            # sense amplifiers fire and the precharge restores)
            lines.append(f"let out_{c}_{'high' if bit else 'low'} = v(sa_out_{c}) - {'0.9' if bit else '0.1'} * v(vddv)")
            lines += [f"meas tran r{k}_bl_{c} find v(xcore.xarr.xcol{c}_bl) when v(xcore.saen_d)=$&half rise=1 {window}",
                      f"meas tran r{k}_blb_{c} find v(xcore.xarr.xcol{c}_blb) when v(xcore.saen_d)=$&half rise=1 {window}",
                      f"let splits[{index}] = 1000 * abs(r{k}_bl_{c} - r{k}_blb_{c})",
                      (f"meas tran r{k}_settle_{c} when out_{c}_high=0 rise=last from={fall}n to={capture}n"
                       if bit else
                       f"meas tran r{k}_settle_{c} when out_{c}_low=0 fall=last from={fall}n to={capture}n"),
                      f"let settles[{index}] = 1e9 * (r{k}_settle_{c} - {fall}n)",
                      f"meas tran r{k}_out_{c} find v(sa_out_{c}) at={capture}n",
                      f"let read_errors = read_errors + (r{k}_out_{c} {'lt' if bit else 'gt'} half)"]
        lines.append(f"let r{k}_wl_ns = 1e9 * (r{k}_wl - {fall}n)")
    lines += ["let read_split_min_mv = vecmin(splits)",
              "let read_split_max_mv = vecmax(splits)",
              "let read_settle_ns = vecmax(settles)",
              "let read_settle_margin_ns = 2.0 - read_settle_ns",
              "let fire_ns = vecmax(fires)",
              "let wordline_ns = (r0_wl_ns + r1_wl_ns + abs(r0_wl_ns - r1_wl_ns)) / 2",
              "let vddv_min_v = vecmin(v(vddv))",
              "print read_split_min_mv read_split_max_mv read_settle_ns read_settle_margin_ns read_errors write_errors",
              "print fire_ns wordline_ns vddv_min_v",
              "rusage all"]
    return "\n".join(lines)


def main():
    text = deck()
    (HERE / "read_split.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
