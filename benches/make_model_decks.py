"""Writes the block decks from which the macro's timed model takes its parameters (benches/model_*.sp).

Each deck holds the macro's header and core as macro_block.inc lays them out: the same instances in the same order as
knotrow_macro_mixed, so that a sample's mismatch draw reaches every header and core device as in the full-macro
decks (the kit draws each device's mismatch as the netlist is expanded, in order). The controller is left out; the
core's controls come from kit buffers on vdd, as the controller's output pins drive them.

model_cell.sp: one nominal bitcell reading q = 0 onto a bitline held at the supply, and copies with one device's
threshold or beta moved: the read current and its sensitivities at the corner. With the ramp deck's print of each
cell device's drawn threshold shift, factuo, w and l (added by benches/model_bench.py, which finds the devices in the
netlist by their nets), they give each cell's read current on both sides in this sample's draw.

model_ramp.sp: transient. sleep falls through the controller's sleep pin cell (inv_2 on vdd); the header ramps vddv
into the core held as the controller holds it through the wake-up; then one write and one read of row 0 as the
controller times them. It gives the vddv ramp (sleep at half supply to vddv at 95 %), the sense delay (saen at
half supply to each changed sa_out at half supply, at the controller's sa_out pin cell) and the output delay (a
kit flop of the controller's register, its buf_2 output pin and the chip-side buf_1 load: clock edge to the pin
at half supply).
"""

import sys
from pathlib import Path

from knotrow_plan import COLUMNS, ROWS, pin_cell

HERE = Path(__file__).resolve().parent
EDGE_NS = 0.05
# nodes of the drawn array, flat: the schematic's xcol2/xc3/q is the net xcol2_xc3_q
CELL = "xdut.xcore.xarr.xcol{column}_xc{row}_{node}"
BITLINE = "xdut.xcore.xarr.xcol{column}_{line}"
CONTROLS = ["preb", "eqb", "wen", "wd", "saen", "wl_en", "addr_a_0", "addr_a_1", "addr_a_2", "addr_a_3",
            "addr_b_0", "addr_b_1", "addr_b_2", "addr_b_3", "en_b", "wl_keep"]
SA = [f"sa_out_{c}" for c in range(COLUMNS)]


def block_instance():
    """The header and core, driven from the pin nodes NAME (each a kit buffer's output, as the controller's pins)."""
    ports = " ".join(["vdd", "0", "sleep", *CONTROLS, *SA])
    lines = [f"xdut {ports} knotrow_macro_block"]
    for name in CONTROLS:
        lines.append(f"xpin_{name} {name} {name}_src vdd 0 {pin_cell(name)}")
    lines.append("xpin_sleep sleep sleep_n_src vdd 0 sg13g2_inv_2")
    for c in range(COLUMNS):
        lines.append(f"xsa_pin_{c} sa_in_{c} sa_out_{c} vdd 0 sg13g2_buf_1")  # the controller's sa_out pin cell
    return lines


def fixed(name, level):
    return f"v_{name}_src {name}_src 0 {'{vdd}' if level else '0'}"


def pwl(name, changes, start_level=0):
    """A PWL source from [(time ns, 0 or 1)]; levels scale with {vdd}, edges EDGE_NS long."""
    points, level = [(0.0, start_level)], start_level
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    return f"v_{name}_src {name}_src 0 pwl({' '.join(f'{t:.3f}n ' + ('{vdd}' if v else '0') for t, v in points)})"


# model_cell.sp: one nominal bitcell (the kit's devices with mm_ok = 0, sizes as cells/knotrow_bitcell.spice) at the
# corner, in copies with one device moved:
#  read copies: q = 0 read onto bl held at the supply, wordline at the supply: the read current;
#  flip copies: q = 1, bl swept down from the supply with blb held there: the bl level at which the cell flips.
# A device's threshold moves through a source in series with its gate (weaker by STEP_V: an NMOS gate down, a PMOS
# gate up, as a positive delvto of the kit's model does), its beta through its m.
STEP_V, STEP_M = 0.03, 1.15   # large enough for the flip sweep's 0.1 % steps to resolve
FLIP_FROM, FLIP_TO = 0.75, 0.15   # the flip copies' bl sweep, as a share of the supply
READ_DEVICES = ("pg_q", "pd_q")
FLIP_DEVICES = ("pg_q", "pu_q", "pd_qb", "pu_qb")


