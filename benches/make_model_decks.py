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
CELL = "xdut.xcore.xarr.xcol{column}.xc{row}_{node}"
BITLINE = "xdut.xcore.xarr.xcol{column}.{line}"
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


def copies(devices):
    """[(name, device, 'vt' or 'beta' or None)]: the nominal copy, then each device's threshold and beta."""
    return [("base", None, None)] + [(f"{d}_{p}", d, p) for d in devices for p in ("vt", "beta")]


def cell_copy(kind, name, device, what):
    """One copy's lines: nodes q_K, qb_K, bl_K, blb_K with K = kind_name."""
    k = f"{kind}_{name}"
    gates = {"pd_q": f"qb_{k}", "pd_qb": f"q_{k}", "pg_q": "vdd", "pg_qb": "vdd", "pu_q": f"qb_{k}", "pu_qb": f"q_{k}"}
    m = {d: 1.0 for d in gates}
    lines = [f"* {kind} copy {name}"]
    if what == "vt":
        sign = 1 if device.startswith("pu") else -1   # weaker: NMOS gate down, PMOS gate up
        lines.append(f"vs_{k} g_{k} {gates[device]} {sign * STEP_V}")
        gates[device] = f"g_{k}"
    elif what == "beta":
        m[device] = STEP_M
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    small, large = "ad=0.051p as=0.051p pd=0.98u ps=0.98u", "ad=0.102p as=0.102p pd=1.28u ps=1.28u"
    lines += [f"xpd_q_{k} q_{k} {gates['pd_q']} 0 0 {n} w=0.30u l=0.13u ng=1 m={m['pd_q']} mm_ok=0 {large}",
              f"xpd_qb_{k} qb_{k} {gates['pd_qb']} 0 0 {n} w=0.30u l=0.13u ng=1 m={m['pd_qb']} mm_ok=0 {large}",
              f"xpg_q_{k} bl_{k} {gates['pg_q']} q_{k} 0 {n} w=0.15u l=0.13u ng=1 m={m['pg_q']} mm_ok=0 {small}",
              f"xpg_qb_{k} blb_{k} {gates['pg_qb']} qb_{k} 0 {n} w=0.15u l=0.13u ng=1 m={m['pg_qb']} mm_ok=0 {small}",
              f"xpu_q_{k} q_{k} {gates['pu_q']} vdd vdd {p} w=0.15u l=0.26u ng=1 m={m['pu_q']} mm_ok=0 {small}",
              f"xpu_qb_{k} qb_{k} {gates['pu_qb']} vdd vdd {p} w=0.15u l=0.26u ng=1 m={m['pu_qb']} mm_ok=0 {small}"]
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
WAKE_COUNT_NS = 15.0   # sleep falling to wake_done: 3 cycles (rtl/knotrow_ctrl_aon.sv)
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


def main(names):
    decks = {"model_cell": cell_deck, "model_ramp": ramp_deck}
    for name in names or decks:
        (HERE / f"{name}.sp").write_text("\n".join(decks[name]()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
