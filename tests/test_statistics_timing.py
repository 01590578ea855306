"""The statistics decks' sources against the controller RTL in Icarus: each shorting step of every statistics deck
(statistics_plan.PLANS) holds, in every half cycle from S0 to S2, the levels the controller gives preb, eqb, wl_en,
en_b, wen, saen and the two addresses in the short of the challenge (3, 8)."""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
from statistics_plan import CLOCK_NS, CLOCK_TO_OUT_NS, PLANS, SHORT_CYCLES, STEP_WINDOWS_NS, WINDOWS  # noqa: E402
from test_column_timing import deck_sources, rtl_trace  # noqa: E402

HALF = CLOCK_NS / 2
PARAM = re.compile(r"(\w+)=([\d.]+)")


def address(sources, port, t):
    return sum(sources[f"addr_{port}_{bit}"](t) << bit for bit in range(4))


class StatisticsTiming(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        trace = rtl_trace()
        # the short: from the half cycle in which en_b rises (S0's first half) six half cycles to S2's second
        k = next(i for i, ((_, before), (_, now)) in enumerate(zip(trace, trace[1:]), 1) if now["en_b"] and not before["en_b"])
        cls.short = [sample for _, sample in trace[k:k + 6]]
        cls.after = trace[k + 6][1]
        if (cls.short[0]["addr_a"], cls.short[0]["addr_b"]) != (3, 8):
            raise AssertionError("column_timing_tb: the short is not (3, 8)")

    def test_rtl_short_as_the_decks_assume(self):
        # S0: precharge on, then released; S1 and S2: wordlines up but for S2's second half; then precharge back
        self.assertEqual([s["preb"] for s in self.short], [0, 1, 1, 1, 1, 1])
        self.assertEqual([s["wl_en"] for s in self.short], [0, 0, 1, 1, 1, 0])
        self.assertEqual(self.after["preb"], 0)

    def test_every_step_of_every_deck(self):
        for bench, (_, conditions) in PLANS.items():
            sources = deck_sources(ROOT / "benches" / f"{bench}.sp")
            condition = conditions[0]  # later conditions move only the address .params: test_later_conditions
            for step, (_, row_a, row_b) in enumerate(condition.steps()):
                s0 = condition.step_start_ns(step) + CLOCK_TO_OUT_NS
                for k, sample in enumerate(self.short):
                    t = s0 + k * HALF + HALF / 2
                    where = f"{bench}, step {step} ({row_a}, {row_b}), half cycle {k}"
                    for port in ("preb", "eqb", "wl_en", "en_b", "wen", "saen"):
                        want = sample["preb"] if port == "eqb" else sample[port]
                        self.assertEqual(sources[port](t), want, f"{port} in {where}")
                    self.assertEqual((address(sources, "a", t), address(sources, "b", t)), (row_a, row_b), where)
                t = s0 + 6 * HALF + HALF / 2
                self.assertEqual(sources["preb"](t), self.after["preb"], f"precharge back after {bench} step {step}")

    def test_later_conditions(self):
        # each condition after the first: by alterparam, reset and tran, its .params give the addresses of its own
        # steps; by alter and tran (a run with a chal_mode-1 condition), its altered PWLs do, and its held levels
        # are its own data (a mode-1 condition's rows after the second complemented)
        for bench, (_, conditions) in PLANS.items():
            text = (ROOT / "benches" / f"{bench}.sp").read_text()
            params = {name: int(float(value)) for line in text.splitlines() if line.startswith(".param")
                      for name, value in PARAM.findall(line) if name != "vdd"}
            sources = deck_sources(ROOT / "benches" / f"{bench}.sp")
            levels = {m[0]: float(m[1]) for m in re.findall(r"^vlev_(\d+_\d) \S+ 0 (\S+)$", text, re.M)}
            # the first condition's held levels are the deck's own (the sequence deck's first runs in chal_mode 1)
            for name, level in levels.items():
                row, parity = map(int, name.split("_"))
                self.assertEqual(level, conditions[0].vdd * conditions[0].initial_bit(row, parity), f"{bench} {name}")
            control = text.split("\n.control\n")[1]
            blocks = re.split(r"^(?:run|tran .*)$", control, flags=re.M)[1:-1]
            self.assertEqual(len(blocks), len(conditions) - 1, bench)
            for k, (condition, block) in enumerate(zip(conditions[1:], blocks), 1):
                where = f"{bench} {condition.name}"
                if "\nreset\n" in block:
                    for name, value in re.findall(r"^alterparam (r[ab]\d+b\d)=(\d)$", block, re.M):
                        params[name] = int(value)
                    self.assertIn(f"alterparam vdd={condition.vdd}", block, where)
                    self.assertFalse(levels, f"{where}: held levels moved only by alter")
                    for step, (_, row_a, row_b) in enumerate(condition.steps()):
                        got = tuple(sum(params[f"r{port}{step}b{bit}"] << bit for bit in range(4)) for port in "ab")
                        self.assertEqual(got, (row_a, row_b), f"{where} step {step}")
                    continue
                self.assertNotIn("alterparam", block, where)
                previous = conditions[k - 1]
                if condition.vdd != previous.vdd:
                    self.assertIn(f"\nalter vvdd dc = {condition.vdd}\n", block, where)
                if condition.temp != previous.temp:
                    self.assertIn(f"\noption temp={condition.temp}\n", block, where)
                for port, points in re.findall(r"^alter @v_(\w+)\[pwl\] = \[ (.*) \]$", block, re.M):
                    self.assertTrue(all(float(v) in (0.0, condition.vdd) for v in points.split()[1::2]), where)
                    values = [float(w) for w in points.split()]
                    pairs = list(zip(values[0::2], values[1::2]))
                    sources[port] = (lambda pairs: lambda t: int(next(v for t1, v in reversed(pairs) if t1 <= t * 1e-9)
                                                                 > condition.vdd / 2))(pairs)
                for name, value in re.findall(r"^alter vlev_(\d+_\d) dc = (\S+)$", block, re.M):
                    levels[name] = float(value)
                for step, (_, row_a, row_b) in enumerate(condition.steps()):
                    t = condition.step_start_ns(step) + CLOCK_TO_OUT_NS + 2 * HALF + HALF / 2   # wordlines up
                    self.assertEqual((address(sources, "a", t), address(sources, "b", t)), (row_a, row_b),
                                     f"{where} step {step}")
                for row in range(16):
                    for parity in (0, 1):
                        self.assertEqual(levels[f"{row}_{parity}"], condition.vdd * condition.initial_bit(row, parity),
                                         f"{where} row {row} parity {parity}")

    def test_step_windows_hold_every_edge(self):
        # the fine step limit (benches/step_window.va) from 0.3 ns before each control edge to 0.7 ns after it, and
        # to 3 ns after the wordlines rise; the deck's step window takes the plan's windows and period
        def inside(t):
            return any(a <= t < b for a, b in STEP_WINDOWS_NS)

        edges = {"preb back, addresses": 0.0, "release": HALF, "wordlines up": 2 * HALF, "wordlines down": 5 * HALF}
        for name, t in edges.items():
            after = 3.0 if name == "wordlines up" else 0.7
            for dt in (-0.3, 0.0, 0.5, after - 0.01):
                self.assertTrue(inside(t + dt), f"{name} {dt:+} ns is outside every window")
        self.assertEqual(6 * HALF, SHORT_CYCLES * CLOCK_NS)
        for bench in PLANS:
            text = (ROOT / "benches" / f"{bench}.sp").read_text()
            model = next(line for line in text.splitlines() if line.startswith(".model step_windows step_window"))
            self.assertIn(f"period={SHORT_CYCLES * CLOCK_NS:.1f}n", model, bench)
            windows = WINDOWS.get(bench, STEP_WINDOWS_NS)
            self.assertTrue(all(any(a <= x and y <= b for a, b in windows) for x, y in STEP_WINDOWS_NS), bench)
            for k, (a, b) in enumerate(windows, 1):
                self.assertIn(f"w{k}a={a:.1f}n w{k}b={b:.1f}n", model, bench)
            self.assertIn("nstep_window 0 step_windows", text, bench)


if __name__ == "__main__":
    unittest.main()