SIZES = {"pd": (0.30, 0.13), "pg": (0.15, 0.13), "pu": (0.15, 0.26)}   # w, l in um, as cells/knotrow_bitcell.spice
MOVES = ("vt", "factuo", "w", "l")


def copies(devices):
    """[(name, device, move or None)]: the nominal copy, then each device's threshold, factuo (its current factor, as
    the device's m), drawn width and drawn length, each moved alone: the kit draws w and l apart from factuo, and a
    narrower or shorter device is not simply a weaker or stronger one (its threshold moves with w and l)."""
    return [("base", None, None)] + [(f"{d}_{p}", d, p) for d in devices for p in MOVES]


def bitcell_devices(name, q, qb, bl, blb, gates, m, size):
    """The six devices of a nominal bitcell (mm_ok = 0), sizes and junctions as cells/knotrow_bitcell.spice: name(device)
    the instance's name, q, qb, bl, blb its nodes, gates {device: gate node}, m {device: m}, size {device: [w, l] um}."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    small, large = "ad=0.051p as=0.051p pd=0.98u ps=0.98u", "ad=0.102p as=0.102p pd=1.28u ps=1.28u"
    kit = {d: f"w={size[d][0]:.5g}u l={size[d][1]:.5g}u ng=1 m={m[d]} mm_ok=0" for d in gates}
    return [f"{name('pd_q')} {q} {gates['pd_q']} 0 0 {n} {kit['pd_q']} {large}",
            f"{name('pd_qb')} {qb} {gates['pd_qb']} 0 0 {n} {kit['pd_qb']} {large}",
            f"{name('pg_q')} {bl} {gates['pg_q']} {q} 0 {n} {kit['pg_q']} {small}",
            f"{name('pg_qb')} {blb} {gates['pg_qb']} {qb} 0 {n} {kit['pg_qb']} {small}",
            f"{name('pu_q')} {q} {gates['pu_q']} vdd vdd {p} {kit['pu_q']} {small}",
            f"{name('pu_qb')} {qb} {gates['pu_qb']} vdd vdd {p} {kit['pu_qb']} {small}"]


def cell_copy(kind, name, device, what):
    """One copy's lines: nodes q_K, qb_K, bl_K, blb_K with K = kind_name."""
    k = f"{kind}_{name}"
    gates = {"pd_q": f"qb_{k}", "pd_qb": f"q_{k}", "pg_q": "vdd", "pg_qb": "vdd", "pu_q": f"qb_{k}", "pu_qb": f"q_{k}"}
    m = {d: 1.0 for d in gates}
    size = {d: list(SIZES[d.split("_")[0]]) for d in gates}
    lines = [f"* {kind} copy {name}"]
    if what == "vt":
        sign = 1 if device.startswith("pu") else -1   # weaker: NMOS gate down, PMOS gate up
        lines.append(f"vs_{k} g_{k} {gates[device]} {sign * STEP_V}")
        gates[device] = f"g_{k}"
    elif what == "factuo":
        m[device] = STEP_M
    elif what in ("w", "l"):
        size[device]["wl".index(what)] *= STEP_M   # the junctions stay as drawn
    lines += bitcell_devices(lambda d: f"x{d}_{k}", f"q_{k}", f"qb_{k}", f"bl_{k}", f"blb_{k}", gates, m, size)
    if kind == "read":
        lines += [f"vbl_{k} vdd bl_{k} 0", f"vblb_{k} vdd blb_{k} 0", f".nodeset v(q_{k})=0 v(qb_{k})={{vdd}}"]
    else:
        lines += [f"vsweep_{k} sweep_{k} 0 0", f"b_bl_{k} bl_{k} 0 v = vdd * (1 - v(sweep_{k}))", f"vblb_{k} vdd blb_{k} 0",
                  f".nodeset v(q_{k})={{vdd}} v(qb_{k})=0"]
    return lines


