"""The challenge sets and timing of the full-macro benches, shared by make_decks.py and knotrow_measure.py."""

CLOCK_NS = 5.0            # 200 MHz
FIRST_RISE_NS = 5.0       # the bench clock's first rising edge
RESET_RELEASE_NS = 2.5    # rst_n rises between clock edges; its synchroniser is released at the second rising edge
PD_FALL_NS = 12.5         # wake-up starts here, half a cycle before the rising edge after that: the asleep span
                          # before it carries only the output path's two clock edges (the timed model's output delay)
ROWS, COLUMNS = 16, 16

# Cycles from the accepting edge of a challenge until its controller is ready for the next start;
# upper bounds of the controller's counts (tests/test_plan.py holds them against the RTL).
WAKE_CYCLES = 7           # pd falling to the first accepting edge
READ_CYCLES = 2
SHORT_CYCLES = 3         # wordlines up 1.5 cycles
# The response is loaded at the capture edge (the rising edge that ends the read, where ready rises); valid rises at
# the falling edge after it. The decks find valid's edge and place every sample from the capture edge behind it.
VALID_DELAY_NS = CLOCK_NS / 2

# The controller's output pin cells into the core (cells/knotrow_ctrl_logic.spice): the array's controls leave its
# gated part through an isolation and2_1 (wl_keep the wake switch's NOR2), the rest its gated part's buf_2.
ISOLATED_CONTROLS = ("preb", "eqb", "wen", "saen", "wl_en", "wl_keep")


def pin_cell(control):
    return "sg13g2_buf_1" if control in ISOLATED_CONTROLS else "sg13g2_buf_2"


def busy_cycles(kind, length=2):
    """Cycles from an accepting edge to the first edge that can accept the next start: the one after ready rises."""
    if kind == "invalid":
        ready = 1
    elif kind == "selftest":
        ready = 1 + 8 * 2 + ROWS * READ_CYCLES
    else:
        ready = 1 + 2 * length + SHORT_CYCLES * (length - 1) + READ_CYCLES
    return ready + 1  # a start is taken on the edge after ready rises


class Challenge:
    def __init__(self, name, rows, background=0, length=None, selftest=False, expect="valid", mode=0):
        if mode not in (0, 1):
            raise ValueError(f"challenge {name}: mode {mode!r}, not 0 or 1")
        self.name, self.rows, self.background, self.selftest = name, list(rows), background, selftest
        self.length = len(self.rows) if length is None else length
        self.expect = expect  # "valid", "invalid" or "selftest"
        self.mode = mode      # chal_mode: 1 writes the rows of slot 2 on with their checkerboard value's complement

    @property
    def kind(self):
        return "selftest" if self.selftest else self.expect

    @property
    def final_row(self):
        return self.rows[self.length - 1]

    def steps(self):
        """(row on port A, row on port B) of each shorting step, in order."""
        return [(self.rows[i - 1], self.rows[i]) for i in range(1, self.length)]

    def written_cell(self, row, column):
        """What a challenged row's cell holds before the first short: its checkerboard value, complemented in mode 1
        for the rows of slot 2 on."""
        return expected_cell(self.background, row, column) ^ (self.mode and self.rows.index(row) >= 2)

    def word(self):
        """chal_rows as the controller takes it: row k in bits 4k+3:4k; unused slots hold 0."""
        rows = (self.rows + [0] * 5)[:5]
        return sum(row << (4 * k) for k, row in enumerate(rows))


# Each set: the challenges in the order applied, and which pairs of answers must agree.
SETS = {
    "challenge": {
        "challenges": [
            Challenge("first", [3, 8]),                       # answered from the power-up state
            Challenge("reversed", [8, 3]),                    # same rows, other order
            Challenge("len3", [5, 10, 1], background=1),
            Challenge("len4", [12, 7, 2, 9]),
            Challenge("len5", [0, 15, 6, 11, 4], background=1),
            Challenge("parity", [4, 6], expect="invalid"),    # rows 0 and 1 of equal parity
            Challenge("length6", [1, 2, 5, 6, 9], length=6, expect="invalid"),
            Challenge("duplicate", [2, 13, 2], expect="invalid"),
            Challenge("again", [3, 8]),                       # after the array was overwritten
        ],
        "powerup": ("first", "again"),
        "order": ("first", "reversed"),
    },
    "wakeup": {
        "challenges": [Challenge("first", [3, 8]), Challenge("repeat", [3, 8])],
        "repeat": ("first", "repeat"),
    },
    "memtest": {
        "challenges": [Challenge("checker", [], background=0, selftest=True, length=0),
                       Challenge("complement", [], background=1, selftest=True, length=0)],
    },
}


def schedule(bench):
    """[(challenge, start time in ns)]: each start pulse is one cycle wide, on a rising edge."""
    edge = FIRST_RISE_NS + CLOCK_NS * round((PD_FALL_NS - FIRST_RISE_NS) / CLOCK_NS + WAKE_CYCLES)
    plan = []
    for challenge in SETS[bench]["challenges"]:
        plan.append((challenge, edge))
        edge += CLOCK_NS * busy_cycles(challenge.kind, challenge.length)
    return plan, edge


def expected_cell(background, row, column):
    """Checkerboard (background 0): cell (r, c) holds (r + c) mod 2; background 1 the complement."""
    return background ^ ((row + column) & 1)
