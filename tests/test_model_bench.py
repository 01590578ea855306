"""Tests of benches/model_bench.py (the timed model's block-deck figures) and of the model's equations in Icarus
(model/knotrow_macro_model.sv on model/wakeup_tb.sv), on logs and parameter files with known answers."""

import math
import re
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import make_model_decks as decks  # noqa: E402
import model_bench as mb  # noqa: E402


def ramp_log(t_sleep=2.1e-9, t_vddv95=9.7e-9, t_saen=37.6e-9, fall_after=0.6e-9, slow=None, still=None, wrong=None,
             low_before=()):
    """A ramp deck's measures: the outputs start high (or low, columns low_before) and read c % 2, changing
    fall_after after saen (column slow one more ns); column still keeps its level, column wrong reads the other."""
    lines = ["vdd_v = 1.2", f"t_sleep = {t_sleep}", f"t_vddv95 = {t_vddv95}", f"t_saen = {t_saen}"]
    for c in range(16):
        after = c % 2 if c != wrong else 1 - c % 2
        before = after if c == still else (0 if c in low_before else 1)
        lines += [f"sa_before_{c} = {1.19 if before else 2e-5}", f"sa_after_{c} = {1.18 if after else 2e-5}"]
        if before != after:
            lines.append(f"t_sa_{c} = {t_saen + fall_after + (1e-9 if c == slow else 0)}")
    lines += ["t_oclk_0 = 5.0e-9", "t_opin_0 = 5.25e-9", "t_oclk_1 = 10.0e-9", "t_opin_1 = 10.2e-9"]
    return "\n".join(lines) + "\n"


class Measures(unittest.TestCase):
    def test_known(self):
        self.assertEqual(mb.measures("a = 1.5e-9\nb = -2\n", ["a", "b"]), {"a": 1.5e-9, "b": -2.0})

    def test_missing_twice_garbled(self):
        for text in ("b = 1\n", "a = 1\na = 2\n", "a = 1.0e-\n", "a = nan\n"):
            with self.assertRaises(mb.Failed, msg=text):
                mb.measures(text, ["a"])


class Ramp(unittest.TestCase):
    def test_known_answer(self):
        found = mb.ramp_figures(ramp_log())
        self.assertAlmostEqual(found["vddv_ramp_ns"], 7.6, places=6)
        self.assertAlmostEqual(found["sense_ns"], 0.6, places=6)
        self.assertAlmostEqual(found["out_rise_ns"], 0.25, places=6)
        self.assertAlmostEqual(found["out_fall_ns"], 0.2, places=6)

    def test_worst_column_either_end(self):
        for slow in (0, 14):
            self.assertAlmostEqual(mb.ramp_figures(ramp_log(slow=slow))["sense_ns"], 1.6, places=6)

    def test_swapped_edge_fails(self):
        with self.assertRaises(mb.Failed):
            mb.ramp_figures(ramp_log(t_sleep=9.7e-9, t_vddv95=2.1e-9))

    def test_wrong_read_fails(self):
        with self.assertRaises(mb.Failed):
            mb.ramp_figures(ramp_log(wrong=4))

    def test_rising_outputs_count(self):
        # an odd column that powered up low rises in the read; its delay counts
        found = mb.ramp_figures(ramp_log(low_before=(3, 5), slow=3))
        self.assertAlmostEqual(found["sense_ns"], 1.6, places=6)

    def test_wakeup_read_against_its_row(self):
        # the transistor wake-up reads the final row: a log whose outputs read c % 2 passes against those bits and
        # fails against their complement, and the slowest changed output gives the delay
        bits = [c % 2 for c in range(16)]
        self.assertAlmostEqual(mb.ramp_figures(ramp_log(slow=6), bits)["sense_ns"], 1.6, places=6)
        with self.assertRaises(mb.Failed):
            mb.ramp_figures(ramp_log(), [1 - b for b in bits])

    def test_unchanged_output_is_not_asked(self):
        self.assertAlmostEqual(mb.ramp_figures(ramp_log(still=4))["sense_ns"], 0.6, places=6)

    def test_no_output_changed_fails(self):
        text = "\n".join(line for line in ramp_log().split("\n") if not line.startswith("t_sa_"))
        text = text.replace("sa_before_0 = 1.19", "sa_before_0 = 2e-05")
        for c in range(0, 16, 2):
            text = text.replace(f"sa_before_{c} = 1.19", f"sa_before_{c} = 2e-05")
        with self.assertRaises(mb.Failed):
            mb.ramp_figures(text)

    def test_ramp_past_the_write_fails(self):
        with self.assertRaisesRegex(mb.Failed, "did not reach 95"):
            mb.ramp_figures(ramp_log().replace("t_vddv95 = 9.7e-09\n", ""))

    def test_missing_measure_fails(self):
        with self.assertRaises(mb.Failed):
            mb.ramp_figures(ramp_log().replace("t_opin_1", "t_opinx_1"))


