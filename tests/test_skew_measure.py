"""Known-answer tests of benches/skew_measure.py on logs and waveforms written here in the decks' layout."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import skew_measure as measure  # noqa: E402

VDD = 1.2
SCRATCH = tempfile.TemporaryDirectory(prefix="skew_measure_")


def tearDownModule():
    SCRATCH.cleanup()


def folder(log, files=()):
    path = Path(tempfile.mkdtemp(dir=SCRATCH.name))
    (path / "run.log").write_text(log)
    for name, text in files:
        (path / name).write_text(text)
    return path


def table(names, rows):
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def ramp(t, start, width=80e-12):
    """0 before start, the supply after start + width, linear between: crosses half the supply at start + width / 2."""
    return VDD * min(1.0, max(0.0, (t - start) / width))


def search(key, value, balance, steps=12, bracket=0.15, sign=1):
    """The deck's bisection on a pair that goes positive above `balance` (sign=1) or below it (sign=-1)."""
    lines, lo, hi, s_lo = [], -bracket, bracket, None
    for step in range(steps):
        d = lo if step == 0 else hi if step == 1 else (lo + hi) / 2
        s = 2.37 * sign * (1 if d > balance else -1)
        lines.append(f"search {key} = {value} step = {step} d_v = {d:.9g} s_v = {s:g}")
        if step == 0:
            s_lo = s
        elif step > 1:
            if s * s_lo > 0:
                lo = d
            else:
                hi = d
    return lines


def edges_files(errors=None):
    """(log lines, files) of the seven edge runs; row 8 crosses half supply skew + errors[skew] ps after row 3."""
    errors = errors or {}
    lines, files = [], []
    for k, skew in enumerate(measure.EDGE_SKEWS, 1):
        late = (skew + errors.get(skew, 0.0)) * 1e-12
        rows = [[k * 1e-12, ramp(k * 1e-12, 3.0e-9), ramp(k * 1e-12, 3.0e-9 + late), VDD] for k in range(3300)]
        lines.append(f"edges skew_ps = {skew} file = wordline_edges{k}")
        files.append((f"wordline_edges{k}", table(["time", "v(wl_3)", "v(wl_8)", "v(vddv)"], rows)))
    return lines, files


def skew_log(sensitivity=-4.6e-3, offset=0.2e-3, errors=None, extra=()):
    lines = []
    for skew in (-10, 10):
        lines += search("skew_ps", skew, offset + sensitivity * skew)
    edge_lines, files = edges_files(errors)
    return folder("\n".join(lines + edge_lines + list(extra)) + "\n", files)


