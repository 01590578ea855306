# Full-macro decks: the truncation tolerance under co-simulation

Seen: with d_cosim in a deck ngspice cuts trtol to 1 unless xtrtol is set; the wake-up and challenge decks set it
to 7, ngspice's default without event devices. Their time points gather at the control edges, where the truncation
error sets the step (about 20 points an edge at 4 to 5 Newton iterations a point).
Runs (the CI run's own decks at tt, sample 1, one thread, four to six runs side by side; xtrtol 15 against 7):

| deck | transient iterations | time points | printed levels | valid edge |
|---|---|---|---|---|
| wakeup.sp, 165 ns | 6,692 against 7,690 (13 %) | 2,205 against 2,522 | 315, none across half supply; cells within 0.34 mV | 3.9 ps earlier |
| challenge.sp, 565 ns | 23,960 against 28,357 (15.5 %) | 7,732 against 9,137 | 980, none across half supply; cells within 0.24 mV | 2.6 ps earlier |

The wake-up deck's header charge (the energy) moved by 0.005 %.
Fix: both decks set xtrtol 15 (benches/make_decks.py). The step limit stays at 100 ps: ngspice's smallest step is
1e-11 of it, and larger limits stopped at co-simulation events (notes/memtest-step-limit.md).
Not changed: pair_balanced (it finds a balance point to 35 nV), read_split and pair (they time an edge or a split),
the model's ramp deck (its 8 % fewer iterations would move the model's parameters) and sleep.
