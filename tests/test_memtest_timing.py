"""memtest.sp's sources against the controller RTL in Icarus: from the first accepting edge to the end of the second
selftest, every control into the core (precharge, equaliser, write, data, wordline enable, sense enable, both
addresses, en_b) holds in each half cycle the level the controller gives it."""

import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from make_memtest import FIRST_EDGE_NS, schedule  # noqa: E402
from tests.test_column_timing import CTRL_RTL, deck_sources  # noqa: E402

OUT = ROOT / "build" / "tests" / "memtest_timing"
NAMES = ("preb", "eqb", "wen", "wl_en", "saen", "wd", "addr_a", "addr_b", "en_b")


def rtl_trace():
    """([accepting edge ns], [(time, {output: value})]) from tests/memtest_timing_tb.sv."""
    OUT.mkdir(parents=True, exist_ok=True)
    binary = OUT / "memtest_timing_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/memtest_timing_tb.sv")] + CTRL_RTL,
                   check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    accepts, trace = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["accept"]:
            accepts.append(float(words[1]))
        elif len(words) == len(NAMES) + 1 and re.fullmatch(r"[\d.]+", words[0]) and all(w.isdigit() for w in words[1:]):
            trace.append((float(words[0]), dict(zip(NAMES, (int(w) for w in words[1:])))))
    if len(accepts) != 2 or len(trace) < 200:
        raise AssertionError(f"memtest_timing_tb: {len(accepts)} accepting edges, {len(trace)} samples")
    return accepts, trace


class MemtestTiming(unittest.TestCase):
    def test_sources_follow_the_rtl(self):
        accepts, trace = rtl_trace()
        runs, _, end = schedule()
        # the deck's second selftest starts where the controller took the second start, against the first
        self.assertAlmostEqual(runs[1][1] - runs[0][1], accepts[1] - accepts[0])
        sources = deck_sources(ROOT / "benches/memtest.sp")
        compared = 0
        for t, sample in trace:
            at = t - accepts[0] + FIRST_EDGE_NS
            if at < FIRST_EDGE_NS or at > end - 5.0:
                continue
            for name in ("preb", "eqb", "wen", "wl_en", "saen", "wd", "en_b"):
                self.assertEqual(sources[name](at), sample[name], f"{name} at {at:.2f} ns of the deck")
            for port in ("a", "b"):
                deck = sum(sources[f"addr_{port}_{bit}"](at) << bit for bit in range(4))
                self.assertEqual(deck, sample[f"addr_{port}"], f"addr_{port} at {at:.2f} ns of the deck")
            compared += 1
        self.assertGreater(compared, 2 * 2 * 49)   # two selftests of 49 cycles, two samples a cycle

    def test_each_read_sampled_before_its_capture(self):
        runs, cycles, _ = schedule()
        text = (ROOT / "benches/memtest.sp").read_text()
        for name, e0 in runs:
            times = [float(m) for m in re.findall(rf"meas tran {name}_sa_r\d+_c0 find v\(sa_out_0\) at=([\d.]+)n", text)]
            self.assertEqual(len(times), 16, name)
            for row, at in enumerate(times):
                capture = e0 + (17 + 2 * row + 2) * 5.0
                read = [c for c in cycles if c[1] == "R1" and c[2] == row and e0 < c[0] < e0 + 250]
                self.assertEqual(read[0][0] + 5.0, capture, f"{name} row {row}: the capture edge ends its R1")
                self.assertAlmostEqual(capture - at, 0.5, msg=f"{name} row {row}")


if __name__ == "__main__":
    unittest.main()