def cell_log(base=53.8e-6, flip_at=0.59, pg_vt=0.975, pd_vt=0.99, pg_beta=1.08, pd_beta=1.06, flip_pg=0.012,
             flip_pu=-0.004):
    """A cell deck's log: read currents scaled by the given ratios, flip sweeps moved by the given amounts."""
    ratios = {"base": 1.0, "pg_q_vt": pg_vt, "pg_q_factuo": pg_beta, "pd_q_vt": pd_vt, "pd_q_factuo": pd_beta}
    lines = [f"i(vbl_read_{name}) = {base * ratios.get(name, 1.0)}" for name, *_ in decks.copies(decks.READ_DEVICES)]
    moves = {"pg_q_vt": flip_pg, "pu_q_vt": flip_pu}
    for name, *_ in decks.copies(decks.FLIP_DEVICES):
        lines.append(f"flip_{name} = {flip_at + moves.get(name, 0.0)}")
    return "\n".join(lines) + "\n"


class Cell(unittest.TestCase):
    def setUp(self):
        os.environ["SIGNOFF_VDD"] = "1.2"

    def test_known_answer(self):
        base, flip, read, flips = mb.cell_figures(cell_log())
        self.assertAlmostEqual(base, 53.8, places=6)
        self.assertAlmostEqual(flip, 1.2 * (1 - 0.59), places=9)
        self.assertAlmostEqual(read[("pg_q", "vt")], math.log(0.975) / decks.STEP_V, places=9)
        self.assertAlmostEqual(read[("pd_q", "factuo")], math.log(1.06) / math.log(decks.STEP_M), places=9)
        self.assertAlmostEqual(read[("pd_q", "w")], 0.0, places=12)
        # the sweep moved up by 0.012 of the supply: bl 14.4 mV lower at the flip
        self.assertAlmostEqual(flips[("pg_q", "vt")], -1.2 * 0.012 / decks.STEP_V, places=9)
        self.assertAlmostEqual(flips[("pu_q", "vt")], 1.2 * 0.004 / decks.STEP_V, places=9)

    def test_swapped_sign_fails(self):
        for log in (cell_log(pg_vt=1.02), cell_log(pg_beta=0.95), cell_log(flip_pg=-0.01), cell_log(flip_pu=0.01)):
            with self.assertRaises(mb.Failed):
                mb.cell_figures(log)

    def test_missing_or_negative_fails(self):
        with self.assertRaises(mb.Failed):
            mb.cell_figures(cell_log().replace("i(vbl_read_pd_q_vt)", "i(vbl_read_x)"))
        with self.assertRaises(mb.Failed):
            mb.cell_figures(cell_log(base=-53.8e-6))

    def test_no_supply_fails(self):
        del os.environ["SIGNOFF_VDD"]
        with self.assertRaises(mb.Failed):
            mb.cell_figures(cell_log())


