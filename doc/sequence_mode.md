# Sequence mode: a challenge input chal_mode (built)

## Why

A response is the final row after a chain of shorts. In the specification's scheme every challenged row is written
with its checkerboard value, bg(r) = chal_bg xor r[0] in column 0 (xor c[0] in column c), then rows k-1 and k are
shorted for k = 1 .. L-1 in the challenge's order. For a reversible length-3 challenge (a, b, c), a and c share a
parity and b has the other one, so bg(a) = bg(c) = not bg(b). Worked through one column:

- (a, b, c): the short (a, b) leaves both rows with the winner w1 of a (holding bg(a)) against b (holding bg(b)); the
  short (b, c) then meets b holding w1 and c holding bg(c) = bg(a). If a won, b and c agree and the answer is bg(a);
  if b won, the fight is b holding bg(b) against c holding bg(a).
- (c, b, a): the same with a and c exchanged: bg(a) where c won, otherwise b holding bg(b) against a holding bg(a).

So (a, b, c) and (c, b, a) both answer bg(b) exactly where b beats a and b beats c (both in their checkerboard
state), and bg(a) otherwise: the two orders answer alike by the scheme's logic. The stretch row
reversed_sequence_hd reads 0 % (signoff/pending), and every reversible length-3 answer follows from the length-2
answers (a, b) and (c, b) (design review D23).

## The input

One more challenge input, chal_mode, latched with the challenge at the accepting edge like chal_bg:
- chal_mode = 0: the specification's scheme, unchanged in every figure and every cycle.
- chal_mode = 1: the rows in slots 0 and 1 are written with their checkerboard value, and every row in slot k >= 2
  with its complement, not bg(r). The shorts, their order, the read, the timing and every count of cycles are as in
  mode 0.

| slot k | mode 0 writes | mode 1 writes |
|---|---|---|
| 0, 1 | bg(r) | bg(r) |
| 2 to 4 | bg(r) | not bg(r) |

Worked through one column in mode 1 for (a, b, c): a holds bg(a), b holds bg(b), c holds not bg(c) = bg(b). The
short (a, b) leaves w1; the short (b, c) meets b holding w1 and c holding bg(b). Where b won, both hold bg(b) and the
answer is bg(b); where a won, the fight is b holding bg(a) against c holding bg(b): b and c each in the other's
background, the pair (b, c) in its other data state. For (c, b, a): c holds bg(c) = bg(a), b holds bg(b), a holds not
bg(a) = bg(b); the answer is bg(b) where b beat c, otherwise the winner of a holding bg(b) against b holding bg(a).
The two orders then end in different fights (the pair (b, c) in one state against the pair (a, b) in the other): with
independent fair-coin fights a reversed bit differs from the forward one in 3/8 of the columns; on the model's
strengths, where a cell's two data states tend to resolve alike, 15.4 to 19.8 % (design review S1: the model's fight
equation on the CI run of 5e0522e's parameters, ten corner samples, before the mode was built).

What the mode does not add (design review S2, S9):
- It reaches no fight that mode 0 does not: a short of two rows each holding the other's checkerboard value is the
  checkerboard short of that pair at the other background. Both modes rest on the same 240 fights a column (3,840
  in the macro); mode 1 changes which function of them a challenge computes and doubles the challenges of lengths
  3 to 5, and adds nothing an attacker who learns the fights must learn besides.
- A length-2 challenge has no slot 2: in mode 1 it is the mode-0 challenge (256 duplicates).
- Selftest ignores the mode.

## How it is built

