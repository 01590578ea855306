"""Tests of scripts/fit_bits.py: the fit recovers the weights of fights drawn with known weights, the model's rule and
the agreement count have known answers, and a run folder written here reads back by role; a missing or garbled
folder fails."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")   # one thread: the machine's cores are shared
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import fit_bits as fb  # noqa: E402
import make_model_decks as decks  # noqa: E402
import model_bench as mb  # noqa: E402
from statistics_plan import background_bit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fit_bits"
SIGMA = {"vt": 0.025, "lnf": 0.03, "lnw": 0.025, "lnl": 0.015}   # about the kit's draw of the cell's devices
# the planted rule, in logit: 0.2 a mV of the low cell's bl access device's threshold (toward q = 1), the others as
# shares of it (mV of x.pg_q per mV, or per 1 % of factuo, w or l), an offset and a wordline-skew term
PER_MV = 0.2
PLANTED = {"x.pg_q.vt": 1.0, "x.pd_q.vt": 0.8, "y.pg_qb.vt": -1.0, "x.pg_q.lnf": -3.0, "x.pg_q.lnw": 2.5,
           "y.pd_qb.lnw": 3.0, "y.pg_qb.lnl": -2.0}
OFFSET_MV, SKEW_MV_PER_PS = -2.5, 2.0


def synthetic_fights(seed=7, planted=PLANTED, offset_mv=OFFSET_MV, skew_mv=SKEW_MV_PER_PS):
    """A data dict as fit_bits.read_folders gives, 16 seeds x 256 fights, outcomes drawn from the planted logit."""
    rng = np.random.default_rng(seed)
    n = 16 * 256
    data = {"seed": np.repeat(np.arange(1, 17), 256).astype(float),
            "instance": np.tile(np.repeat([0, 1], 128), 16).astype(float),
            "pair": np.tile(np.repeat(np.arange(8), 16), 32).astype(float),
            "column": np.tile(np.arange(16), 256).astype(float)}
    data["x_row"] = 2 * data["pair"] + data["column"] % 2
    data["y_row"] = 2 * data["pair"] + 1 - data["column"] % 2
    for name in fb.SPLIT:
        data[name] = rng.normal(0, SIGMA[name.split(".")[-1]], n)
    for role in fb.ROLES:
        for device in fb.DEVICES:
            p = f"{role}.{device}"
            data[f"{p}.beta"] = data[f"{p}.lnf"] + data[f"{p}.lnw"] - data[f"{p}.lnl"]
    data["skew_ps"] = rng.uniform(-3, 3, n)
    logit = PER_MV * (offset_mv + skew_mv * data["skew_ps"])
    for name, share in planted.items():
        logit += PER_MV * share * data[name] / (1e-3 if name.endswith(".vt") else 0.01)
    data["outcome"] = (rng.random(n) < 1 / (1 + np.exp(-logit))).astype(float)
    # model figures that play no part here: every cell nominal but the low cell's read current, by x.pg_q.vt
    data.update({"vdd": np.full(n, 1200.0), "i0": np.full(n, 54000.0), "f0": np.full(n, 590.0)})
    for prefix in ("", "f_"):
        data[f"{prefix}iq_x"] = 54000 * np.exp(-30 * data["x.pg_q.vt"])
        data[f"{prefix}iqb_y"] = np.full(n, 54000.0)
        data[f"{prefix}fq_y"] = np.full(n, 590.0)
        data[f"{prefix}fqb_x"] = np.full(n, 590.0)
    data["run_agree"] = np.zeros(n)
    return data


class Fit(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.data = synthetic_fights()
        cls.results = {rule[:2].strip(): (inside, held, w, names) for rule, inside, held, w, names in
                       fb.fit_all(cls.data)}

    def test_planted_weights_recovered(self):
        _, held, w, names = self.results["m"]
        mv = fb.equivalent_mv(w, names)
        for name, share in PLANTED.items():
            self.assertAlmostEqual(mv[name] / share, 1.0, delta=0.25, msg=name)   # a factor of 2 or a sign fails
        self.assertAlmostEqual(mv["offset"] / OFFSET_MV, 1.0, delta=0.35)
        self.assertAlmostEqual(mv["skew_ps"] / SKEW_MV_PER_PS, 1.0, delta=0.25)
        self.assertAlmostEqual(w[names.index(fb.REFERENCE)] * 1e-3 / PER_MV, 1.0, delta=0.25)
        for name in fb.SPLIT:
            if name not in PLANTED:
                self.assertLess(abs(mv[name]), 0.75, msg=name)

    def test_lumped_beta_loses(self):
        # w planted against factuo's sign: the rules on ln beta whole must score below those on its parts
        self.assertGreater(self.results["m"][1], 90)
        self.assertLess(self.results["c+"][1], self.results["i+"][1] - 3)

    def test_held_out_is_the_other_half(self):
        data = dict(self.data)
        data["outcome"] = np.where(np.isin(data["seed"], fb.SCORE_SEEDS), 1 - data["outcome"], data["outcome"])
        results = {rule[:2].strip(): held for rule, _, held, _, _ in fb.fit_all(data)}
        self.assertLess(results["m"], 10)   # the scored seeds' outcomes inverted: the fit must not have seen them

    def test_swapped_sign_in_the_data_shows(self):
        data = synthetic_fights(planted={**PLANTED, "x.pg_q.lnw": -2.5})
        _, _, w, names = {r[0][:2].strip(): r[1:] for r in fb.fit_all(data)}["m"]
        self.assertLess(fb.equivalent_mv(w, names)["x.pg_q.lnw"], -1.5)


class Known(unittest.TestCase):
    def test_model_rule_both_orders(self):
        # t_y = (1200 - 600) / 50000 and t_x = (1200 - 500) / 50000: y's node is reached first, q ends 0
        self.assertEqual(list(fb.model_rule(np.array([1200.0] * 3), np.array([50000.0, 50000, 50000]),
                                            np.array([50000.0, 50000, 50000]), np.array([600.0, 500, 550]),
                                            np.array([500.0, 600, 550]))), [0, 1, -1])

    def test_agreement_counts_ties_as_misses(self):
        X = np.array([[1.0], [-1.0], [0.0], [2.0]])
        self.assertEqual(fb.agreement(X, np.array([1, 0, 0, 0]), np.array([1.0])), 50.0)
        self.assertEqual(fb.agreement(X, np.array([0, 1, 1, 0]), np.array([-1.0])), 75.0)

    def test_equivalent_mv_units(self):
        w = np.array([200.0, 10.0, -2.0])   # logit per V of x.pg_q, per unit ln factuo of x.pd_q, an offset
        mv = fb.equivalent_mv(w, ["x.pg_q.vt", "x.pd_q.lnf", "offset"])
        self.assertAlmostEqual(mv["x.pg_q.vt"], 1.0)
        self.assertAlmostEqual(mv["x.pd_q.lnf"], 0.5)    # 1 % of factuo: 0.1 logit, as 0.5 mV of x.pg_q
        self.assertAlmostEqual(mv["offset"], -10.0)


def column_netlist():
    """The repository's column with its includes read in, as a run folder's cells.spice holds it."""
    return "\n".join(mb.inlined(ROOT / "cells" / "knotrow_column.spice", set())) + "\n"


def cell_log():
    """A nominal cell deck's log as the runs fit_bits.py reads wrote it (copies moving threshold and beta): base read
    54 uA, flip at 41 % below the supply; signs as the kit's."""
    ratios = {"base": 1.0, "pg_q_vt": 0.955, "pg_q_beta": 1.08, "pd_q_vt": 0.978, "pd_q_beta": 1.055}
    lines = [f"i(vbl_read_{name}) = {54e-6 * ratio}" for name, ratio in ratios.items()]
    moves = {"pg_q_vt": 0.02, "pu_q_vt": -0.006, "pd_qb_vt": -0.004}
    flip_copies = ["base"] + [f"{d}_{p}" for d in decks.FLIP_DEVICES for p in ("vt", "beta")]
    lines += [f"flip_{name} = {0.59 + moves.get(name, 0.0)}" for name in flip_copies]
    return "\n".join(lines) + "\n"


