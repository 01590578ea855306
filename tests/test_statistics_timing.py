"""The statistics decks' sources against the controller RTL in Icarus: each shorting step of hd.sp, ber.sp and
sequence.sp holds, in every half cycle from S0 to S2, the levels the controller gives preb, eqb, wl_en, en_b, wen,
saen and the two addresses in the short of the challenge (3, 8)."""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
from statistics_plan import CLOCK_NS, CLOCK_TO_OUT_NS, PLANS  # noqa: E402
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
        # each condition after the first: its alterparams give the addresses of its own steps, then reset and tran
        for bench, (_, conditions) in PLANS.items():
            text = (ROOT / "benches" / f"{bench}.sp").read_text()
            params = {name: int(float(value)) for line in text.splitlines() if line.startswith(".param")
                      for name, value in PARAM.findall(line) if name != "vdd"}
            blocks = text.split("\nreset\n")
            self.assertEqual(len(blocks), len(conditions), bench)
            for condition, block in zip(conditions[1:], blocks[:-1]):
                for name, value in re.findall(r"^alterparam (r[ab]\d+b\d)=(\d)$", block, re.M):
                    params[name] = int(value)
                self.assertIn(f"alterparam vdd={condition.vdd}", block, f"{bench} {condition.name}")
                for step, (_, row_a, row_b) in enumerate(condition.steps()):
                    got = tuple(sum(params[f"r{port}{step}b{bit}"] << bit for bit in range(4)) for port in "ab")
                    self.assertEqual(got, (row_a, row_b), f"{bench} {condition.name} step {step}")


if __name__ == "__main__":
    unittest.main()
