"""What the statistics benches short and when, shared by make_statistics_decks.py and statistics_measure.py.
A run is a list of conditions (one transient each); a condition shorts its challenges one after another."""

ROWS, COLUMNS = 16, 16
CLOCK_NS = 5.0
CLOCK_TO_OUT_NS = 0.1    # the controller's flops: outputs move this long after their clock edge
START_NS = 5.0           # the first short's S0 rising edge; before it the core sits precharged
SHORT_CYCLES = 3         # S0 (precharge released at its falling edge), S1, S2; wordlines from S1 rising to S2 falling
READ_AFTER_NS = 2.0      # a step's rows are read this long after precharge is back: before the next release
STEP_LIMIT_NS = 0.1      # the step limit in each short's windows: at 1 ns throughout, about one run in 16 stopped
                         # with 'timestep too small' in a fight
COARSE_STEP_NS = 1.0     # the transient's step limit between the windows, where no node moves
# The windows of STEP_LIMIT_NS (benches/step_window.va), from each short's S0 output edge: addresses and precharge
# back, precharge and equaliser released, wordlines up (the fight), wordlines down: from 0.3 ns before each edge to
# 1.0, 0.7, 3.0 and 0.7 ns after it.
STEP_WINDOWS_NS = [(-0.3, 1.0), (2.2, 3.2), (4.7, 8.0), (12.2, 13.2)]
# The fight's window held to the wordlines' fall (S2's falling edge, 12.5 ns): a near-balanced pair regenerates for up
# to 6.5 ns (pair_balanced at fs_hot), past the 3.3 ns the fight's window covers. ber_window runs the ber bench so,
# to show on the same seeds that the bits hold (make statistics-window).
WINDOWS_TO_PULSE_END_NS = [(-0.3, 1.0), (2.2, 3.2), (4.7, 13.2), (12.2, 13.2)]


def background_bit(row, column, background):
    """The checkerboard: cell (r, c) holds (r + c) mod 2 xor background."""
    return (row + column + background) % 2


class Condition:
    """One transient: supply, temperature, step limit, and challenges on disjoint rows, shorted in list order."""

    def __init__(self, name, challenges, vdd=1.2, temp=27.0, step_limit_ns=STEP_LIMIT_NS, background=0, mode=0,
                 swapped=False):
        if mode not in (0, 1):
            raise ValueError(f"{name}: mode {mode} is neither 0 nor 1")
        rows = [r for challenge in challenges for r in challenge]
        if len(rows) != len(set(rows)):
            raise ValueError(f"{name}: challenges share a row")
        for challenge in challenges:
            if len(challenge) < 2 or (challenge[0] + challenge[1]) % 2 == 0:
                raise ValueError(f"{name}: {challenge} does not start with two rows of opposite parity")
        self.name, self.challenges, self.vdd, self.temp = name, [tuple(c) for c in challenges], vdd, temp
        self.step_limit_ns, self.background, self.mode = step_limit_ns, background, mode
        # chal_mode 1: every row after a challenge's second is written with the complement of its checkerboard value
        self.flipped = {r for challenge in self.challenges for r in challenge[2:]} if mode else set()
        # swapped: the challenges' rows start from the other background, every other row from this one (each pair in
        # its other data state, with the fewest cells moved between conditions)
        if swapped:
            self.flipped ^= set(rows)
        self.coarse_step_ns = step_limit_ns * COARSE_STEP_NS / STEP_LIMIT_NS   # halved with the fine limit

    def initial_bit(self, row, column):
        """What the cell holds before the first short: its checkerboard value, complemented for a flipped row."""
        return background_bit(row, column, self.background) ^ (row in self.flipped)

    def steps(self):
        """[(challenge index, row_a, row_b)]: each new row shorted against the last resolved one."""
        return [(k, challenge[i - 1], challenge[i]) for k, challenge in enumerate(self.challenges)
                for i in range(1, len(challenge))]

    def step_start_ns(self, step):
        return START_NS + step * SHORT_CYCLES * CLOCK_NS

    def read_ns(self, step):
        return self.step_start_ns(step + 1) + CLOCK_TO_OUT_NS + READ_AFTER_NS

    def end_ns(self):
        return self.read_ns(len(self.steps()) - 1) + 0.5


