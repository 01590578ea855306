"""Known-answer tests of benches/pair_noise_measure.py on decision transients, spectra and logs written here in the
layout of the decks' outputs (wrdata with vector names)."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pair_noise_measure as measure  # noqa: E402
from knotrow_measure import Garbled  # noqa: E402

VDD = 1.2
STEP = 10e-12
RISE_NS = 5.2          # the wordline crosses VDD / 2 here (linear 5.1 to 5.3 ns)


def transient(grow_ns, amplitude, mid=0.54, end_ns=8.0, step=STEP):
    """A decision run: the wordline ramps 5.1 to 5.3 ns; the split s = (q3 - qb3) + (q8 - qb8) is 0 until the rise, then
    amplitude * (exp((t - rise) / grow) - 1) (a regenerating pair); the four nodes sit at mid +- s/4."""
    rows = []
    for k in range(round(end_ns * 1e-9 / step) + 1):
        t = k * step
        ns = t * 1e9
        wl = VDD * min(1.0, max(0.0, (ns - 5.1) / 0.2))
        s = amplitude * (math.exp((ns - RISE_NS) / grow_ns) - 1) if ns > RISE_NS else 0.0
        rows.append([t, wl, mid + s / 4, mid - s / 4, mid + s / 4, mid - s / 4, VDD])
    lines = [" ".join(f"{name:<17}" for name in measure.RUN_COLUMNS)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def spectrum_text(white, flicker, start=1e5, stop=1e10, per_decade=10, exponent=1):
    """inoise = sqrt(white + flicker / f^exponent), as .noise writes it (V/sqrt(Hz))."""
    lines = [" ".join(f"{name:<17}" for name in measure.SPECTRUM_COLUMNS)]
    decades = round(math.log10(stop / start))
    for k in range(decades * per_decade + 1):
        f = start * 10 ** (k / per_decade)
        density = math.sqrt(white + flicker / f ** exponent)
        lines.append(f" {f: .10e}  {density: .10e}  {10 * density: .10e}")
    return "\n".join(lines) + "\n"


# two searches: d0, then d0 with XPD_Q 1 mV up (the balance point moves by 0.5 mV: r = 0.5)
DECISION = ("search 20: d = 0.004 V, s = 0 V\npair_balanced_found = 1\npair_balance_mv = 4.47105\n"
            "search 21: d = 0.004 V, s = 0 V\npair_balanced_found = 1\npair_balance_mv = 3.97105\n")
METASTABLE = ("newton: i3 = 1e-13 A\npair_noise_pin_a = 2.0E-13\npair_noise_node_v = 0.54 0.54 0.54 0.54 0.541 0.541\n"
              "pair_noise_gain_pd = 13.5\npair_noise_gain_pg = 3.4e-06\n")

SCRATCH = tempfile.TemporaryDirectory(prefix="pair_noise_measure_")


def tearDownModule():
    SCRATCH.cleanup()


def condition(runs=None, white=6e-15, flicker=3.8e-8, decision=DECISION, metastable=METASTABLE, spectrum=None):
    """A condition's folder. runs: the three transients' texts (None leaves a file out)."""
    path = Path(tempfile.mkdtemp(dir=SCRATCH.name))
    if runs is None:
        runs = [transient(0.2, 1e-3), transient(0.2, 0.0)]
    for k, text in enumerate(runs, 1):
        if text is not None:
            (path / f"pair_noise_run{k}").write_text(text)
    if decision is not None:
        (path / "decision.log").write_text(decision)
    if metastable is not None:
        (path / "metastable.log").write_text(metastable)
    text = spectrum_text(white, flicker) if spectrum is None else spectrum
    if text is not None:
        (path / "pair_noise_spectrum").write_text(text)
    return path


def whole(**changes):
    """A bench folder with the three conditions, golden changed as given."""
    top = Path(tempfile.mkdtemp(dir=SCRATCH.name))
    for name in measure.CONDITIONS:
        (top / name).symlink_to(condition(**(changes if name == "golden" else {})))
    return top


class Known(unittest.TestCase):
    def test_window_from_a_known_exponential(self):
        # run 1 leaves run 3 by 10 mV where 1 mV (exp(t/0.2 ns) - 1) = 10 mV: t = 0.2 ns ln 11 = 0.4796 ns
        got = measure.condition(condition())
        self.assertAlmostEqual(got["window_ns"], 0.2 * math.log(11), delta=0.003)
        self.assertAlmostEqual(got["window_start_ns"], RISE_NS, delta=0.002)

    def test_window_of_a_slower_pair_is_longer(self):
        slow = [transient(0.4, 1e-3), transient(0.4, 0.0)]
        self.assertAlmostEqual(measure.condition(condition(slow))["window_ns"], 0.4 * math.log(11), delta=0.005)

    def test_window_on_a_negative_split(self):
        # the split falling (the pair going the other way) gives the same window
        got = measure.condition(condition([transient(0.2, -1e-3), transient(0.2, 0.0)]))
        self.assertAlmostEqual(got["window_ns"], 0.2 * math.log(11), delta=0.003)

    def test_window_from_a_moving_balanced_run(self):
        # the window is run 1's departure from run 2, not from zero: run 2 drifting by 1 mV (exp - 1) and run 1 by 2 mV
        got = measure.condition(condition([transient(0.2, 2e-3), transient(0.2, 1e-3)]))
        self.assertAlmostEqual(got["window_ns"], 0.2 * math.log(11), delta=0.003)

    def test_referral_both_orders(self):
        # the balance point down 0.5 mV, or up 2 mV, for XPD_Q 1 mV up: r = 0.5 and 2
        self.assertAlmostEqual(measure.condition(condition())["referral"], 0.5, delta=1e-9)
        up = DECISION.replace("3.97105", "6.47105")
        self.assertAlmostEqual(measure.condition(condition(decision=up))["referral"], 2.0, delta=1e-9)
        twice = measure.condition(condition(decision=up))["noise_white_mv"]
        self.assertAlmostEqual(twice / measure.condition(condition())["noise_white_mv"], 4.0, delta=1e-6)

    def test_white_and_flicker_integrals(self):
        # W = 6e-15 V2/Hz, K = 3.8e-8 V2 at XPD_Q; r = 0.5; window T = 0.2 ns ln 11
        got = measure.condition(condition())
        span = 0.2e-9 * math.log(11)
        high = 1 / (2 * span)
        white = 0.5 * math.sqrt(6e-15 * high) * 1e3
        flicker = 0.5 * math.sqrt(3.8e-8 * math.log(high / 1e6)) * 1e3
        self.assertAlmostEqual(got["noise_white_mv"], white, delta=0.01 * white)
        self.assertAlmostEqual(got["noise_flicker_mv"], flicker, delta=0.01 * flicker)
        self.assertAlmostEqual(got["noise_total_mv"], math.hypot(white, flicker), delta=0.01 * white)
        self.assertAlmostEqual(got["pd_white_nv_rthz"], math.sqrt(6e-15) * 1e9, delta=0.1)
        self.assertAlmostEqual(got["pd_corner_mhz"], 3.8e-8 / 6e-15 / 1e6, delta=0.05)
        self.assertLess(abs(got["fit_misfit_pct"]), 0.5)

    def test_white_and_flicker_apart(self):
        # a pure white spectrum has no flicker, a four-times-larger white density doubles the white sigma
        pure = measure.condition(condition(flicker=0.0))
        self.assertAlmostEqual(pure["noise_flicker_mv"], 0.0, delta=1e-9)
        four = measure.condition(condition(white=24e-15, flicker=0.0))
        self.assertAlmostEqual(four["noise_white_mv"] / pure["noise_white_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(four["noise_total_mv"], four["noise_white_mv"], delta=1e-9)

    def test_steeper_than_flicker_fails(self):
        # a density falling as 1/f^2 between the fit frequencies is not W + K/f (W would come out negative)
        with self.assertRaises(Garbled):
            measure.condition(condition(spectrum=spectrum_text(0.0, 3.8e-2, exponent=2)))

    def test_logs_and_metastable_figures(self):
        got = measure.condition(condition())
        self.assertAlmostEqual(got["balance_mv"], 4.47105, delta=1e-9)
        self.assertAlmostEqual(got["gain_pd"], 13.5, delta=1e-9)
        self.assertAlmostEqual(got["gain_pg"], 3.4e-6, delta=1e-15)
        self.assertAlmostEqual(got["metastable_spread_mv"], 1.0, delta=1e-6)

    def test_guess_is_the_balanced_runs_nodes(self):
        self.assertAlmostEqual(measure.guess(condition()), 0.54, delta=1e-9)

    def test_table_one_line_each(self):
        found = measure.figures(whole())
        lines = measure.table(found).strip().split("\n")
        self.assertEqual([line.split()[0] for line in lines], measure.CONDITIONS)
        self.assertTrue(all(len(line.split()) == 4 for line in lines))
        self.assertAlmostEqual(float(lines[0].split()[3]), 0.2 * math.log(11), delta=0.003)


class Garbles(unittest.TestCase):
    def fails(self, **changes):
        with self.assertRaises(Garbled):
            measure.condition(condition(**changes))

    def test_missing_files(self):
        self.fails(decision=None)
        self.fails(metastable=None)
        self.fails(spectrum="")   # an empty spectrum file
        self.fails(runs=[transient(0.2, 1e-3), None])

    def test_missing_spectrum_file(self):
        path = condition()
        (path / "pair_noise_spectrum").unlink()
        with self.assertRaises(Garbled):
            measure.condition(path)

    def test_search_not_closed(self):
        self.fails(decision=DECISION.replace("found = 1", "found = 0", 1))
        second = DECISION.split("search 21")
        self.fails(decision=second[0] + "search 21" + second[1].replace("found = 1", "found = 0"))

    def test_balance_missing_or_thrice(self):
        self.fails(decision=DECISION.replace("pair_balance_mv = 4.47105\n", ""))
        self.fails(decision=DECISION + "pair_balance_mv = 4.5\n")

    def test_pull_down_moves_nothing(self):
        self.fails(decision=DECISION.replace("3.97105", "4.47105"))

    def test_pin_current_left(self):
        self.fails(metastable=METASTABLE.replace("2.0E-13", "3e-9"))

    def test_gain_unreadable(self):
        self.fails(metastable=METASTABLE.replace("pair_noise_gain_pd = 13.5", "pair_noise_gain_pd = "))

    def test_garbled_transient_and_spectrum(self):
        text = transient(0.2, 1e-3)
        self.fails(runs=[text.replace("e-09", "e-0x", 1), transient(0.2, 0.0)])
        self.fails(runs=[text.replace("v(wl_3)", "v(wl_8)"), transient(0.2, 0.0)])
        self.fails(spectrum=spectrum_text(6e-15, 3.8e-8).replace("inoise_spectrum", "onoise_total"))
        self.fails(spectrum=spectrum_text(6e-15, 3.8e-8)[:300])

    def test_never_leaves_balance(self):
        # run 1 equal to the balanced run: no window
        self.fails(runs=[transient(0.2, 0.0), transient(0.2, 0.0)])

    def test_whole_bench_needs_every_condition(self):
        top = whole()
        (top / "hot_high").unlink()
        with self.assertRaises(Garbled):
            measure.figures(top)
        self.assertEqual(measure.main(["figures", str(top)]), 1)
        self.assertEqual(measure.main(["table"]), 2)


if __name__ == "__main__":
    unittest.main()