- rtl/knotrow_ctrl_gated.sv: a register mode, loaded with chal_mode at the challenge's load, and a write flag
  invert, loaded at each write's first edge (write_next) with mode and the row's slot >= 2 (next_slot[4:2] != 0)
  and cleared at the load; wd = bg xor addr_a[0] xor invert. written, and with it next_slot, move at a write's first
  edge, so at the next one (W1's, where wl_en falls with wen still high) next_slot already names the following row:
  a rule on next_slot alone writes wrong rows (design review S3), the planted wd_mode_unheld. The clear keeps a
  selftest after a mode-1 challenge from writing with the flag of that challenge's last row. In simulation an
  unknown chal_bg or chal_mode at the check refuses the challenge as an unknown check does (S8); the netlist holds
  the check alone. The always-on part, the isolation, the reset and the double-edge controls are as before.
  Synthesised: 54 gated flops (52 before: mode and the flag), the gated part 493 cells and 7,017 um2 (482 and
  6,910 before; Yosys, make ctrl). Routed (make flow on commit 3f5c809): setup slack 0.0713 ns at slow (0.0928
  before), wd's D path 0.3717 ns (0.4684); doc/datasheet.md, Controller timing.
- rtl/knotrow_ctrl.sv: the input, after chal_bg in the port list, and so in every positional list after chal_bg:
  the controller's subcircuit, cells/knotrow_macro.spice and knotrow_macro_mixed.spice (pin and XCTRL),
  cells/knotrow_ctrl_logic.spice, the macro fixtures' xdut lines.
- rtl/knotrow_ctrl_cosim.sv: in_high's 32 bits are full (notes/cosim-32-bit-ports.md), so chal_mode has a third
  input port of one bit, in_mode, at the end of the d_cosim node list (S4).
- The decks: benches/knotrow_plan.py's challenges carry a mode (0 in every deck), driven through a kit buffer like
  chal_bg; sleep.sp holds it at 0.
- The timed model: the pin after chal_bg, in the unknown list and the setup and hold checks (specify block and
  processes); model/sweep_tb.sv reads 'BACKGROUND LENGTH ROWS MODE', and scripts/model_sweeps.py's run() takes
  (bg, rows) or (bg, rows, mode).
- flow/knotrow_ctrl.sdc: among the chip-side inputs with chal_bg's driver and budgets; the Liberty view carries its
  set-up and hold.

## What tests it

make test on commit 3f5c809 (51 tests passed):

| test | what it runs | state |
|---|---|---|
| tests/ctrl_tb.sv (RTL and netlist, make test) | both modes over the fixed set and 200 random challenges each (lengths 2 to 5, both backgrounds), every row checked at the first short against the bench's own write rule; invalid challenges (lengths, parity, all 15 duplicate cases) in mode 1; chal_bg or chal_mode unknown at the check (RTL); selftest with chal_mode high, after mode-1 challenges; pd at every half cycle of a mode-1 length-5 challenge, a mode-0 challenge after each wake-up; wd held from wl_en rising to wen falling in every write | 0 failures |
| tests/planted/wd_mode_unheld.patch | the wd rule on next_slot without the held flag | caught |
| model/logic_tb.sv (logic bench) | 80 random challenges, modes alternating, rows at the first short and the responses on the model's own fight; invalid challenges in both modes; selftest with chal_mode high | 0 failures |
| model/hostile_tb.sv | X on chal_mode at the accepting edge; three mode-1 challenges against the write rule on the instance's strengths, in the columns clear of the noise (47 of 48) | 0 failures |
| tests/test_pin_lists.py | every positional list against the controller's ports, the d_cosim lists against the wrapper, a source for every driven pin in each deck of a fixture | pass |

Mode 0 on transistors after the change (signoff sim on commit 85d2638's netlists, the column extracted where a deck
holds it, against the CI run of 4d578ba): gated_outputs at ss_cold and ff_hot, wakeup at tt (2 samples), sleep at
ff_hot and challenge at tt (2 samples) all met their rows, with no bit moved: times by at most 6 ps, levels by at most
2.3 mV (vddl at wake_done, ff_hot) but gated_outputs' wordline lift at ff_hot, 63.6 to 67.8 mV against its 200 mV, and
the controller's leakage asleep 885.73 to 885.69 nA.

Mode 1 on transistors: the sequence bench runs (0,1,2) and (2,1,0) in mode 1, the challenge's last row held at its
complement; the evidence bench sequence_mode0 (`make statistics-evidence`) runs mode 0's three conditions and then the
same two on one draw (benches/statistics_plan.py, notes/sequence-ci-mode1.md). In the CI run of
464be2f (16 seeds at tt, extracted column) the reversal's bits differ in 17.58 % in mode 1 (6.25 to 25 % a seed), 0 %
in mode 0; each mode-1 answer differs from mode 0's for the same challenge in 38.48 % of its bits. On the model, over
all 896 reversible length-3 challenges, 15.36 to 19.84 % on the ten corner samples, 0 % in mode 0 (make model-sweeps,
doc/model_sweeps.md). The stretch row reversed_sequence_hd reads mode 1's figure, mode 0's beside it
(reversed_len3_mode0_pct; design review S6), and stays missed against its 20 % (S1, signoff/pending). What an attacker
must learn is the same in both modes (doc/attack.md).

## The short's drive: measured, one lever found, not built

Whether the drive of the short's wordlines sets r (how often a pair ends on the same value in both data states, the
reversed share being about (1 - r^2) / 2) was measured on transistors before anything was built (design review W1 to
W15, notes/sequence-drive-lever.md): `make drive-study` (scripts/drive_study.py) runs benches/sequence_drive.sp, two
reversible triples and their reversals in mode 1 from the checkerboard and with the challenges' rows swapped, then
the forward ones at 1.08 V -20 C and 1.32 V 85 C, on the project's netlists and on six that differ in one thing each,
8 seeds at tt. The driver's size, the decoder's mismatch, vddv from the header with its dip and the cells' access and
pull-down devices widened left r between 71.7 and 75.6 % and the reversed share between 17.0 and 21.9 % (20.1 % as
drawn, 95 % interval 16.9 to 23.8); a follower's lower wordline resolved no pair. Only a slower edge in the short (a
shared rail fed by a 1 um PMOS alone) moved it: r 64.7 %, 25.3 % reversed [20.9, 30.4] on 5 of 8 seeds, with the
first-risen share at 51.6 %; it is not built (design review W2, W4, W6 to W8 open). The cell sets r: its access
devices carry most of a fight's variance and enter its two data states with weights of opposite sign. The write-back
(every step fights) is not built; reversed_sequence_hd stays missed on signoff/pending.
