# memtest: the step limit and truncation tolerance of a bench that judges bits

Seen: after the timing change memtest still took 62.2 core-minutes in CI (five runs of 12.2 to 12.9 minutes) against
a budget of 25; its ngspice rusage at ss_cold: 31,710 Newton iterations at 9,227 time points for 510 ns, 94 % of
the CPU in device evaluation (matrix load).
Cause: every control edge of the selftest is a PWL breakpoint of the deck's own sources (no co-simulation, no
digital clock), yet the step was held to 100 ps between edges as in the full-macro decks, and the truncation error
to ngspice's default (trtol 7), which the bench does not need: it reads 512 sense outputs at their capture edges.
Runs (the first 140 ns of the deck: eight writes and four reads, from the CI run's own deck, one thread, five to six
runs side by side; transient iterations, then the largest change of any sense output and of the 256 writes' flip
times, q crossing half supply, against 100 ps and trtol 7):

| step limit, trtol | tt | ss_cold | sense outputs | write flip |
|---|---|---|---|---|
| 100 ps, 7 | 8,394 | 8,625 | | |
| 100 ps, 15 | 7,291 | | 0.13 mV | |
| 100 ps, 25 | | 6,547 | 0.31 mV | 38 ps later |
| 250 ps, 7 | 7,355 | | 0.22 mV | |
| 500 ps, 7 | 7,096 | | 0.22 mV | |
| 250 ps, 15 | 6,091 | | 0.03 mV | |
| 500 ps, 15 | 5,838 | 6,039 | 0.09 mV (tt), 0.47 mV (ss_cold) | 18.5 to 19.1 ps later (3.4 % of 550 ps) |
| 250 ps, 25 | 5,271 | 5,444 | 0.27 mV | 37 ps later |
| 500 ps, 25 | | 5,120 | 0.54 mV | 37 ps later |

Fix: memtest takes a 0.5 ns step limit and trtol 15 (benches/make_memtest.py). The whole deck at ss_cold through
`signoff sim`: 22,750 iterations at 5,300 points against 31,710 at 9,227 in CI, 476 s against 744 s, write_read 0,
and all 512 sense outputs within 0.47 mV of the CI run's. The full-macro decks keep 100 ps: their co-simulated
controller puts events between breakpoints, and ngspice's smallest step is 1e-11 of the step limit
(notes/memtest-step-limit.md). trtol 25 is not taken: it moves each write's flip by twice as much for 10 % more.
The CI run of 8e259e2 (fresh clone, 8 cores): memtest 42.2 core-minutes (62.2 in the run of 3755670), its longest
run 8.9 minutes (12.9); transient iterations 20,115 to 22,750 against 30,365 to 31,710 at the five corners;
write_read 0 at every corner; the 2,560 sense outputs within 0.56 mV of the run of 3755670's (ff_hot).
