# Sequence mode: a challenge input chal_mode (proposal, reviewed, not built)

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

## The change

One more challenge input, chal_mode, latched with the challenge at the accepting edge like chal_bg:
- chal_mode = 0: the specification's scheme, unchanged in every figure.
- chal_mode = 1: the rows in slots 0 and 1 are written with their checkerboard value, and every row in slot k >= 2
  with its complement, not bg(r). The shorts, their order, the read, the timing and every count of cycles are as in
  mode 0.

Worked through one column in mode 1 for (a, b, c): a holds bg(a), b holds bg(b), c holds not bg(c) = bg(b). The
short (a, b) leaves w1; the short (b, c) meets b holding w1 and c holding bg(b). Where b won, both hold bg(b) and the
answer is bg(b); where a won, the fight is b holding bg(a) against c holding bg(b): b and c each in the other's
background, the pair (b, c) in its other data state. For (c, b, a): c holds bg(c) = bg(a), b holds bg(b), a holds not
bg(a) = bg(b); the answer is bg(b) where b beat c, otherwise the winner of a holding bg(b) against b holding bg(a).
The two orders then end in different fights (the pair (b, c) in one state against the pair (a, b) in the other): with
independent fair-coin fights a reversed bit differs from the forward one in 3/8 of the columns (the review, S1).

## What it touches

- rtl/knotrow_ctrl_gated.sv: a chal_mode input into the gated part, a mode register loaded with the challenge, and a
  held flag loaded at each write's first edge with (mode and the row's slot >= 2) and cleared with the challenge's
  load, wd = bg xor addr_a_d[0] xor flag (the review, S3: next_slot alone moves inside a write);
  rtl/knotrow_ctrl.sv passes the input. The isolation, the reset and the
  double-edge controls are untouched. An unknown chal_mode at the accepting edge refuses, as an unknown check does.
- The macro's pins (cells/knotrow_macro.spice and knotrow_macro_mixed.spice, the controller's instances, the d_cosim
  wrapper: a third input of one bit, its vectors being full), flow/knotrow_ctrl.sdc (chal_mode among the chip-side inputs), the Liberty view, the timed model's pins and wrapper checks and its hostile bench, sweep_tb and model_sweeps, tests/ctrl_tb.sv and model/logic_tb.sv (their own copy of the write rule),
  benches/knotrow_plan.py and the decks that drive the pins (chal_mode held at 0 where mode 0 is run).
- The sequence bench on transistors runs (a, b, c) and (c, b, a) in mode 1 as well, on the same draw.

## What the review is asked to work

1. The write rule at every slot (0 to 4) and both backgrounds, for lengths 2 to 5, with the rows written in
   ascending row order (the controller's min tree), not in slot order: the data each row holds at the first short.
2. Every fight of a length-3 and a length-4 challenge in mode 1, forward and reversed, and the share of reversed bits
   that differ with fair-coin fights; whether mode 1 reaches fights that mode 0 does not (the 240 fights a column:
   120 row pairs by two data states) and what an attacker must then learn.
3. Invalid challenges in mode 1 (length, parity, duplicates), chal_mode unknown, selftest with chal_mode high.
4. pd at every half cycle of a mode-1 challenge's writes, and the next wake-up's challenge in mode 0.
5. The new input's timing (setup and hold like chal_bg's), and what follows for the pins, the SDC and the views.

## The review (doc/design_review.rst, S1 to S10)

Two reviewers with no part in it worked the cases above on scratch copies of the controller and on the model's
fight equation (the CI run of 5e0522e's parameters). What it changes before anything is built:
- On the model's strengths the reversed bits differ in 15.4 to 19.8 % of the columns (ten corner samples), not 3/8:
  a cell's strengths holding 1 and holding 0 are anti-correlated, so a pair's two data states tend to resolve alike.
  That sits under the stretch row's 20 %. The next step is the model's sweep and the sequence bench in mode 1, and a
  decision on their figures, before the pins, the SDC and the views change.
- Mode 1 reaches no fight that mode 0 does not (an anti short is the other background's checkerboard short): it
  changes which function of the same 3,840 fights a challenge computes, and doubles the challenges of lengths 3 to
  5; it adds nothing an attacker must learn.
- The write data needs the held flag above; the new pin must go into positional lists that no test checks today
  (the macro's netlists, the controller's logic instance, the d_cosim wrapper, whose vectors are full); which mode
  the stretch row is read in must be decided.