HD_PAIRS = [(2 * k, 2 * k + 1) for k in range(8)]   # eight disjoint opposite-parity pairs
BER_PAIRS = [(3, 8), (12, 5)]                         # ber: the first, one response a condition; ber_floor: both
TRIPLE = (0, 1, 2)                                   # a and c of one parity, as any reversible length-3 challenge;
                                                     # (a,b,c) against (c,b,a) in chal_mode 1 (CI); in mode 0 against
                                                     # (c,b,a) and (b,a,c), the order dependence the scheme has
LENGTH_4 = (9, 10, 12, 11)                           # middle rows 10 and 12 share a parity
LENGTH_5 = (3, 4, 6, 8, 5)                           # middle rows 4, 6 and 8 share a parity
DRIVE_TRIPLES = [(0, 1, 2), (3, 4, 5)]               # sequence_drive: two disjoint reversible triples a condition


def reverse(challenge):
    return tuple(reversed(challenge))


def swap(challenge):
    return (challenge[1], challenge[0]) + tuple(challenge[2:])


# bench: (instances, conditions). Every condition of a run holds the same background again at its operating point,
# a chal_mode-1 condition with its rows after the second complemented.
# hd, ber and sequence run in CI (signoff/knotrow.toml); ber_floor, sequence_mode0 and sequence_long are make targets
# whose results are recorded (make statistics-evidence, benches/knotrow_evidence.toml): the repeat of the golden
# condition and the half-step floor; mode 0's reversal and swap, then mode 1's pair again on the same draw for the
# comparison of the modes (the sequence deck of the CI run of 464be2f, condition for condition); the reversed length-4
# and length-5 challenges.
PLANS = {
    "hd": (2, [Condition("hd", HD_PAIRS)]),
    "ber": (1, [Condition("golden", BER_PAIRS[:1]),
                Condition("low_cold", BER_PAIRS[:1], vdd=1.08, temp=-20.0),
                Condition("high_hot", BER_PAIRS[:1], vdd=1.32, temp=85.0)]),
    "ber_floor": (1, [Condition("golden", BER_PAIRS),
                      Condition("golden_again", BER_PAIRS[:1]),   # a kept draw repeats the golden bits exactly
                      Condition("golden_fine", BER_PAIRS, step_limit_ns=STEP_LIMIT_NS / 2)]),
    "sequence": (1, [Condition("forward_mode1", [TRIPLE], mode=1),
                     Condition("reversed_mode1", [reverse(TRIPLE)], mode=1)]),
    "sequence_mode0": (1, [Condition("forward", [TRIPLE]),
                           Condition("reversed", [reverse(TRIPLE)]),
                           Condition("swapped", [swap(TRIPLE)]),
                           Condition("forward_mode1", [TRIPLE], mode=1),
                           Condition("reversed_mode1", [reverse(TRIPLE)], mode=1)]),
    "sequence_long": (1, [Condition("forward", [LENGTH_4, LENGTH_5]),
                          Condition("other", [reverse(LENGTH_4), reverse(LENGTH_5)])]),
    # the short's wordline drive: in chal_mode 1 each triple and its reversal, from the background and with the
    # challenges' rows swapped to the other one (each first short's pair in both data states: r), then the forward triples at ber's two conditions
    "sequence_drive": (1, [Condition("forward_bg0", DRIVE_TRIPLES, mode=1),
                           Condition("reversed_bg0", [reverse(t) for t in DRIVE_TRIPLES], mode=1),
                           Condition("forward_bg1", DRIVE_TRIPLES, mode=1, swapped=True),
                           Condition("reversed_bg1", [reverse(t) for t in DRIVE_TRIPLES], mode=1, swapped=True),
                           Condition("low_cold", DRIVE_TRIPLES, vdd=1.08, temp=-20.0, mode=1),
                           Condition("high_hot", DRIVE_TRIPLES, vdd=1.32, temp=85.0, mode=1)]),
}
PLANS["ber_window"] = PLANS["ber"]
# shorts: the wakeup bench's own core, at every corner and sample, four of hd's pairs on one core: the timed model's
# bits against these (row model_bits_agree), 64 more bits a sample beside the wake-up challenge's 16
PLANS["shorts"] = (1, [Condition("shorts", HD_PAIRS[:4])])
WINDOWS = {"ber_window": WINDOWS_TO_PULSE_END_NS}   # every other bench: STEP_WINDOWS_NS
