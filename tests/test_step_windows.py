"""The full-macro decks' fine-step windows (benches/make_decks.py) against the controller RTL in Icarus: every move of
a controller output in the wake-up and challenge schedules lies inside a window with its settling after it, each
short's wordlines with the fight's 3 ns and each read's saen with the sense; and the decks carry those windows."""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import make_decks  # noqa: E402
import knotrow_plan as plan  # noqa: E402
from test_plan import play_text  # noqa: E402

COSIM_NS = 0.1     # d_cosim's delay (macro_fixture_mixed.inc): the deck's outputs move this long after the RTL's
SETTLE_NS = 0.8    # then the bridge, the pin cells, the core's drivers and the decoder
FIGHT_NS = 3.3     # the short's wordlines, as the statistics decks' window (notes/statistics-bench-cpu.md)
SENSE_NS = 2.3     # the sense timer, the StrongARM and sa_out (doc/controller_timing.md: settled within 1.5 ns)


def windows(bench):
    plan_, end, sources = make_decks.stimulus(bench)
    text = sources + (make_decks.output_path("vdd_out") if bench == "wakeup" else [])
    return make_decks.step_windows(bench, plan_, end, text), end


def inside(spans, start, stop):
    return any(a <= start and stop <= b for a, b in spans)


class StepWindows(unittest.TestCase):
    def check(self, bench):
        spans, end = windows(bench)
        text, _ = play_text(bench)
        moves, before = [], None
        for kind, t, *rest in (line.split() for line in text.splitlines()):
            # an output that leaves an unknown (the RTL's flops before their first clear or clock) is no move: the
            # co-simulated controller starts every output at its level
            if kind == "output":
                if before is not None and not re.search("[xz]", before):
                    moves.append((kind, float(t), rest))
                before = rest[0]
            elif kind in ("wordlines", "sense"):
                moves.append((kind, float(t), rest))
        self.assertGreater(len([m for m in moves if m[0] == "output"]), 50, bench)
        for kind, t, rest in moves:
            if t + COSIM_NS > end:
                continue
            length = {"output": SETTLE_NS, "sense": SENSE_NS}.get(kind, FIGHT_NS if rest == ["1"] else SETTLE_NS)
            self.assertTrue(inside(spans, t, t + COSIM_NS + length),
                            f"{bench}: {kind} at {t} ns, {length} ns after it, is outside every window")
        # the power-up: pd falling to the edge at which ready first rises, whole
        self.assertTrue(inside(spans, plan.PD_FALL_NS, plan.first_ready_edge() + COSIM_NS + SETTLE_NS), bench)
        # and a span between windows where the coarse step holds: the lever's point
        self.assertLess(sum(b - a for a, b in spans), 0.7 * end, bench)

    def test_wakeup(self):
        self.check("wakeup")

    def test_challenge(self):
        self.check("challenge")

    def test_decks_carry_the_windows(self):
        for bench in ("wakeup", "challenge"):
            text = re.sub(r"\n\+", " ", (ROOT / "benches" / f"{bench}.sp").read_text())
            source = re.search(r"^bstep_ctl step_ctl 0 v = pwl\(time, (.*)\)$", text, re.M)
            self.assertIsNotNone(source, bench)
            values = [float(v) for v in source[1].split(",")]
            points = list(zip(values[0::2], values[1::2]))
            high = [(a * 1e9, b * 1e9) for (a, va), (b, vb) in zip(points, points[1:]) if va == vb == 1.0]
            spans, _ = windows(bench)
            self.assertEqual(len(high), len(spans), bench)
            for (a, b), (x, y) in zip(high, spans):
                self.assertAlmostEqual(a, x, places=3)
                self.assertAlmostEqual(b, y, places=3)
            self.assertIn(f".model step_fine step_follow fine={make_decks.FINE_STEP_NS}n", text, bench)
            self.assertIn("nstep_follow step_ctl step_fine", text, bench)
            self.assertRegex(text, rf"\n\.tran 100p [\d.]+n 0 {make_decks.COARSE_STEP_NS}n\n")


if __name__ == "__main__":
    unittest.main()
