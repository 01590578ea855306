"""The column benches' sources against the controller RTL in Icarus: every write and read of column_rw.sp, every write,
short, read and idle cycle of column.sp, and the wake-up, writes and short of pair.sp, hold the levels the controller
gives its outputs in each half cycle."""

import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from make_column_rw import (CYCLE, HALF, IDLE, READ, ROWS, SHORT, WRITE, cell_value, column_schedule,  # noqa: E402
                            schedule)

OUT = ROOT / "build" / "tests" / "column_timing"
# the controller: the logic views of its hand-drawn always-on edge, its wake and gated parts, the kit-cell part, the top
CTRL_RTL = [str(ROOT / "rtl" / name) for name in ("knotrow_wake_switch.sv", "knotrow_domain_drivers.sv", "knotrow_ctrl_wake.sv",
                                                  "knotrow_ctrl_gated.sv", "knotrow_ctrl_std.sv", "knotrow_ctrl.sv")]
CONTROLS = ("preb", "eqb", "wen", "saen", "wd")  # the decks' sources, <name>_src
PWL = re.compile(r"^v\w+\s+(\w+)_src\s+0\s+(?:pwl\((.*?)\)|(\S+))\s*$", re.M)
PARAM = re.compile(r"(\w+)=([\d.]+)")


def rtl_trace():
    """[(time, {output: level})] in the middle of each half cycle, from tests/column_timing_tb.sv."""
    OUT.mkdir(parents=True, exist_ok=True)
    binary = OUT / "column_timing_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/column_timing_tb.sv")] + CTRL_RTL,
                   check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    names = ("sleep", "preb", "eqb", "wen", "wl_en", "saen", "wd", "addr_a", "addr_b", "en_b", "ready")
    trace = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != len(names) + 1 or not re.fullmatch(r"[\d.]+", words[0]):
            continue
        if not all(word.isdigit() for word in words[1:]):
            if trace:  # unknowns are expected only before the reset has reached the outputs
                raise AssertionError(f"column_timing_tb: unknown output at {words[0]} ns: {line}")
            continue
        trace.append((float(words[0]), dict(zip(names, (int(w) for w in words[1:])))))
    if len(trace) < 100:
        raise AssertionError(f"column_timing_tb printed {len(trace)} samples")
    return trace


def deck_sources(path):
    """{source: level(t ns) -> 0 or 1} of a deck's sources NAME_src (pwl or a constant), at half the supply; a level
    may be {vdd} or {P*vdd} with P one of the deck's .params."""
    text = re.sub(r"\n\+", " ", path.read_text())
    params = {name: float(value) for line in text.splitlines() if line.startswith(".param")
              for name, value in PARAM.findall(line)}

    def fraction(word):  # of the supply
        if word.startswith("{"):
            name = word.strip("{}").replace("*vdd", "")
            return 1.0 if name == "vdd" else params[name]
        return float(word) / params.get("vdd", 1.0)

    sources = {}
    for name, points, constant in PWL.findall(text):
        if constant:
            sources[name] = (lambda value: lambda t: value)(int(constant == "{vdd}"))
            continue
        words = points.split()
        pairs = [(float(words[k].rstrip("n")), fraction(words[k + 1])) for k in range(0, len(words), 2)]

        def level(t, pairs=pairs):
            for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
                if t0 <= t <= t1:
                    return int(v0 + (v1 - v0) * (t - t0) / (t1 - t0) > 0.5) if t1 > t0 else int(v1 > 0.5)
            return int(pairs[-1][1] > 0.5)
        sources[name] = level
    return sources


def wordline(sample, row):
    """The decoder's wl_r = wl_en & (addr_a == r | en_b & addr_b == r)."""
    return sample["wl_en"] & (sample["addr_a"] == row or sample["en_b"] & (sample["addr_b"] == row))


def template(trace, first, halves):
    """Samples of `halves` half cycles from the one whose middle follows `first`."""
    times = [t for t, _ in trace]
    k = next(i for i, t in enumerate(times) if t > first)
    return trace[k:k + halves]


