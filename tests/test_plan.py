"""The benches' challenge plan against the controller RTL in Icarus: every start lands on a ready edge, every valid rises in time."""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import knotrow_plan as plan  # noqa: E402

OUT = ROOT / "build" / "tests" / "plan"
# the controller: the logic views of its hand-drawn always-on edge, its wake and gated parts, the kit-cell part, the top
CTRL_RTL = [str(ROOT / "rtl" / name) for name in ("knotrow_wake_switch.sv", "knotrow_domain_drivers.sv", "knotrow_ctrl_wake.sv",
                                                  "knotrow_ctrl_gated.sv", "knotrow_ctrl_std.sv", "knotrow_ctrl.sv")]


def edge_index(ns):
    index = (ns - plan.FIRST_RISE_NS) / plan.CLOCK_NS
    assert abs(index - round(index)) < 1e-9, ns
    return round(index)


def play(bench):
    """Run the bench's schedule on the RTL; returns (accepted flags, valid-rise edges, schedule edges)."""
    OUT.mkdir(parents=True, exist_ok=True)
    schedule, _ = plan.schedule(bench)
    held = bench == "wakeup"
    pd_edge = edge_index(plan.PD_FALL_NS + plan.CLOCK_NS / 2)
    lines = [f"reset {plan.RESET_RELEASE_NS} pd {pd_edge} held {int(held)}"]
    for challenge, edge in schedule[:1] if held else schedule:
        lines.append(f"start {edge_index(edge)} {challenge.background} {challenge.length} {challenge.word()} {int(challenge.selftest)}")
    (OUT / f"{bench}.txt").write_text("\n".join(lines) + "\n")
    binary = OUT / "ctrl_plan_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/ctrl_plan_tb.sv")] + CTRL_RTL, check=True)
    text = subprocess.run(["vvp", "-n", str(binary), f"+plan={OUT / bench}.txt"], check=True, capture_output=True, text=True).stdout
    accepted = [int(line.split()[3]) for line in text.splitlines() if line.startswith("start ")]
    rises = [int(line.split()[1]) for line in text.splitlines() if line.startswith("valid_rise ")]
    if not any(line.startswith("end ") for line in text.splitlines()):
        raise AssertionError(f"ctrl_plan_tb did not finish: {text[-400:]}")
    return accepted, rises, [edge_index(edge) for _, edge in schedule]


class Plan(unittest.TestCase):
    def test_challenge_word(self):
        self.assertEqual(plan.Challenge("x", [3, 8]).word(), 0x83)
        self.assertEqual(plan.Challenge("x", [0, 15, 6, 11, 4]).word(), 0x4B6F0)

    def test_checkerboard(self):
        self.assertEqual([plan.expected_cell(0, 0, c) for c in range(4)], [0, 1, 0, 1])
        self.assertEqual([plan.expected_cell(1, 3, c) for c in range(4)], [0, 1, 0, 1])  # complement of 1, 0, 1, 0

    def test_write_rule(self):
        """Mode 0: every row its checkerboard value; mode 1: the rows of slot 2 on complemented, whatever their order."""
        mode_0 = plan.Challenge("x", [5, 10, 1, 6], background=1)
        mode_1 = plan.Challenge("x", [5, 10, 1, 6], background=1, mode=1)
        for row in (5, 10, 1, 6):
            self.assertEqual([mode_0.written_cell(row, c) for c in range(4)],
                             [plan.expected_cell(1, row, c) for c in range(4)])
        self.assertEqual([mode_1.written_cell(5, c) for c in range(2)], [0, 1])   # slot 0: 1 ^ 1 ^ c
        self.assertEqual([mode_1.written_cell(10, c) for c in range(2)], [1, 0])  # slot 1: 1 ^ 0 ^ c
        self.assertEqual([mode_1.written_cell(1, c) for c in range(2)], [1, 0])   # slot 2: complemented
        self.assertEqual([mode_1.written_cell(6, c) for c in range(2)], [0, 1])   # slot 3: complemented
        with self.assertRaises(ValueError):
            plan.Challenge("x", [3, 8], mode=2)

    def test_challenge_set_on_rtl(self):
        accepted, rises, edges = play("challenge")
        challenges = [c for c, _ in plan.schedule("challenge")[0]]
        self.assertEqual(accepted, [1] * len(challenges), "a start of the plan fell on a busy controller")
        answering = [k for k, c in enumerate(challenges) if c.kind != "invalid"]
        self.assertEqual(len(rises), len(answering))
        for rise, k in zip(rises, answering):
            self.assertLess(edges[k], rise)
            if k + 1 < len(edges):
                self.assertLess(rise, edges[k + 1], f"{challenges[k].name} answered after the next start")

    def test_wakeup_held_start_answers_twice(self):
        _, rises, edges = play("wakeup")
        _, end = plan.schedule("wakeup")
        self.assertGreaterEqual(len(rises), 2)
        self.assertLess(rises[1], edge_index(end) - 1, "the wake-up deck ends before the repeat's valid")


if __name__ == "__main__":
    unittest.main()
