# CI over its budget after the timing change and the cuts

Seen: the CI runs of 293777c, f893f0e, 27e0d45 and 3755670 (fresh clones beside ../shared, empty HOME, 8 cores)
took 45, 44, 41 and 42 minutes and 333.0, 321.7, 301.3 and 309.3 core-minutes, against a budget of 300 core-minutes
and 40 minutes (96 minutes and 686.7 before the timing change); the same benches move by up to 10 % from run to run.
Per bench (3755670, core-minutes against its budget): hd 80.8 (100), memtest 62.2 (25), sequence 42.2 (30), wakeup
39.0 (40), ber 28.4 (25), challenge 24.8 (16), the project's own rows 17.5 (20), faults 10.4 (10), sleep, logic and
flow 6.8 (12), the column's configuration 4.3 (15). The macro's rows filled all 8 cores for 37 minutes; its planted
faults then ran for 3.2 minutes on two cores a fault, and the column's configuration after them.
Cause, from the runs' own ngspice rusage: the transistor benches' CPU is device evaluation (94 % of memtest's in
matrix load) at the time points their edges ask for. memtest: 31,500 Newton iterations at 9,200 to 9,800 points for
510 ns, its step held to 100 ps between edges and its truncation error to ngspice's default, though it judges bits
and every one of its edges is a breakpoint of its own sources; the challenge deck likewise at trtol 7.
Fix: memtest at a 0.5 ns step limit and trtol 15 (notes/memtest-step-control.md); the challenge deck at trtol 15
(notes/full-macro-trtol.md); .ci/run starts the column's configuration once the macro's starts its faults. Tried and
not kept: the wake-up deck at trtol 15 (its sense delay moved by 3.5 %), the statistics decks at trtol 15 or a 200 ps
fine step (bits moved: notes/statistics-bench-cpu.md), the model's ramp deck at 0.5 ns (it stopped in the power-up),
faster operating points (rshunt, gminsteps: the same 200 iterations), a PSP build of the kit's Verilog-A for this
machine's CPU (the same speed).
Result: the CI run of 8e259e2 (the wake-up deck at 15 too): 35 minutes, 260.9 core-minutes; the CI run of 24469d3: 33
minutes, 248.0 core-minutes, no run over 10.5 minutes, every row's figure as in the run of 3755670. Still over their
own budgets: memtest (37.8 against 25), sequence (34.6 against 30; 42.0 in the run before with the same deck),
challenge (20.8 against 16). On a 2-core machine the run would take about 2 hours 4 minutes, past the 120 minutes a
CI run may take. Design changes that would cut more: writes and reads of 1.5 cycles (falling-edge address and data
registers: each selftest 49 cycles to 37); shorter bitlines (design review D3), which could allow a 2-cycle short.

## The challenge deck at a coarser step limit (tried, not kept)

Seen: the challenge deck (565 ns, the full macro with the co-simulated controller) spends most of its time points at
its 100 ps step limit: 7,098 accepted points, 23,710 Newton iterations, 681 s in the CI run of 4d578ba, where the
limit alone asks 5,650. Tried by hand on that run's own deck at tt, sample 1: a limit of 0.25 ns and one of 0.5 ns
(xtrtol 15 as in CI) both stopped with 'timestep too small' 33.3 ns in, in the power-up (timesteps of 3.1e-22 and
6.3e-22 s), as memtest did at 1 ns at a controller event (notes/memtest-step-limit.md). The full-macro decks keep
100 ps.

## The same code, 35 and 47 minutes

Seen: the CI runs of 464be2f and 27727f2 (27727f2 adds a unit test and the table script's view names; every deck
and netlist the same) took 35 minutes and 248.3 core-minutes, then 47 minutes and 330.5. Every deck did the same
work in both (the sequence deck of sample 1: 6,938 transient iterations, 135 s against 175 s; the hd deck 5,269; the
challenge deck 531 s against 649 s) and every value in values.csv is the same; the column's configuration took 8.4
core-minutes against 3.4. Cause: the shared machine's speed, not the project. The 40-minute budget holds only on a
machine as fast as in the first run; no cut here removes a third of the CPU (signoff/pending, ci_time).

## Three cuts after the run of 27727f2, by bench runs

Seen: the last CI runs took 58 to 60 hd-runs (core-minutes over one hd run's); the aim is 42. Tried, each at tt with
two samples against the decks of ef5d12c on the same seeds (`signoff sim ... -j 1`), iterations from ngspice's rusage:
- the sequence bench at chal_mode 1's two conditions, mode 0's in the evidence bench sequence_mode0: 2,708 to 3,125
  transient iterations a run against 6,757 to 8,076 (16 seeds), the same mode-1 figures seed by seed
  (notes/sequence-ci-mode1.md); kept, about 23 core-minutes;
- the full-macro decks' asleep span 10 ns shorter: 3 % of the wake-up deck's iterations, 0.8 % of the challenge
  deck's, every count and bit the same (notes/asleep-span-shortened.md); kept, about 1 core-minute;
- the full-macro decks' 100 ps limit in windows, 1 ns between: 4 to 4.7 % of their iterations, with the wake-up
  energy 0.3 % lower and its droop 0.5 % higher (notes/full-macro-step-windows.md); not kept.
Result: about 52 to 54 hd-runs by these estimates. A step limit's forced points are cheap (about two Newton
iterations each, where nothing moves); the CPU of every transistor bench is in its edges' clusters, which no step
limit outside them changes.

## Counted in hd-runs, after the read's bench grew

Seen: CI counted in hd-runs (its core-minutes over the mean of one hd run in the same run) was 60 in the review's run
of f722c7c. With the sequence bench at its two chal_mode-1 conditions, the full-macro decks 10 ns shorter and vntol
1e-4 in three decks, the CI run of 401e6a4 (alone on the machine) gave 62.1: the sequence bench went from 11 to 4.5
hd-runs, but read_split, now the core behind its header with the routed launch (notes/read-order.md), from 0.3 to 2.5,
and the wake-up bench took 12.4 against 9.4 in the run of 464be2f with 6 % fewer iterations: the benches' shares move
by 10 to 30 % between runs on this shared machine. Its challenge runs took 11.9 minutes with an hd run at 4.64.
Cause: the locked rows' benches alone come to about 51 hd-runs in that run; their CPU is device evaluation at the
edges' clusters, which no step limit or solver option tried here moved by more than 5 % without moving a figure
(notes/full-macro-step-windows.md, notes/solver-options.md).
Not fixed: signoff/pending, ci_time. What would cut more is a design change: writes and reads of 1.5 cycles.