class ColumnTiming(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.trace = rtl_trace()

    def rise(self, name, after=0.0):
        """Middle of the first half cycle after `after` in which output `name` is 1 after being 0."""
        for (_, before), (t, now) in zip(self.trace, self.trace[1:]):
            if t > after and now[name] and not before[name]:
                return t
        raise AssertionError(f"{name} never rises after {after} ns")

    def test_column_rw_writes_and_reads(self):
        # one write of the challenge and one selftest read (reads back to back, wd following addr_a) are the templates
        write = template(self.trace, self.rise("wen") - HALF, 4)
        first = self.rise("saen")  # the challenge's read
        second = self.rise("saen", after=first)  # the selftest's first read, after its last write
        read = template(self.trace, self.rise("saen", after=second) - 2 * HALF, 4)  # a selftest read after a read
        sources = deck_sources(ROOT / "benches/column_rw.sp")
        ops, _ = schedule()
        for kind, background, row, start in ops:
            pattern = write if kind == "write" else read
            rtl_row = pattern[0][1]["addr_a"]
            for k, (_, sample) in enumerate(pattern):
                t = start + k * HALF + HALF / 2
                where = f"{kind} of row {row}, background {background}, half cycle {k}"
                for name in ("preb", "eqb", "wen", "saen"):
                    self.assertEqual(sources[name](t), sample[name], f"{name} in the {where}")
                self.assertEqual(sample["wd"], sample["addr_a"] & 1, "controller: wd = background 0 xor addr_a[0]")
                self.assertEqual(sources["wd"](t), cell_value(background, row), f"wd in the {where}")
                for r in range(ROWS):
                    want = wordline(sample, rtl_row) if r == row else 0
                    self.assertEqual(sources[f"wl_{r}"](t), want, f"wl_{r} in the {where}")

    def challenge(self, short):
        """{kind: [half-cycle samples]} of the challenge whose short's first half cycle has its middle at `short`: its
        two writes before, the read after (the controller runs them back to back)."""
        start = short - HALF / 2
        return {"writes": [template(self.trace, start - (2 - k) * WRITE - HALF / 2, 4) for k in range(2)],
                "short": template(self.trace, start - HALF / 2, 6),
                "read": template(self.trace, start + SHORT - HALF / 2, 4)}

    def test_column_challenges(self):
        # the RTL bench's challenges (3, 8) on background 0 (the first en_b rise) and (9, 8) on background 1 (the last)
        rises = [t for (_, before), (t, now) in zip(self.trace, self.trace[1:]) if now["en_b"] and not before["en_b"]]
        rtl = {(3, 8): (self.challenge(rises[0]), 0), (9, 8): (self.challenge(rises[-1]), 1)}
        for (a, b), (got, bg) in rtl.items():
            # written in ascending order, then port A = the first row, port B = the second; the second row read
            self.assertEqual([w[0][1]["addr_a"] for w in got["writes"]], sorted((a, b)))
            self.assertEqual([w[0][1]["wen"] for w in got["writes"]], [1, 1])
            self.assertEqual([got["short"][0][1][k] for k in ("addr_a", "addr_b", "en_b")], [a, b, 1])
            self.assertEqual((got["read"][1][1]["saen"], got["read"][0][1]["addr_a"], got["read"][0][1]["en_b"]), (1, b, 0))
            for pattern in (*got["writes"], got["short"], got["read"]):
                for _, sample in pattern:
                    self.assertEqual(sample["wd"], bg ^ sample["addr_a"] & 1, "controller: wd = background xor addr_a[0]")
        # the cycles before the first write: IDLE (ready) and CHECK, every control low
        first_write = rtl[(3, 8)][0]["writes"][0][0][0] - HALF / 2
        self.assertEqual(first_write - (self.rise("ready") - HALF / 2), IDLE)
        idle = template(self.trace, first_write - IDLE - HALF / 2, round(2 * IDLE / CYCLE))
        sources = deck_sources(ROOT / "benches/column.sp")
        ops, _ = column_schedule()
        for step in range(0, len(ops), 4):
            (_, _, lo, t_lo), (_, _, hi, t_hi), (_, background, pair, t_short), (_, _, read_row, t_read) = ops[step:step + 4]
            a, b = pair
            got = rtl[(3, 8) if a < b else (9, 8)][0]  # the RTL challenge of the same order
            self.assertEqual([lo, hi, read_row], [*sorted(pair), b])
            self.assertEqual([t_hi - t_lo, t_short - t_hi, t_read - t_short], [WRITE, WRITE, SHORT])
            for start, pattern, rows, data in ((t_lo, got["writes"][0], {lo: None}, lo), (t_hi, got["writes"][1], {hi: None}, hi),
                                              (t_short, got["short"], {a: "addr_a", b: "addr_b"}, a),
                                              (t_read, got["read"], {b: None}, b)):
                first = pattern[0][1]
                rtl_rows = {r: first[port or "addr_a"] for r, port in rows.items()}
                for k, (_, sample) in enumerate(pattern):
                    t = start + k * HALF + HALF / 2
                    where = f"challenge {pair}, background {background}, {t:g} ns"
                    for name in ("preb", "eqb", "wen", "saen"):
                        self.assertEqual(sources[name](t), sample[name], f"{name} in the {where}")
                    self.assertEqual(sources["wd"](t), cell_value(background, data), f"wd in the {where}")
                    for r in range(ROWS):
                        want = wordline(sample, rtl_rows[r]) if r in rtl_rows else 0
                        self.assertEqual(sources[f"wl_{r}"](t), want, f"wl_{r} in the {where}")
            if step:  # IDLE and CHECK before every challenge but the first, all controls and wordlines low
                self.assertEqual(t_lo - (ops[step - 1][3] + READ), IDLE)
                for k, (_, sample) in enumerate(idle):
                    t = t_lo - IDLE + k * HALF + HALF / 2
                    for name in ("preb", "eqb", "wen", "saen"):
                        self.assertEqual(sources[name](t), sample[name], f"{name} at {t:g} ns, before challenge {pair}")
                    for r in range(ROWS):
                        self.assertEqual(sources[f"wl_{r}"](t), wordline(sample, r), f"wl_{r} at {t:g} ns")

    def test_pair_wake_writes_and_short(self):
        # pair.sp starts its operations 25 ns after sleep falls; the controller, with start held, the same
        sources = deck_sources(ROOT / "benches/pair.sp")
        sleep_fall = next(t for t, s in self.trace if not s["sleep"]) - HALF / 2
        first_write = self.rise("wen") - HALF / 2
        self.assertEqual(first_write - sleep_fall, 25.0)
        self.assertEqual(sources["sleep"](4.0), 1)
        self.assertEqual(sources["sleep"](6.0), 0)
        valid_at = self.rise("ready", after=first_write)  # ready again with valid, after the read
        for t, sample in self.trace:
            if first_write - 2 * HALF < t < valid_at - 5 * HALF:  # from the check cycle to R0's first half
                at = t - first_write + 30.0
                for name in ("preb", "eqb", "wen", "saen", "wd"):
                    self.assertEqual(sources[name](at), sample[name], f"{name} at {at} ns")
                for row in range(ROWS):
                    self.assertEqual(sources[f"wl_{row}"](at), wordline(sample, row), f"wl_{row} at {at} ns")


if __name__ == "__main__":
    unittest.main()