class WordlineSkew(unittest.TestCase):
    def test_sensitivity_and_sign(self):
        got = measure.figures("wordline_skew", skew_log())
        self.assertAlmostEqual(got["sensitivity_mv_per_ps"], -4.6, delta=0.03)
        self.assertAlmostEqual(got["balance_mv_m10"], 46.2, delta=0.3)
        self.assertAlmostEqual(got["balance_mv_p10"], -45.8, delta=0.3)

    def test_positive_sensitivity(self):
        got = measure.figures("wordline_skew", skew_log(sensitivity=2.3e-3))
        self.assertAlmostEqual(got["sensitivity_mv_per_ps"], 2.3, delta=0.03)

    def test_pair_going_the_other_way_gives_the_same_balance(self):
        lines = []
        for skew in (-10, 10):
            lines += search("skew_ps", skew, -4.6e-3 * skew, sign=-1)
        edge_lines, files = edges_files()
        got = measure.figures("wordline_skew", folder("\n".join(lines + edge_lines) + "\n", files))
        self.assertAlmostEqual(got["sensitivity_mv_per_ps"], -4.6, delta=0.03)

    def test_measured_skews(self):
        got = measure.figures("wordline_skew", skew_log())
        for skew in measure.EDGE_SKEWS:
            self.assertAlmostEqual(got[f"skew_measured_ps_{measure.label(skew)}"], skew, delta=0.01)
        self.assertLess(got["skew_set_error_ps"], 0.01)

    def test_worst_set_error_in_both_orders(self):
        for errors in ({-10: 0.4, 10: -0.1}, {-10: 0.1, 10: -0.4}):
            got = measure.figures("wordline_skew", skew_log(errors=errors))
            self.assertAlmostEqual(got["skew_set_error_ps"], 0.4, delta=0.01)

    def test_bracket_without_the_balance_point(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("wordline_skew", skew_log(offset=0.2))

    def test_pair_changing_side_twice(self):
        lines = search("skew_ps", -10, 0.046) + search("skew_ps", 10, -0.046)
        lines[5] = lines[5].replace("s_v = -", "s_v = ") if "s_v = -" in lines[5] else lines[5].replace("s_v = ", "s_v = -")
        edge_lines, files = edges_files()
        with self.assertRaises(measure.Garbled):
            measure.figures("wordline_skew", folder("\n".join(lines + edge_lines) + "\n", files))

    def test_missing_step(self):
        lines = search("skew_ps", -10, 0.046) + search("skew_ps", 10, -0.046)
        del lines[4]
        edge_lines, files = edges_files()
        with self.assertRaises(measure.Garbled):
            measure.figures("wordline_skew", folder("\n".join(lines + edge_lines) + "\n", files))

    def test_one_search_only(self):
        edge_lines, files = edges_files()
        with self.assertRaises(measure.Garbled):
            measure.figures("wordline_skew", folder("\n".join(search("skew_ps", 10, -0.046) + edge_lines) + "\n", files))

    def test_missing_edges_file(self):
        path = skew_log()
        (path / "wordline_edges3").unlink()
        self.assertEqual(measure.main(["wordline_skew", str(path)]), 1)

    def test_garbled_value(self):
        path = skew_log()
        text = (path / "run.log").read_text().replace("s_v = 2.37", "s_v = 2.3.7", 1)
        (path / "run.log").write_text(text)
        with self.assertRaises(measure.Garbled):
            measure.figures("wordline_skew", path)

    def test_wordline_that_never_rises(self):
        path = skew_log()
        rows = [[k * 1e-12, 0.0, ramp(k * 1e-12, 3.0e-9), VDD] for k in range(3300)]
        (path / "wordline_edges4").write_text(table(["time", "v(wl_3)", "v(wl_8)", "v(vddv)"], rows))
        with self.assertRaises(measure.Garbled):
            measure.figures("wordline_skew", path)


def flips_log(values, columns=4, drawn_ps=0.7, split=1.18, disagree=()):
    """values: {(skew, limit): [True/False per column]}; disagree: (skew, limit, column) whose row 8 goes the other way."""
    lines, files = [f"flips columns = {columns}"], []
    for k, ((skew, limit), bits) in enumerate(values.items(), 1):
        for column, bit in enumerate(bits):
            split3 = split if bit else -split
            split8 = -split3 if (skew, limit, column) in disagree else split3
            lines.append(f"resolved skew_ps = {skew} limit_ps = {limit} column = {column} "
                         f"split3_v = {split3:g} split8_v = {split8:g}")
        late = drawn_ps * 1e-12 if (skew, limit) == (0, measure.FLOOR_LIMIT) else skew * 1e-12
        rows = [[n * 1e-12, ramp(n * 1e-12, 3.0e-9), ramp(n * 1e-12, 3.0e-9 + late), VDD] for n in range(3300)]
        lines.append(f"edges skew_ps = {skew} limit_ps = {limit} file = flips_edges{k}")
        files.append((f"flips_edges{k}", table(["time", "v(wl_3)", "v(wl_8)", "v(vddv)"], rows)))
    return folder("\n".join(lines) + "\n", files)


def flip_runs(moved, floor=()):
    """Four columns, all True at zero skew; moved[skew] lists the columns that read False at that skew."""
    runs = {(0, measure.BASE_LIMIT): [True] * 4}
    for skew in measure.FLIP_SKEWS:
        runs[(skew, measure.BASE_LIMIT)] = [c not in moved.get(skew, ()) for c in range(4)]
    runs[(0, measure.FLOOR_LIMIT)] = [c not in floor for c in range(4)]
    return runs


class WordlineSkewFlips(unittest.TestCase):
    def test_counts_per_cent_floor_and_drawn_skew(self):
        got = measure.figures("wordline_skew_flips", flips_log(flip_runs({-10: [0, 2], -5: [0], 10: [1]}, floor=[3])))
        self.assertEqual((got["flips_m10"], got["flips_m5"], got["flips_m2"], got["flips_p10"]), (2, 1, 0, 1))
        self.assertAlmostEqual(got["flips_pct_m10"], 50.0)
        self.assertAlmostEqual(got["flips_pct_p10"], 25.0)
        self.assertEqual((got["flips_floor"], got["unsettled"], got["columns"]), (1, 0, 4))
        self.assertAlmostEqual(got["drawn_skew_ps"], 0.7, delta=0.01)

    def test_negative_drawn_skew(self):
        got = measure.figures("wordline_skew_flips", flips_log(flip_runs({}), drawn_ps=-1.5))
        self.assertAlmostEqual(got["drawn_skew_ps"], -1.5, delta=0.01)

    def test_larger_order_at_10_ps_in_both_orders(self):
        for moved, want in (({-10: [0, 1, 2]}, 75.0), ({10: [0, 1, 2]}, 75.0), ({-10: [0], 10: [1, 2]}, 50.0)):
            got = measure.figures("wordline_skew_flips", flips_log(flip_runs(moved)))
            self.assertAlmostEqual(got["flips_pct_10"], want)

    def test_unsettled_rows_counted(self):
        got = measure.figures("wordline_skew_flips", flips_log(flip_runs({}), disagree=[(5, measure.BASE_LIMIT, 2)]))
        self.assertEqual(got["unsettled"], 1)
        got = measure.figures("wordline_skew_flips", flips_log(flip_runs({}), split=0.3))
        self.assertEqual(got["unsettled"], 32)

    def test_missing_column(self):
        path = flips_log(flip_runs({}), columns=5)
        with self.assertRaises(measure.Garbled):
            measure.figures("wordline_skew_flips", path)

    def test_missing_run(self):
        runs = flip_runs({})
        del runs[(5, measure.BASE_LIMIT)]
        with self.assertRaises(measure.Garbled):
            measure.figures("wordline_skew_flips", flips_log(runs))

    def test_no_column_count(self):
        path = flips_log(flip_runs({}))
        (path / "run.log").write_text((path / "run.log").read_text().replace("flips columns = 4\n", ""))
        self.assertEqual(measure.main(["wordline_skew_flips", str(path)]), 1)


def decoder_log(skews, rows=measure.PAIRS, stray=None, low_row=None):
    """Each pair's wl_b crosses half supply skews[k] ps after wl_a; stray = (step, row) of a row that also rises."""
    names = ["time", "v(wl_en)", "v(vddv)"] + [f"v(wl_{r})" for r in range(16)]
    lines, files = [], []
    for step, ((row_a, row_b), skew) in enumerate(zip(rows, skews), 1):
        lines.append(f"decoder_pair {step}: row_a = {row_a}, row_b = {row_b}")
        data = []
        for n in range(700):
            t = n * 1e-12
            wl = [0.0] * 16
            wl[row_a] = ramp(t, 0.4e-9)
            wl[row_b] = ramp(t, 0.4e-9 + skew * 1e-12)
            if stray and stray[0] == step:
                wl[stray[1]] = ramp(t, 0.45e-9)
            if low_row and low_row[0] == step:
                wl[low_row[1]] = 0.0
            data.append([t, ramp(t, 0.16e-9), VDD] + wl)
        files.append((f"decoder_pair{step}", table(names, data)))
    return folder("\n".join(lines) + "\n", files)


SKEWS = [1.0, -2.0, 3.0, 0.5, -1.5, 2.5, 0.0, -0.5, 1.0]


class DecoderSkew(unittest.TestCase):
    def test_skews_mean_sigma_max(self):
        got = measure.figures("decoder_skew", decoder_log(SKEWS))
        self.assertAlmostEqual(got["pair_skew_ps_0_1"], 1.0, delta=0.01)
        self.assertAlmostEqual(got["pair_skew_ps_2_3"], -2.0, delta=0.01)
        self.assertAlmostEqual(got["pair_skew_ps_3_8"], 1.0, delta=0.01)
        mean = sum(SKEWS) / len(SKEWS)
        sigma = math.sqrt(sum((s - mean) ** 2 for s in SKEWS) / (len(SKEWS) - 1))
        self.assertAlmostEqual(got["pair_skew_mean_ps"], mean, delta=0.01)
        self.assertAlmostEqual(got["pair_skew_sigma_ps"], sigma, delta=0.01)
        self.assertAlmostEqual(got["pair_skew_max_ps"], 3.0, delta=0.01)
        self.assertAlmostEqual(got["wl_delay_ps"], 240.0 + mean / 2, delta=0.1)   # 0.44 ns - 0.20 ns
        self.assertAlmostEqual(got["wl_rise_ps"], 64.0, delta=0.5)                # 80 % of an 80 ps ramp

    def test_largest_skew_in_both_orders(self):
        for skews in ([4.0] + SKEWS[1:], [-4.0] + SKEWS[1:]):
            got = measure.figures("decoder_skew", decoder_log(skews))
            self.assertAlmostEqual(got["pair_skew_max_ps"], 4.0, delta=0.01)

    def test_a_third_row_that_rises(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("decoder_skew", decoder_log(SKEWS, stray=(4, 12)))

    def test_a_row_that_stays_low(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("decoder_skew", decoder_log(SKEWS, low_row=(9, 8)))

    def test_wrong_pair_list(self):
        rows = list(measure.PAIRS[:-1]) + [(8, 3)]
        with self.assertRaises(measure.Garbled):
            measure.figures("decoder_skew", decoder_log(SKEWS, rows=rows))

    def test_missing_file(self):
        path = decoder_log(SKEWS)
        (path / "decoder_pair5").unlink()
        self.assertEqual(measure.main(["decoder_skew", str(path)]), 1)


def pair_skew_log(skews=None, late=None, rows=None, stray=None, low_row=None, points=350):
    """The 64 runs of decoder_pair_skew.sp: wl_en crosses half supply at 0.10 ns, each raised row at 0.32 ns plus
    late[row] ps, and wl_b another skews[(row_a, row_b)] ps; stray = (step, row) of a row that also rises, low_row =
    (step, row) of a raised row that stays low. 2 ps a point, linear ramps, so interpolation is exact."""
    skews, late = skews or {}, late or {}
    rows = rows or measure.opposite_parity_pairs()
    names = ["time", "v(wl_en)", "v(vddv)"] + [f"v(wl_{r})" for r in range(16)]
    lines, files = [], []
    for step, (row_a, row_b) in enumerate(rows, 1):
        lines.append(f"decoder_pair {step}: row_a = {row_a}, row_b = {row_b}")
        start_a = 0.28e-9 + late.get(row_a, 0.0) * 1e-12
        start_b = 0.28e-9 + (late.get(row_b, 0.0) + skews.get((row_a, row_b), 0.0)) * 1e-12
        data = []
        for n in range(points):
            t = n * 2e-12
            wl = [0.0] * 16
            wl[row_a] = ramp(t, start_a)
            wl[row_b] = ramp(t, start_b)
            if stray and stray[0] == step:
                wl[stray[1]] = ramp(t, 0.30e-9)
            if low_row and low_row[0] == step:
                wl[low_row[1]] = 0.0
            data.append([t, ramp(t, 0.06e-9), VDD] + wl)
        files.append((f"pair_skew{step}", table(names, data)))
    return folder("\n".join(lines) + "\n", files)


class DecoderPairSkew(unittest.TestCase):
    def test_pairs_are_the_64_opposite_parity_pairs_each_port_both_parities(self):
        pairs = measure.opposite_parity_pairs()
        self.assertEqual(len(pairs), 64)
        self.assertEqual(len({frozenset(p) for p in pairs}), 64)
        self.assertTrue(all((a + b) % 2 == 1 for a, b in pairs))
        self.assertEqual(sum(a % 2 == 0 for a, _ in pairs), 32)       # port A on an even row in half the runs
        self.assertEqual(pairs[:3], [(0, 1), (3, 0), (0, 5)])

    def test_largest_skew_its_pair_and_sign(self):
        got = measure.figures("decoder_pair_skew", pair_skew_log({(0, 5): 0.3, (9, 6): -0.1, (14, 15): 0.2}))
        self.assertAlmostEqual(got["pair_skew_ps"], 0.3, delta=0.002)
        self.assertAlmostEqual(got["pair_skew_signed_ps"], 0.3, delta=0.002)
        self.assertEqual((got["pair_skew_worst_row_a"], got["pair_skew_worst_row_b"]), (0, 5))
        self.assertAlmostEqual(got["pair_skew_mean_ps"], 0.4 / 64, delta=0.001)
        self.assertAlmostEqual(got["wl_rise_ps"], 64.0, delta=0.5)                # 80 % of an 80 ps ramp

    def test_largest_skew_in_both_orders(self):
        for first, second in ((0.45, -0.2), (0.2, -0.45)):
            got = measure.figures("decoder_pair_skew", pair_skew_log({(0, 1): first, (11, 8): second}))
            self.assertAlmostEqual(got["pair_skew_ps"], 0.45, delta=0.002)
            self.assertAlmostEqual(got["pair_skew_signed_ps"], max(first, second, key=abs), delta=0.002)

    def test_a_late_row_sets_the_pairs_it_is_in(self):
        got = measure.figures("decoder_pair_skew", pair_skew_log(late={7: 1.5}))
        self.assertAlmostEqual(got["pair_skew_ps"], 1.5, delta=0.002)
        self.assertIn(7, (got["pair_skew_worst_row_a"], got["pair_skew_worst_row_b"]))
        self.assertAlmostEqual(got["wl_delay_ps_7"], 221.5, delta=0.01)          # 0.32 ns - 0.10 ns, 1.5 late
        self.assertAlmostEqual(got["wl_delay_ps_6"], 220.0, delta=0.01)
        self.assertAlmostEqual(got["wl_delay_spread_ps"], 1.5, delta=0.002)

    def test_a_third_row_that_rises(self):
        with self.assertRaises(measure.Garbled):
            measure.figures("decoder_pair_skew", pair_skew_log(stray=(20, 12)))

    def test_a_raised_row_that_stays_low(self):
        pair = measure.opposite_parity_pairs()[40]
        with self.assertRaises(measure.Garbled):
            measure.figures("decoder_pair_skew", pair_skew_log(low_row=(41, pair[1])))

    def test_a_missing_or_swapped_pair(self):
        pairs = measure.opposite_parity_pairs()
        for rows in (pairs[:-1], pairs[:10] + [pairs[10][::-1]] + pairs[11:]):
            with self.assertRaises(measure.Garbled):
                measure.figures("decoder_pair_skew", pair_skew_log(rows=rows))

    def test_missing_or_garbled_file(self):
        path = pair_skew_log()
        (path / "pair_skew33").unlink()
        self.assertEqual(measure.main(["decoder_pair_skew", str(path)]), 1)
        path = pair_skew_log()
        text = (path / "pair_skew12").read_text().split("\n")
        text[100] = text[100].replace("e", "x", 1)
        (path / "pair_skew12").write_text("\n".join(text))
        self.assertEqual(measure.main(["decoder_pair_skew", str(path)]), 1)


def sigma_log(shifts, sigma_ref=0.0279, delta=0.02, base=0.1e-3):
    lines = [f"reference device = xc3.xpg_q sigma_v = {sigma_ref:g}",
             "perturbed device = none delta_v = 0"] + search("device", "none", base)
    for device, shift in shifts.items():
        lines.append(f"perturbed device = {device} delta_v = {delta:g}")
        lines += search("device", device, base + shift)
    return folder("\n".join(lines) + "\n")


class ColumnSigma(unittest.TestCase):
    def test_sigma_and_weights(self):
        shifts = {"n.xcol.xc3.xpg_qb.nsg13_lv_nmos": 0.056, "n.xcol.xc8.xpu_q.nsg13_lv_pmos": -0.006}
        got = measure.figures("column_sigma", sigma_log(shifts))
        self.assertAlmostEqual(got["column_sigma_mv"], math.sqrt(27.9 ** 2 + 56 ** 2 + 6 ** 2), delta=0.3)
        self.assertAlmostEqual(got["weight_xc3_xpg_qb"], 2.8, delta=0.02)
        self.assertAlmostEqual(got["weight_xc8_xpu_q"], -0.3, delta=0.02)
        self.assertAlmostEqual(got["balance_mv"], 0.1, delta=0.3)

    def test_no_baseline(self):
        path = sigma_log({"n.xcol.xc3.xpg_qb.nsg13_lv_nmos": 0.056})
        text = "\n".join(line for line in (path / "run.log").read_text().split("\n") if "= none" not in line)
        (path / "run.log").write_text(text)
        self.assertEqual(measure.main(["column_sigma", str(path)]), 1)


class Usage(unittest.TestCase):
    def test_unknown_bench(self):
        self.assertEqual(measure.main(["pair"]), 2)

    def test_missing_log(self):
        self.assertEqual(measure.main(["decoder_skew", str(Path(tempfile.mkdtemp(dir=SCRATCH.name)))]), 1)


if __name__ == "__main__":
    unittest.main()