def write_folder(folder, seed):
    """A run folder of model_bench.py hd: a random draw (fixed by seed), outcome 1 where the low cell's bl access
    device is drawn above 0 (its read weaker), the other files as the bench writes them. Returns {(instance, row,
    column, device): delvto}."""
    rng = np.random.default_rng(seed)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt sample {seed}\n.option seed={seed} method=gear\n.temp 27\n")
    listing = "".join(f"0 2 {sum(r << (4 * k) for k, r in enumerate(ch)):05x} 0\n" for ch in fb.CONDITION.challenges)
    (folder / "challenges.txt").write_text(listing)
    netlist = column_netlist()
    (folder / "cells.spice").write_text(netlist)
    table = mb.cell_devices(netlist)
    (folder / "cell").mkdir()
    (folder / "cell" / "run.log").write_text(cell_log())
    delvto, lines = {}, ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "vdd_v = 1.2"]
    for i in range(2):
        for c in range(16):
            for (r, d), (path, model, w0, l0) in table.items():
                values = {"delvto": rng.normal(0, 0.025), "factuo": math.exp(rng.normal(0, 0.03)),
                          "w": w0 * math.exp(rng.normal(0, 0.025)), "l": l0 * math.exp(rng.normal(0, 0.015))}
                delvto[(i, r, c, d)] = values["delvto"]
                lines += [f"{mb.vector(c, path, model, p, f'xi{i}.xarr')} = {values[p]:.10e}" for p in mb.PARAMS]
    words, agree = [], 0
    sensitivities = mb.cell_figures(cell_log(), 1.2)
    text = "\n".join(lines) + "\n"
    for i in range(2):
        cells = {key: mb.cell_strengths(x, *sensitivities) for key, x in mb.drawn_devices(text, table, f"xi{i}.xarr").items()}
        # the parameter file as the runs fit_bits.py reads wrote it: a cell line each (currents in nA, levels in mV)
        (folder / f"params_i{i}.txt").write_text("\n".join(
            ["vddv_ramp_ps 1000", "sense_ps 500", "out_rise_ps 100", "out_fall_ps 100", "vdd_mv 1200"] +
            [f"cell {r} {c} {iq * 1000:.0f} {iqb * 1000:.0f} {fq * 1000:.1f} {fqb * 1000:.1f}"
             for (r, c), (iq, iqb, fq, fqb) in sorted(cells.items())] + ["end"]) + "\n")
        vdd, given = fb.read_params(folder / f"params_i{i}.txt")
        word = ""
        for k, (a, b) in enumerate(fb.CONDITION.challenges):
            lines += [f"i{i}_s{k}_ta = {10e-9 + 15e-9 * k:.6e}", f"i{i}_s{k}_tb = {10e-9 + 15e-9 * k + 1e-12:.6e}"]
            for c in range(16):
                x, y = (a, b) if background_bit(a, c, 0) == 0 else (b, a)
                bit = int(delvto[(i, x, c, "pg_q")] > 0)
                word += str(bit)
                t_y = (vdd - given[(y, c)][2]) / given[(x, c)][0]
                t_x = (vdd - given[(x, c)][3]) / given[(y, c)][1]
                agree += (t_y > t_x) == bit and t_y != t_x
                for side in "ab":
                    lines += [f"i{i}_s{k}_{side}q_{c} = {1.2 if bit else 3e-8:.6e}",
                              f"i{i}_s{k}_{side}qb_{c} = {3e-8 if bit else 1.2:.6e}"]
        words.append(word)
    (folder / "transistor").mkdir()
    (folder / "transistor" / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "response_bits.txt").write_text("".join(w + "\n" for w in words))
    (folder / "command.log").write_text(f"ones_pct_i0 = 50\nmodel_agree_pct = {100 * agree / 256:g}\n")
    return delvto