def cell_deck():
    lines = ["* model_cell: read current and flip level of one nominal bitcell and their sensitivities, for the macro's",
             "* timed model. Generated by benches/make_model_decks.py; edit that, not this file.",
             "* Sizes and junctions as cells/knotrow_bitcell.spice; mm_ok = 0, so no copy draws mismatch.",
             "* Each flip copy has its sweep to itself: a cell that snaps makes ngspice solve afresh, which would",
             "* flip every copy swept with it.",
             ".param vdd=1.2", "vvdd vdd 0 {vdd}"]
    for name, device, what in copies(READ_DEVICES):
        lines += cell_copy("read", name, device, what)
    for name, device, what in copies(FLIP_DEVICES):
        lines += cell_copy("flip", name, device, what)
    lines += [".control", "op",
              "print " + " ".join(f"i(vbl_read_{name})" for name, *_ in copies(READ_DEVICES)),
              ]
    # bl from 75 % down to 15 % of the supply: the nominal cell flips near 41 % at every corner (meas fails if not)
    for name, *_ in copies(FLIP_DEVICES):
        lines += [f"dc vsweep_flip_{name} {1 - FLIP_FROM:.2f} {1 - FLIP_TO:.2f} 0.001", "let half = v(vdd)[0] / 2",
                  f"meas dc flip_{name} when v(qb_flip_{name})=$&half rise=1"]  # the cell flips: qb rises
    lines += [".endc", ".end"]
    return lines


# model_ramp.sp timing (ns): sleep falls at SLEEP_NS; the write of row 0 and its read follow the controller's phases at
# 5 ns cycles (rtl/knotrow_ctrl_gated.sv: a write W0, W1; a read R0, R1 with wl_en and saen from R0's falling edge to R1's)
SLEEP_NS = 2.0
WAKE_COUNT_NS = 15.0   # sleep falling to wake_done: 3 cycles (the wake chain, rtl/knotrow_ctrl_wake.sv)
WRITE_NS = 20.0        # W0's rising edge
READ_NS = WRITE_NS + 10.0
FLOP_CLK_NS = (5.0, 10.0)  # the output flop's clock edges: D rises before the first, falls before the second
END_NS = READ_NS + 10.0   # the read's sense outputs settle about 4 ns after R0's rising edge


