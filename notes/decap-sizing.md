# The header's decap: 4 pF was habit, charged from 0 V at every wake-up

Seen: the 4 pF of MIM on vddv took 0.36 pJ of the 1.07 pJ a bit at tt (design review D2: the wake-up bench's ramp
deck, 5.77 pJ a response), more than any other part, while the deepest dip it held (the read's restore) was 7.7 %
at tt and 9.5 % at ff_hot (the CI run of 3755670).
Cause: it was sized for a half-cycle restore ahead of a wordline that the controller's timing no longer has; the
dip it guards recovers through the header (Ron x C about 0.5 ns at tt) well before the next wordline, and the benches
that hold the fights, writes and reads (pair, memtest, wakeup, challenge) have the header and decap in them.
Runs (signoff sim, the commit of 24469d3 with only the decap changed, 2 samples where the row has them):

| decap | energy_per_bit, tt | deepest dip tt, ff_hot | vddv ramp tt, ff_hot | wakeup_margin tt, ff_hot | other rows |
|---|---|---|---|---|---|
| 4 pF (CI run of 24469d3) | 1.071, 1.075 pJ | 7.7 to 7.9, 8.5 to 9.5 % | 7.47 to 7.63, 6.08 to 6.20 ns | 20.07 to 20.23, 21.44 to 21.56 ns | |
| 2 pF | 0.897, 0.899 pJ | 9.2, 10.4 to 10.9 % | 5.85 to 6.00, 4.79 to 4.88 ns | 21.70 to 21.85, 22.76 to 22.86 ns | wakeup function rows met at tt and ff_hot |
| 1.5 pF | 0.852, 0.853 pJ | 9.6, 11.2 to 11.5 % | 5.43 to 5.58, 4.45 to 4.55 ns | 22.12 to 22.27, 23.08 to 23.19 ns | wakeup function rows met at tt and ff_hot; pair_resolve_margin 6.01 to 6.02 ns at ss_cold and 6.33 at fs_hot (6.03 to 6.04 and 6.34 at 4 pF); write_read 0 at ff_hot; the challenge set's five rows 0 at tt |

pair_balanced and read_split run the column in a fixture without the header, and column_rw (a make target) too:
the decap does not enter them (their figures at ss_cold, sf_hot and ff_hot came out the same to the digit).
Fix: 1.5 pF (two 0.75 pF MIM squares, cells/knotrow_header.spice): 0.22 pJ a bit less at tt, 20 % under the 1.07
before. The deepest dip at ff_hot rises from 9.5 to 11.5 %. The CI run of e006b96 stopped at the planted
header_tenth_width fault: its patch's context held the 4 pF lines, so it no longer applied (fixed in 58f4fc3, the
patch regenerated; by hand it still makes wake_count_covers_ramp fail at ff_hot, the fastest ramp); its rows passed
as in the CI run of 58f4fc3, which doc/results.md and the datasheet give. The rest of the energy budget (the wordline
keepers, the bitlines, the control buffers, design review D3, D4, D6) is not changed yet.

Then 1.0 pF, once the bitlines were redrawn (22 to 17.6 fF) and the keepers turned off after the wake count: the dip
is set by the header's on-resistance against each edge's charge more than by the decap, and the lighter bitlines
took 0.8 points off it. Runs (signoff sim on the commit of 2a0ad18 with only the decap changed, 2 samples):

| decap | energy_per_bit, tt | deepest dip tt, ff_hot | vddv ramp tt, ff_hot | wakeup_margin tt, ff_hot | other rows |
|---|---|---|---|---|---|
| 1.5 pF (2a0ad18) | 0.788, 0.789 pJ | 8.7, 8.8 % | 5.40 to 5.56 ns | 22.17 to 22.33 ns | |
| 1.0 pF | 0.743, 0.744 pJ | 8.9 to 9.2, 11.0 to 11.2 % | 5.00 to 5.16, 4.12 to 4.21 ns | 22.58 to 22.74, 23.45 to 23.54 ns | wakeup function rows met at tt and ff_hot; pair_resolve_margin 6.18 to 6.19 ns at ss_cold (6.01 with 1.5 pF and 22 fF) |

Fix: 1.0 pF (two 0.5 pF MIM squares): no dip deeper than the 1.5 pF design had with the old bitlines, 0.045 pJ a
bit less. The planted header_tenth_width patch was regenerated against it.