class Strengths(unittest.TestCase):
    """Every device nominal but one: only its cell and side move, by the sensitivity times the shift."""
    DEVICES = ("pg_q", "pd_q", "pu_q", "pg_qb", "pd_qb", "pu_qb")

    def table(self):
        return {(r, d): (tuple(f"xcol{c}.x{r}{d.replace('_', '')}" for c in range(16)),
                         "sg13_lv_pmos" if d.startswith("pu") else "sg13_lv_nmos", 0.15e-6, 0.13e-6)
                for r in range(16) for d in self.DEVICES}

    def log(self, table, moved=None):
        lines = []
        for c in range(16):
            for (r, d), (path, model, w, l) in table.items():
                shift = moved[3] if moved and moved[:3] == (r, c, d) else 0.0
                values = {"delvto": shift, "factuo": 1.0, "w": w, "l": l}
                lines += [f"{mb.vector(c, path, model, p)} = {values[p]}" for p in mb.PARAMS]
        return "\n".join(lines) + "\n"

    def test_known_answer(self):
        table = self.table()
        read = {("pg_q", "vt"): -1.5, ("pg_q", "beta"): 0.6, ("pd_q", "vt"): -0.7, ("pd_q", "beta"): 0.4}
        flips = {(d, w): 0.0 for d in decks.FLIP_DEVICES for w in ("vt", "beta")}
        flips[("pg_q", "vt")] = -0.8
        found = mb.strengths(self.log(table, (5, 9, "pg_qb", 0.02)), table, 50.0, 0.49, read, flips)
        iq, iqb, fq, fqb = found[(5, 9)]
        self.assertAlmostEqual(iq, 50.0, places=9)
        self.assertAlmostEqual(iqb, 50.0 * math.exp(-1.5 * 0.02), places=9)   # side qb's access device
        self.assertAlmostEqual(fq, 0.49, places=9)
        self.assertAlmostEqual(fqb, 0.49 - 0.8 * 0.02, places=9)
        self.assertEqual(found[(5, 8)], (50.0, 50.0, 0.49, 0.49))
        self.assertEqual(found[(4, 9)], (50.0, 50.0, 0.49, 0.49))

    def test_missing_device_fails(self):
        table = self.table()
        text = self.log(table).replace(mb.vector(3, table[(2, "pd_q")][0], "sg13_lv_nmos", "factuo"), "@gone")
        with self.assertRaises(mb.Failed):
            mb.strengths(text, table, 50.0, 0.49, {}, {})


def flat_array(skip=None, wide=None):
    """A drawn array's flat netlist as signoff extracts it: each cell's six devices numbered through the array, nets
    xcol<c>_xc<r>_q; skip leaves one (c, r, device) out, wide draws one at w=0.3u."""
    lines, n = [".subckt knotrow_array wl_0 vddv vss"], 0
    for c in range(16):
        for r in range(16):
            q, qb = f"xcol{c}_xc{r}_q", f"xcol{c}_xc{r}_qb"
            devices = {"pg_q": (f"xcol{c}_bl", f"wl_{r}", q, "nmos"), "pg_qb": (f"xcol{c}_blb", f"wl_{r}", qb, "nmos"),
                       "pd_q": (q, qb, "vss", "nmos"), "pd_qb": (qb, q, "vss", "nmos"),
                       "pu_q": (q, qb, "vddv", "pmos"), "pu_qb": (qb, q, "vddv", "pmos")}
            for name, (d, g, s, kind) in devices.items():
                if skip == (c, r, name):
                    continue
                w = "0.3u" if wide == (c, r, name) else "0.15u"
                lines.append(f"X{n} {d} {g} {s} {'vddv' if kind == 'pmos' else 'vss'} sg13_lv_{kind} w={w} l=0.13u")
                n += 1
    return "\n".join(lines + [".ends knotrow_array"]) + "\n"


class FlatArray(unittest.TestCase):
    def test_paths_per_column(self):
        table = mb.cell_devices(flat_array())
        paths, model, w, l = table[(3, "pd_qb")]
        self.assertEqual(model, "sg13_lv_nmos")
        self.assertEqual(len(paths), 16)
        # column 5, row 3, the fourth device of that cell: 6 devices a cell, 16 cells a column
        self.assertEqual(paths[5], f"x{6 * (16 * 5 + 3) + 3}")
        self.assertAlmostEqual(w, 0.15e-6)
        self.assertEqual(mb.vector(5, paths, model, "w", "xi0.xarr"), f"@n.xi0.xarr.x{6 * (16 * 5 + 3) + 3}.nsg13_lv_nmos[w]")

    def test_missing_device_fails(self):
        with self.assertRaises(mb.Failed):
            mb.cell_devices(flat_array(skip=(15, 0, "pu_q")))

    def test_sizes_differ_fails(self):
        with self.assertRaises(mb.Failed):
            mb.cell_devices(flat_array(wide=(7, 2, "pg_qb")))