def ramp_deck():
    lines = ["* model_ramp: vddv ramp, sense delay and output delay at the corner, for the macro's timed model",
             "* Generated by benches/make_model_decks.py; edit that, not this file.",
             ".param vdd=1.2", ".include macro_block.inc", "vvdd vdd 0 {vdd}"]
    lines.append(pwl("sleep_n", [(SLEEP_NS, 1)]))
    w, r = WRITE_NS, READ_NS
    # write row 0 with wd = 0 (columns take wd ^ c[0]): preb, eqb and wen rise at W0's rise, wen falls at W1's fall;
    # wl_en high from W0's fall to W1's fall; preb falls at W1's fall. Read: preb rises at R0's fall, wl_en and saen
    # from R0's fall to R1's fall, preb falls at the rising edge after R1.
    changes = {
        "preb": [(w + 2.5, 1), (w + 7.5, 0), (r + 2.5, 1), (r + 10.0, 0)],
        "eqb": [(w + 2.5, 1), (w + 7.5, 0), (r + 2.5, 1), (r + 10.0, 0)],
        "wen": [(w + 2.5, 1), (w + 7.5, 0)],
        "wl_en": [(w + 2.5, 1), (w + 7.5, 0), (r + 2.5, 1), (r + 7.5, 0)],
        "saen": [(r + 2.5, 1), (r + 7.5, 0)],
    }
    # the wordline keepers on through the ramp, off at the wake count's end (wake_done, 3 cycles after sleep falls)
    changes["wl_keep"] = [(SLEEP_NS + WAKE_COUNT_NS, 0)]
    for name in CONTROLS:
        lines.append(pwl(name, changes.get(name, []), start_level=1 if name == "wl_keep" else 0))
    lines += block_instance()
    lines += output_path("vdd")
    saves = ["v(vdd)", "v(sleep)", "v(xdut.vddv)", "v(saen)", "v(oclk_in)", "v(opin)"] + [f"v(sa_out_{c})" for c in range(COLUMNS)]
    lines += [".ic v(xdut.vddv)=0", f".tran 100p {END_NS:.1f}n 0 0.1n", ".control", "save " + " ".join(saves), "run",
              "rusage all", "meas tran vdd_v find v(vdd) at=1n", "let half = vdd_v / 2", "let v95 = 0.95 * vdd_v",
              "meas tran t_sleep when v(sleep)=$&half fall=1",
              "meas tran t_vddv95 when v(xdut.vddv)=$&v95 rise=1",
              f"meas tran t_saen when v(saen)=$&half rise=1 from={READ_NS}n",
              f"let t_before = {READ_NS + 2.0:.1f}e-9", f"let t_after = {END_NS - 0.1:.1f}e-9"]
    # row 0 written with wd = 0 holds 0 in the even columns and 1 in the odd; each sense output holds its power-up
    # state until this first read, so the outputs that change in it give the sense delay (a measure of an output that
    # does not change fails, and benches/model_bench.py asks for none of those)
    for c in range(COLUMNS):
        lines += [f"meas tran sa_before_{c} find v(sa_out_{c}) at=$&t_before",
                  f"meas tran sa_after_{c} find v(sa_out_{c}) at=$&t_after",
                  f"meas tran t_sa_{c} when v(sa_out_{c})=$&half cross=1 from={READ_NS + 2.0:.1f}n"]
    lines += output_measures()
    lines += [".endc", ".end"]
    return lines


def output_path(supply):
    """The controller's output path, for the model's output delay: its register cell clocked through its pin cell,
    its output pin and the chip-side load, on supply; D rises before the first clock edge, falls before the second."""
    return ["* the output path: the controller's register cell, its output pin and the chip-side load",
            "v_oclk oclk 0 pwl(0 0 " + " ".join(f"{t - 0.025:.3f}n 0 {t + 0.025:.3f}n {{vdd}} {t + 2.475:.3f}n {{vdd}} "
                                               f"{t + 2.525:.3f}n 0" for t in FLOP_CLK_NS) + ")",
            f"v_od od 0 pwl(0 0 {FLOP_CLK_NS[0] - 2.5:.3f}n 0 {FLOP_CLK_NS[0] - 2.45:.3f}n {{vdd}} "
            f"{FLOP_CLK_NS[1] - 2.5:.3f}n {{vdd}} {FLOP_CLK_NS[1] - 2.45:.3f}n 0)",
            f"xoclk_pin oclk_in oclk {supply} 0 sg13g2_buf_2",
            "v_ores ores 0 pwl(0 0 1.000n 0 1.050n {vdd})", f"xflop oq oclk_in od ores {supply} 0 sg13g2_dfrbpq_1",
            f"xopin opin oq {supply} 0 sg13g2_buf_2", "copin opin 0 10f",
            f"xoload oload opin {supply} 0 sg13g2_buf_1"]


def output_measures():
    return [line for k in range(len(FLOP_CLK_NS)) for line in (
        f"meas tran t_oclk_{k} when v(oclk_in)=$&half rise={k + 1}",
        f"meas tran t_opin_{k} when v(opin)=$&half cross={k + 1}")]


