# The read's order: saen ahead of the wordline out of the routed controller

Seen: in the routed controller wl_en leaves through an XOR (its double-edge register) and saen straight from its
flop, so at a read's falling edge saen reaches the core first: at the isolation gates' inputs 0.31 ns before wl_en at
slow and 0.13 ns at fast with the SDC's 5 % derate (flow bench, read_launch_skew; OpenSTA on the routed block of
make flow on ef5d12c). The sense timer started at saen alone, and every bench that timed the read launched the
controls at one instant. benches/read_split.sp rebuilt on the core (decoder, the 16 drawn columns, timer, control
buffers) behind its header and decap, each control launched at its routed arrival (benches/controller_launch.inc:
saen early, the others late), at ss_cold, nominal: the StrongARM fired 21 ps before the read's wordline crossed half
supply, the bitlines 0.07 mV apart (the row asks 78); every bit still read right, only because the StrongARM keeps
integrating after it fires.

Cause: the read relied on an order between the controller's outputs that nothing in the core enforced.

Fix: the timer starts at the last of saen, wl_en, preb and eqb, a NAND4 of the four at the core's inputs
(cells/knotrow_sense_timer.spice), so the order holds whatever the controller's skew; what follows it times the
core's own paths (the decoder, the precharge buffers), which read_split measures at each corner. Its delay stages
went: the decoder's path after the last input is as long as the gates' own. Tried, each nominal on the same deck
(ns from the falling edge at the registers; the split at the StrongARM's fire, smallest of 32 column reads; settled
within 10 % of vddv):

| timer | ss_cold: fire after the wordline | split | settled | ff_hot: split | settled |
|---|---|---|---|---|---|
| as landed, started by saen | -0.021 | 0.07 mV | 2.205 | | |
| NAND4 of saen, wl_en and the array's preb_d and eqb_d (after their buffers), long-channel pair kept | 0.686 | 670 mV | 2.888 | 927 mV | 1.344 |
| the same, the pair at 0.26 / 0.18 um | 0.613 | 603 mV | 2.812 | 792 mV | 1.286 |
| NAND4 at the core's inputs, long-channel pair kept | 0.467 | 460 mV | 2.650 | | |
| the same, the pair at 0.26 / 0.18 um | 0.393 | 386 mV | 2.587 | 572 mV | 1.202 |
| NAND4 at the core's inputs, no delay stages (kept) | 0.214 | 203 mV | 2.403 | 268 mV | 1.097 |

The array-side precharge lines release late (eqb_d behind a buf_1 on 16 equalisers), so a start on them costs 0.2 to
0.3 ns that the split does not need.

Kept, at every corner with 2 mismatch samples (read_split on d19bb01): the split 155.6 to 255.6 mV (sf_hot the
least), every read right; sa_out settled 1.10 ns (ff_hot) to 2.465 ns (ss_cold) after the falling edge, against the
row read_settle's 2.0 ns: missed at ss_cold, sf_hot and fs_hot (2.08 to 2.47 ns). At ss_cold the read's wordline
crosses half supply 1.10 ns after the edge (0.57 ns the controller's launch with the derate, the pin, 0.45 ns the
decoder), and the sense amplifier, its latch and output stage take 0.85 to 1.1 ns from the fire in the rail's dip:
with no time at all for the split the figure would still be about 2.0 ns. The sense path is in the drawn column.
read_settle stands on signoff/pending; the SDC takes the measured figure (below).

The bench's step: 20 ps from 0.2 to 1.8 ns after each read's falling edge, 100 ps around every other clock edge
and to 3.5 ns after a read's edge, 500 ps between (three bench-side step windows, benches/step_window.va). Against
a 20 ps window to 2.2 ns and 100 ps elsewhere, on the same deck at ss_cold, nominal: the same split (202.84 against
202.82 mV) and fire, sa_out settled 32 ps later (2.435 against 2.403 ns), 2,474 against 2,731 transient iterations.
A 50 ps fine step (not kept): 208.1 mV, the fire 16 ps later, 2,274 iterations. A run takes about 2,300 to 2,500
iterations over the 35 ns, 80 to 160 s of analysis a run here on a shared machine.

## The column fixture's timer ahead of its rows

Seen (review of d19bb01, column.sp at ff_hot): the column fixture fed the timer's wl_en input from saen's source, while
its rows lag saen by 0.23 ns for the decoder; the StrongARM fired 52 ps before the read's wordline crossed half
supply, the bitlines 0.025 to 0.061 mV apart (every read still right by integrating on).
Cause: the fixture has no wl_en of its own, and saen stood in for it.
Fix: the fixture's decks drive wl_en_src with every operation's wordline span, the rows' lag included
(benches/make_column_rw.py; pair.sp holds it low); the column's configuration holds the split as the row
column_read_split (at least 78 mV): 467 to 475 mV at ff_hot, 394 to 419 mV at ss_cold (column bench, 2 samples).