class Bits(unittest.TestCase):
    def test_known(self):
        final = [1, 0] * 8                       # bit 0 first
        self.assertEqual(mb.bits_agree("01" * 8, final), 100.0)
        self.assertEqual(mb.bits_agree("10" * 8, final), 0.0)
        self.assertEqual(mb.bits_agree("x1" + "01" * 7, final), 15 / 16 * 100)

    def test_length_fails(self):
        with self.assertRaises(mb.Failed):
            mb.bits_agree("01" * 7, [1, 0] * 8)


class ModelFigures(unittest.TestCase):
    OUT = ("model_wake_ns = 110.249\nmodel_response = 0011011110011110\nmodel_x_bits = 0\nmodel_count_short = 0\n"
           "model_wake_margin_ns = 29.7\nmodel_unpowered_ops = 0\n")

    def test_known(self):
        found, bits = mb.model_figures(self.OUT)
        self.assertEqual(found["model_wake_ns"], 110.249)
        self.assertEqual(bits, "0011011110011110")

    def test_missing_or_twice_fails(self):
        for out in (self.OUT.replace("model_x_bits = 0\n", ""), self.OUT + "model_wake_ns = 1\n",
                    self.OUT.replace("0011011110011110", "00110111100111")):
            with self.assertRaises(mb.Failed):
                mb.model_figures(out)


def params(ramp_ps=7600, devices=None, weights=None, neighbour=None):
    """A model parameter file: devices {(row, column, device): threshold shift in mV} (every other quantity 0; all
    cells listed when given), weights {(device, move): mV} (the rest 0), neighbour {pulls: mV} (0 if not given)."""
    lines = [f"vddv_ramp_ps {ramp_ps}", "sense_ps 650", "out_rise_ps 120", "out_fall_ps 110", "vdd_mv 1200"]
    if devices is not None:
        for device in decks.PAIR_DEVICES:
            for move in decks.MOVES:
                lines.append(f"weight {device} {move} {(weights or {}).get((device, move), 0.0)}")
        lines += [f"neighbour {n} {(neighbour or {}).get(n, 0.0)}" for n in (1, 2)]
        for r in range(16):
            for c in range(16):
                for device in decks.PAIR_DEVICES:
                    lines.append(f"device {r} {c} {device} {devices.get((r, c, device), 0.0)} 0 0 0")
    return "\n".join(lines + ["end"]) + "\n"


NEIGHBOUR = {1: 28.0, 2: 41.0}   # mV, about tt's


def neighbour_shift(a, b, term):
    """The margin's shift in mV of neighbour copy nb_ab: the line beside blb pulled by b cells, beside bl by a."""
    return term.get(b, 0.0) - term.get(a, 0.0)


def pair_log(weights=None, lead=3.0, base=0.0, scale=1.0, drop=None, neighbour=None, shift=neighbour_shift):
    """A pair deck's log whose splits make the high cell's weights the given ones ({(device, move): per step}, the
    rest 0.1), the low cell's their mirror negated, the reference copy's split 7 mV a step at every time but the last
    (which saturates at 0.3 V), scaled by scale; the high cell's pg_qb threshold -1.75 unless given. The neighbour
    copies shift the margin by shift(a, b, neighbour) mV (NEIGHBOUR unless given), at the copies' coupling."""
    weights = {("pg_qb", "vt"): -1.75, **(weights or {})}   # the high cell's blb-side access device, as at tt
    lines = []
    times = len(decks.PAIR_TIMES_NS)
    for name, role, device, move in decks.pair_copies():
        if name == "base":
            ratio = 0.0
        elif move == "lead":
            ratio = lead
        elif role == "y":
            ratio = 1.0 if (device, move) == ("pg_q", "vt") else weights.get((device, move), 0.1)
        else:
            mirrored = mb.mirror(device, "qb")
            ratio = -(1.0 if (mirrored, move) == ("pg_q", "vt") else weights.get((mirrored, move), 0.1))
        for j in range(times):
            step = 0.007 * scale if j < times - 1 else 0.3
            if name == drop and j == 0:
                continue
            lines.append(f"split_{name}_{j} = {base + ratio * step}")
    term = NEIGHBOUR if neighbour is None else neighbour
    for name, a, b in decks.neighbour_copies():
        ratio = shift(a, b, term) * decks.PAIR_NEIGHBOUR_SCALE / (1000 * decks.PAIR_STEP_V)
        for j in range(times):
            step = 0.007 * scale if j < times - 1 else 0.3
            if name == drop and j == 0:
                continue
            lines.append(f"split_{name}_{j} = {base + ratio * step}")
    return "\n".join(lines) + "\n"