# model_pair.sp: the balance of a shorted pair, the deciding quantity of the model's fight. Two nominal cells (mm_ok = 0)
# on one pair of floating bitlines precharged to the supply (the drawn column's 17.6 fF each), y holding q = 1 and x
# q = 0, both wordlines raised through the decoder's row driver (8u / 4u inverter, its input from a 3.2u / 2u one) into
# the other columns' gates and wire (41 fF, as benches/pair_balanced.sp). In copies, one device of one cell is moved
# by a small step (threshold, factuo, w, l); one more copy raises x's wordline PAIR_LEAD_PS late. The split
# s = (q_y - qb_y) + (q_x - qb_x) a few times into the pulse, against the nominal copy's, over that of the reference
# copy (y's bl-side access device pg_q, its threshold PAIR_STEP_V up), is each device's weight in the balance in mV of
# that threshold: benches/model_bench.py takes the latest time at which every copy is still within PAIR_LINEAR_V of
# the nominal one. Nine more copies (nb_*, below) put the nominal pair between two neighbour columns.
PAIR_STEP_V, PAIR_STEP_M = 0.005, 1.02
PAIR_LEAD_PS = 5.0
PAIR_WL_NS = 0.5                     # the wordlines' source edge
PAIR_TIMES_NS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 1.0)   # after PAIR_WL_NS
PAIR_LINEAR_V = 0.15              # the splits stay in the pair's linear range (s swings 2.4 V): notes/model-pair-balance.md
PAIR_BL_F, PAIR_WL_F = 17.6e-15, 41e-15
PAIR_DEVICES = ("pg_q", "pd_q", "pu_q", "pg_qb", "pd_qb", "pu_qb")
PAIR_ROLES = ("y", "x")              # y: the high cell (q = 1), x: the low cell (q = 0)
# The neighbour copies: the nominal pair between two nominal neighbour columns on the same two wordlines, as in the
# drawn array (layout/knotrow_array.tcl: column c at x = 3c, none mirrored), where column c's bl couples to column
# c - 1's blb and its blb to column c + 1's bl, PAIR_NEIGHBOUR_F each (build/extracted/knotrow_array.spice: 0.4678 fF
# from xcol{c}_blb to xcol{c+1}_bl, through the cells' Metal1 bitline pads under the shared vddv strap, and 0.4605 fF
# from the end columns to the dummies'). A neighbour line is pulled by 0, 1 or 2 of its column's cells: 2 where the
# neighbour's cells agree on the value that pulls it, 1 where they fight, 0 where they agree on the other value (or
# at a dummy column, precharged and without cells). Copy nb_{n_bl}{n_blb}: the line beside bl pulled by n_bl cells,
# the one beside blb by n_blb; nb_00 is the reference. The copies couple PAIR_NEIGHBOUR_SCALE of the drawn figure,
# taken out of each line's PAIR_BL_F: at the whole 0.468 fF a neighbour pulled by two cells moves the split 0.35 V by
# 0.6 ns at tt, past the linear range in which the device weights are read; benches/model_bench.py scales back.
PAIR_NEIGHBOUR_F = 0.468e-15
PAIR_NEIGHBOUR_SCALE = 0.1
PAIR_NEIGHBOUR_PULLS = (0, 1, 2)


def neighbour_copies():
    """[(name, pulls on the line beside bl, pulls on the line beside blb)]: every pair of states, nb_00 first."""
    return [(f"nb_{a}{b}", a, b) for a in PAIR_NEIGHBOUR_PULLS for b in PAIR_NEIGHBOUR_PULLS]


def pair_copies():
    """[(name, role, device, move)]: the nominal copy, every role, device and move, and the late wordline of x."""
    return ([("base", None, None, None)] + [(f"{r}_{d}_{m}", r, d, m) for r in PAIR_ROLES for d in PAIR_DEVICES
                                             for m in MOVES] + [("lead", "x", None, "lead")])


