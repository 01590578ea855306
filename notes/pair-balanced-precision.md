# pair_balanced undecided at ss_cold on the drawn column

Seen: on the extracted column, pair_balanced_undecided was 1 at ss_cold and sf_hot (tt, ff_hot and fs_hot decided):
the runs at d0 + 35 nV and d0 - 35 nV did not give opposite rows.
Causes found: (1) the balance search stopped once the split s was under 1 uV; at ss_cold it stopped after 5 steps
with the bracket 0.336 to 0.397 mV wide, so d0 was not within 35 nV of the balance point (design review L4).
(2) At reltol 1e-3, s at 7.5 ns is not monotonic in the threshold at the nV scale: 2 nV moved it by about 0.3 mV,
some 100 times the 35 nV test step; at ss_cold the runs at d0 +- 35 nV had opposite signs at 7.5 ns and both ended
high by 9 ns.
Tried:
- the search stops on the bracket's width only (under 35 nV / 4, at most 60 steps): kept. At ss_cold it closed on
  d0 = 0.355062 mV, where s at 7.5 ns came out 1e-16 V (the pair still at mid-rail 2.5 ns into the pulse), and the
  two runs 35 nV either side still gave equal rows (undecided 1; margin 2.73 ns, resolved 4.81 ns, 293 s of CPU
  at reltol 1e-4).
- reltol 1e-4 in the deck: one hand run at ss_cold with the first search and the first cut's wordline loads was
  decided (margin 1.37 ns); with the search above and the drawn loads it was not. Undone: 1.5 times the CPU for no
  decision.
Open: signoff/pending (knotrow:spec:pair_balanced_decided). The test asks the solver to tell 35 nV of threshold
apart on a pair that the drawn bitline's 22 fF leaves at mid-rail for 2.5 ns at ss_cold; pair_balanced_resolves
(no pair left unequal) and pair_balanced_margin hold at every corner.

Then undecided at all five corners (the CI run of c10cc48), and the cause was the search itself: with the bitlines
redrawn (bl and blb 0.6 % apart) the balance point moved to 4.47 mV at tt, and the search carried its bracket from
one transient to the next in variables set from `$&`, which keep 6 significant digits: 10 nV at 4.47 mV, over the
8.75 nV stop, so the bracket never closed, the 60 steps ran out and found stayed 0; the delvto given to `alter` was
rounded the same way. Fix: the bracket, its two splits and the step live as vectors in ngspice's constants plot
(kept across transients at full precision) and `alter ... delvto = const.x` takes the vector. At tt the search now
closes in 23 steps (60 before) and the pair 35 nV either side gives opposite rows (decided; 46 s of CPU).