class Pair(unittest.TestCase):
    def test_known_weights(self):
        weights, neighbour, lead, at = mb.pair_weights(pair_log({("pd_qb", "vt"): -1.25, ("pg_qb", "factuo"): 2.0},
                                                                lead=3.0))
        per = 1000 * decks.PAIR_STEP_V / math.log(decks.PAIR_STEP_M)
        self.assertAlmostEqual(weights[("pg_q", "vt")], 1.0, places=9)
        self.assertAlmostEqual(weights[("pd_qb", "vt")], -1.25, places=9)
        self.assertAlmostEqual(weights[("pg_qb", "factuo")], 2.0 * per, places=6)
        self.assertAlmostEqual(lead, 3.0 * 1000 * decks.PAIR_STEP_V / decks.PAIR_LEAD_PS, places=9)
        # the last time saturates: the one before it is taken
        self.assertEqual(at, decks.PAIR_TIMES_NS[-2])
        self.assertAlmostEqual(neighbour[1], 28.0, places=6)
        self.assertAlmostEqual(neighbour[2], 41.0, places=6)

    def test_neighbour_term(self):
        """Unequal terms in both orders come back as given, the line beside blb toward 1; the copies read at the
        reference's time, scaled from their coupling to the drawn one."""
        for term in ({1: 12.5, 2: 30.0}, {1: 30.0, 2: 31.0}):
            _, neighbour, _, _ = mb.pair_weights(pair_log(neighbour=term))
            self.assertAlmostEqual(neighbour[1], term[1], places=6)
            self.assertAlmostEqual(neighbour[2], term[2], places=6)

    def test_broken_neighbour_fails(self):
        cases = {
            # the line beside bl pulls the margin the same way as the line beside blb: no mirror
            "no mirror": pair_log(shift=lambda a, b, t: t.get(b, 0.0) + t.get(a, 0.0)),
            # both lines pulled shift the margin by more than each alone
            "not additive": pair_log(shift=lambda a, b, t: neighbour_shift(a, b, t) + (8.0 if a and b else 0.0)),
            # bl and blb swapped: the line beside blb toward 0
            "wrong sign": pair_log(neighbour={1: -28.0, 2: -41.0}),
            # two cells pulling weigh less than one
            "not growing": pair_log(neighbour={1: 41.0, 2: 28.0}),
            "copy missing": pair_log(drop="nb_21"),
        }
        for why, text in cases.items():
            with self.assertRaises(mb.Failed, msg=why):
                mb.pair_weights(text)

    def test_broken_mirror_or_sign_fails(self):
        text = pair_log()
        # the low cell's pd_qb moved like the high cell's pd_q, not against it, at every time
        broken = re.sub(r"^(split_x_pd_qb_vt_\d+) = (\S+)", lambda m: f"{m[1]} = {-float(m[2])}", text, flags=re.M)
        for bad in (broken, pair_log({("pg_qb", "vt"): 1.0}), pair_log(drop="x_pu_q_l"), "", pair_log(scale=1e-4)):
            with self.assertRaises(mb.Failed):
                mb.pair_weights(bad)