def pair_copy(name, role, device, move, neighbours=None):
    """One copy's lines; neighbours (pulls beside bl, pulls beside blb) adds the two neighbour columns."""
    k = name
    lines = [f"* pair copy {name}"]
    for cell in PAIR_ROLES:
        q, qb, wl = f"q{cell}_{k}", f"qb{cell}_{k}", f"wl{cell}_{k}"
        gates = {"pd_q": qb, "pd_qb": q, "pg_q": wl, "pg_qb": wl, "pu_q": qb, "pu_qb": q}
        m = {d: 1.0 for d in gates}
        size = {d: list(SIZES[d.split("_")[0]]) for d in gates}
        if cell == role and device is not None:
            if move == "vt":
                sign = 1 if device.startswith("pu") else -1   # weaker: NMOS gate down, PMOS gate up
                lines.append(f"vs{cell}_{k} g{cell}_{k} {gates[device]} {sign * PAIR_STEP_V}")
                gates[device] = f"g{cell}_{k}"
            elif move == "factuo":
                m[device] = PAIR_STEP_M
            else:
                size[device]["wl".index(move)] *= PAIR_STEP_M
        lines += bitcell_devices(lambda d: f"x{d}{cell}_{k}", q, qb, f"bl_{k}", f"blb_{k}", gates, m, size)
        n, p = "sg13_lv_nmos", "sg13_lv_pmos"
        # the row driver and its input stage, as cells/knotrow_decoder.spice's; the wordline's load
        source = "wl_late" if (move == "lead" and cell == "x") else "wl_src"
        # the input stage as drawn devices with mm_ok = 0: a kit cell would draw mismatch, and the two rows' skew with it
        lines += [f"xprep{cell}_{k} {wl}_b {source} vdd vdd {p} w=3.2u l=0.13u ng=1 mm_ok=0 ad=1.09p as=1.09p pd=7.08u ps=7.08u",
                  f"xpren{cell}_{k} {wl}_b {source} 0 0 {n} w=2u l=0.13u ng=1 mm_ok=0 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
                  f"xdrvp{cell}_{k} {wl} {wl}_b vdd vdd {p} w=8u l=0.13u ng=1 mm_ok=0 ad=2.72p as=2.72p pd=16.7u ps=16.7u",
                  f"xdrvn{cell}_{k} {wl} {wl}_b 0 0 {n} w=4u l=0.13u ng=1 mm_ok=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u",
                  f"cwl{cell}_{k} {wl} 0 {PAIR_WL_F:.3g}"]
    if neighbours is None:
        lines += [f"cbl_{k} bl_{k} 0 {PAIR_BL_F:.3g}", f"cblb_{k} blb_{k} 0 {PAIR_BL_F:.3g}"]
    else:
        lines += neighbour_columns(k, *neighbours)
    lines.append(f".ic v(bl_{k})={{vdd}} v(blb_{k})={{vdd}} v(qy_{k})={{vdd}} v(qby_{k})=0 v(qx_{k})=0 "
                 f"v(qbx_{k})={{vdd}}")
    return lines


