# Full-macro decks: the truncation tolerance under co-simulation

Seen: with d_cosim in a deck ngspice cuts trtol to 1 unless xtrtol is set; the wake-up and challenge decks set it
to 7, ngspice's default without event devices. Their time points gather at the control edges, where the truncation
error sets the step (about 20 points an edge at 4 to 5 Newton iterations a point).
Runs (the CI run of 3755670's own decks at tt, sample 1, one thread, four to six runs side by side; xtrtol 15
against 7):

| deck | transient iterations | time points | printed levels | valid edge |
|---|---|---|---|---|
| wakeup.sp, 165 ns | 6,692 against 7,690 (13 %) | 2,205 against 2,522 | 315, none across half supply; cells within 0.34 mV | 3.9 ps earlier |
| challenge.sp, 565 ns | 23,960 against 28,357 (15.5 %) | 7,732 against 9,137 | 980, none across half supply; cells within 0.24 mV | 2.6 ps earlier |

Then the CI run of 8e259e2 (both decks at 15): every row's figure as in the run of 3755670 but the wake-up bench's
timing: wakeup_latency moved by up to 0.03 ns, energy_per_bit by 0.005 %, and the sense delay that the timed model
takes from the same run by 3.5 % (1.034 to 1.071 ns at tt, sample 1; 1.646 to 1.668 ns at ss_cold), the output
delay by up to 4 % (0.394 to 0.410 ns at ss_cold).
Fix: the challenge deck, which judges bits and states, sets xtrtol 15; the wake-up deck, which times edges (the
latency, the margins, the model's sense and output delays), keeps 7 (benches/make_decks.py, trtol). The step limit
stays at 100 ps in both: ngspice's smallest step is 1e-11 of it, and larger limits stopped at co-simulation events
(notes/memtest-step-limit.md).
Not changed either: pair_balanced (it finds a balance point to 35 nV), read_split and pair (they time an edge or a
split), the model's ramp deck (at 0.5 ns and trtol 15 it stopped with 'timestep too small' in the power-up at
ss_cold, and its output delay moved by 10 to 23 ps at tt and ss_cold), sleep, and the statistics decks
(notes/statistics-bench-cpu.md).