class Folder(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.root = Path(tempfile.mkdtemp())
        cls.good = cls.root / "tt_sample_3"
        cls.delvto = write_folder(cls.good, 3)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.root)

    def broken(self, name, edit):
        """A copy of the good folder with edit(copy) applied."""
        copy = self.root / name
        shutil.copytree(self.good, copy)
        edit(copy)
        return copy

    def test_reads_by_role(self):
        data = fb.read_folder(self.good)
        self.assertEqual(len(data["seed"]), 256)
        self.assertTrue(np.all(data["seed"] == 3))
        # fight 16 k + c of instance i: the low cell is the pair's even row in even columns, its odd row in odd ones
        for i, k, c in ((0, 0, 0), (0, 0, 1), (1, 5, 6), (1, 7, 15)):
            j = 128 * i + 16 * k + c
            low = 2 * k + c % 2
            self.assertEqual(data["x_row"][j], low)
            self.assertAlmostEqual(data["x.pg_q.vt"][j], self.delvto[(i, low, c, "pg_q")], places=9)
            self.assertAlmostEqual(data["y.pg_qb.vt"][j], self.delvto[(i, 4 * k + 1 - low, c, "pg_qb")], places=9)
            self.assertEqual(data["outcome"][j], int(self.delvto[(i, low, c, "pg_q")] > 0))
        self.assertAlmostEqual(data["skew_ps"][0], 1.0 if data["y_row"][0] == 0 else -1.0, places=6)
        beta = data["x.pd_q.lnf"] + data["x.pd_q.lnw"] - data["x.pd_q.lnl"]
        self.assertTrue(np.allclose(beta, data["x.pd_q.beta"]))

    def test_listing_before_the_mode_reads(self):
        """A run from before chal_mode wrote sweep_tb's lines in three fields: read as the same mode-0 shorts."""
        def three_fields(f):
            listing = f / "challenges.txt"
            listing.write_text(listing.read_text().replace(" 0\n", "\n"))
        data = fb.read_folder(self.broken("three_fields", three_fields))
        self.assertTrue(np.array_equal(data["outcome"], fb.read_folder(self.good)["outcome"]))

    def test_missing_or_garbled_fails(self):
        def drop(path):
            return lambda f: (f / path).unlink()

        def replace(path, old, new, count=1):
            def edit(f):
                text = (f / path).read_text()
                assert old in text, old
                (f / path).write_text(text.replace(old, new, count))
            return edit

        def flip_bit(f):
            words = (f / "response_bits.txt").read_text().split()
            words[1] = words[1][:40] + str(1 - int(words[1][40])) + words[1][41:]
            (f / "response_bits.txt").write_text("\n".join(words) + "\n")

        def cell_line(f):
            lines = (f / "params_i0.txt").read_text().splitlines()
            at = next(n for n, line in enumerate(lines) if line.startswith("cell 3 4 "))
            words = lines[at].split()
            words[4] = str(round(float(words[4]) * 1.1))    # iqb 10 % off what the draw gives
            lines[at] = " ".join(words)
            (f / "params_i0.txt").write_text("\n".join(lines) + "\n")

        vector = mb.vector(7, tuple(f"xcol{c}.xc9.xpd_qb" for c in range(16)), "sg13_lv_nmos", "factuo", "xi1.xarr")
        cases = {"no_log": drop("transistor/run.log"), "no_cell_log": drop("cell/run.log"),
                 "no_params": drop("params_i1.txt"), "no_command_log": drop("command.log"),
                 "no_cells": drop("cells.spice"), "bit_flipped": flip_bit, "params_off": cell_line,
                 "params_cut": replace("params_i1.txt", "\nend\n", "\n"),
                 "params_garbled": replace("params_i0.txt", "cell 0 0 ", "cell 0 0 x"),
                 "agree_off": replace("command.log", "model_agree_pct = ", "model_agree_pct = 1"),
                 "background": replace("challenges.txt", "0 2 ", "1 2 "),
                 "mode_1": replace("challenges.txt", " 0\n", " 1\n"),
                 "no_vector": replace("transistor/run.log", vector, "@gone"),
                 "no_level": replace("transistor/run.log", "i1_s4_bq_3 =", "i1_s4_bq_x ="),
                 "no_seed": replace("header.spice", ".option seed=3", ".option")}
        for name, edit in cases.items():
            with self.subTest(name):
                with self.assertRaises((fb.Failed, mb.Failed, fb.Garbled, OSError)):
                    fb.read_folder(self.broken(name, edit))

    def test_seeds_missing_fail(self):
        with self.assertRaises(fb.Failed):
            fb.read_folders([self.good])

    def test_command_fails(self):
        for args in ([str(self.root / "nowhere")], [str(CASES / "header_only")], [str(self.good)], []):
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "fit_bits.py"), *args], capture_output=True,
                                  text=True)
            self.assertNotEqual(done.returncode, 0, args)
            self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