@unittest.skipUnless(shutil.which("iverilog"), "iverilog is needed")
class Model(unittest.TestCase):
    """The model's equations on the wake-up challenge (3, 8), background 0: in column c row 8 holds q = c[0]
    and row 3 its complement."""

    def run_model(self, text):
        with tempfile.TemporaryDirectory() as work:
            path = Path(work) / "params.txt"
            path.write_text(text)
            try:
                return mb.model_figures(mb.run_model(Path(work), path))
            except mb.Failed as error:
                raise AssertionError(str(error)) from None

    WEIGHTS = {("pg_q", "vt"): 1.0}   # the balance: the high cell's pg_q threshold less the low cell's pg_qb

    def winners(self, winner_rows):
        """Devices that make the cell of row winner_rows[c] take column c: its weighted threshold 10 mV up."""
        devices = {}
        for c, row in enumerate(winner_rows):
            q = (row + c) % 2  # background 0
            devices[(row, c, "pg_q" if q else "pg_qb")] = 10.0   # its high side's access device weaker
        return devices

    def test_fight_known_answer(self):
        winners = [3, 8, 8, 3, 3, 3, 8, 8, 3, 8, 3, 8, 8, 8, 3, 3]
        found, bits = self.run_model(params(devices=self.winners(winners), weights=self.WEIGHTS))
        want = "".join(str((row + c) % 2) for c, row in enumerate(winners))  # the winner's q, bit 0 first
        self.assertEqual(bits, want[::-1])
        self.assertEqual(found["model_x_bits"], 0)

    def test_weight_sign_decides(self):
        """The same draw with the weight negated: every fighting column's bit flips."""
        devices = self.winners([3] * 16)
        _, plus = self.run_model(params(devices=devices, weights=self.WEIGHTS))
        _, minus = self.run_model(params(devices=devices, weights={("pg_q", "vt"): -1.0}))
        self.assertEqual(plus, "".join("1" if b == "0" else "0" for b in minus))

    def test_neighbour_at_the_ends(self):
        """Every column of the wake-up challenge fights, the dummy columns' too (their cells written as columns -1
        and 16), so each column's two neighbours pull one line each and cancel, column 0's bl beside the left dummy's
        blb and column 15's blb beside the right dummy's bl as the inner ones. Column 0's low cell and column 15's
        high cell are given the edge by 10 mV: with a neighbour term of 15 mV as with 5 mV every column keeps its
        winner (with no cell in the dummies, 15 mV would turn column 0 to 1 and column 15 to 0)."""
        winners = [3 if c % 2 else 8 for c in range(16)]     # the cell holding 0 wins every column
        winners[15] = 8                                      # but 15, where row 8 holds 1
        devices = self.winners(winners)
        _, weak = self.run_model(params(devices=devices, weights=self.WEIGHTS, neighbour={1: 5.0, 2: 50.0}))
        _, strong = self.run_model(params(devices=devices, weights=self.WEIGHTS, neighbour={1: 15.0, 2: 50.0}))
        want = "".join(str((row + c) % 2) for c, row in enumerate(winners))[::-1]   # bit 15 first
        self.assertEqual(weak, want)
        self.assertEqual(want[0] + want[-1], "10")
        self.assertEqual(strong, want)

    def test_ramp_past_the_count(self):
        """A ramp of 40 ns against 7.6 ns: the count ends 15 ns after sleep falls whatever the ramp, so valid comes
        at the same time, the count is flagged short with a negative margin, and the first write (27.5 ns after
        sleep falls) meets a half-powered array: every response bit x, though every cell has its strengths."""
        devices = self.winners([3] * 16)
        short, good = self.run_model(params(ramp_ps=7600, devices=devices, weights=self.WEIGHTS))
        found, bits = self.run_model(params(ramp_ps=40000, devices=devices, weights=self.WEIGHTS))
        self.assertEqual(short["model_count_short"], 0)
        self.assertEqual(short["model_unpowered_ops"], 0)
        self.assertNotIn("x", good)
        self.assertEqual(found["model_count_short"], 1)
        self.assertAlmostEqual(found["model_wake_ns"], short["model_wake_ns"], places=3)
        self.assertAlmostEqual(short["model_wake_margin_ns"], 15.0 - 7.6, delta=0.5)
        self.assertAlmostEqual(found["model_wake_margin_ns"], 15.0 - 40.0, delta=0.5)
        self.assertGreater(found["model_unpowered_ops"], 0)
        self.assertEqual(bits, "x" * 16)

    def test_bad_files_fail(self):
        full = params(devices={}, weights=self.WEIGHTS)
        for text in (params().replace("end\n", ""), params().replace("sense_ps 650\n", ""),
                     full.replace("device 0 0 pg_q 0.0 0 0 0\n", ""), full.replace("weight pu_qb l", "weight pu_qb len"),
                     full.replace("device 5 5 pd_q", "device 5 5 pd_x"), params().replace("vdd_mv", "vdd_volts"),
                     full.replace("neighbour 2 0.0\n", ""), full.replace("neighbour 2 0.0", "neighbour 1 0.0"),
                     full.replace("neighbour 2 0.0", "neighbour 3 0.0")):
            with self.assertRaises(AssertionError, msg=text[:40]):
                self.run_model(text)


if __name__ == "__main__":
    unittest.main()