def neighbour_columns(k, pulls_bl, pulls_blb):
    """Copy k's neighbour columns: the left one's blb beside bl_k, the right one's bl beside blb_k, each column two
    nominal cells on the copy's wordlines (their gates are in PAIR_WL_F already: 0.4 fF of it counted twice). A cell
    holding q = 1 pulls its blb, q = 0 its bl; where a column fights, the high cell is on row y."""
    left = {"y": pulls_bl >= 1, "x": pulls_bl == 2}        # q of each row's cell: 1 pulls the left column's blb
    right = {"y": pulls_blb < 2, "x": pulls_blb == 0}      # 0 pulls the right column's bl
    coupled = PAIR_NEIGHBOUR_F * PAIR_NEIGHBOUR_SCALE
    rest = PAIR_BL_F - coupled
    lines = []
    for side, held in (("l", left), ("r", right)):
        bl, blb = f"bl{side}_{k}", f"blb{side}_{k}"
        for cell in PAIR_ROLES:
            q, qb, wl = f"q{cell}{side}_{k}", f"qb{cell}{side}_{k}", f"wl{cell}_{k}"
            gates = {"pd_q": qb, "pd_qb": q, "pg_q": wl, "pg_qb": wl, "pu_q": qb, "pu_qb": q}
            lines += bitcell_devices(lambda d: f"x{d}{cell}{side}_{k}", q, qb, bl, blb, gates, {d: 1.0 for d in gates},
                                     {d: list(SIZES[d.split("_")[0]]) for d in gates})
            high, low = (q, qb) if held[cell] else (qb, q)
            lines.append(f".ic v({high})={{vdd}} v({low})=0")
        near, far = (blb, bl) if side == "l" else (bl, blb)
        lines += [f"c{near}_g {near} 0 {rest:.4g}", f"c{far} {far} 0 {PAIR_BL_F:.3g}",
                  f".ic v({bl})={{vdd}} v({blb})={{vdd}}"]
    lines += [f"cbl_{k} bl_{k} 0 {rest:.4g}", f"cblb_{k} blb_{k} 0 {rest:.4g}",
              f"cbl_{k}_nb bl_{k} blbl_{k} {coupled:.4g}", f"cblb_{k}_nb blb_{k} blr_{k} {coupled:.4g}"]
    return lines


def pair_deck():
    lines = ["* model_pair: the balance of a shorted pair and each cell device's weight in it, for the macro's timed model.",
             "* Generated by benches/make_model_decks.py; edit that, not this file.",
             "* Sizes and junctions as cells/knotrow_bitcell.spice and the decoder's row driver; mm_ok = 0: no copy draws",
             "* mismatch. The bitlines float from the supply, as once the precharge is released. Copies nb_*: the",
             "* nominal pair between two neighbour columns, each bitline coupled to the one beside it as in the drawn array.",
             ".param vdd=1.2", "vvdd vdd 0 {vdd}",
             # the row drivers' input falls (the decoder's NAND2 output): the wordlines rise
             f"v_wl wl_src 0 pwl(0 0 {PAIR_WL_NS:.3f}n 0 {PAIR_WL_NS + 0.05:.3f}n {{vdd}})",
             f"v_wl_late wl_late 0 pwl(0 0 {PAIR_WL_NS + PAIR_LEAD_PS / 1000:.4f}n 0 "
             f"{PAIR_WL_NS + PAIR_LEAD_PS / 1000 + 0.05:.4f}n {{vdd}})"]
    for copy in pair_copies():
        lines += pair_copy(*copy)
    for name, pulls_bl, pulls_blb in neighbour_copies():
        lines += pair_copy(name, None, None, None, (pulls_bl, pulls_blb))
    end = PAIR_WL_NS + max(PAIR_TIMES_NS) + 0.1
    names = [k for k, *_ in pair_copies()] + [k for k, *_ in neighbour_copies()]
    saves = [f"v(q{c}_{k}) v(qb{c}_{k})" for k in names for c in PAIR_ROLES]
    lines += [f".tran 5p {end:.2f}n 0 5p", ".control", "save " + " ".join(saves), "run", "rusage all"]
    for k in names:
        lines.append(f"let s_{k} = v(qy_{k}) - v(qby_{k}) + v(qx_{k}) - v(qbx_{k})")
        for j, t in enumerate(PAIR_TIMES_NS):
            lines.append(f"meas tran split_{k}_{j} find s_{k} at={PAIR_WL_NS + t:.3f}n")
    lines += [".endc", ".end"]
    return lines


def main(names):
    decks = {"model_cell": cell_deck, "model_ramp": ramp_deck, "model_pair": pair_deck}
    for name in names or decks:
        (HERE / f"{name}.sp").write_text("\n".join(decks[name]()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
