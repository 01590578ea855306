# CPU of the statistics benches: profile and cuts

Runs: benches/hd.sp and cuts of it at tt, one thread, on a machine carrying 5 to 8 other ngspice runs; ngspice
`rusage`, and `wrdata` of the time points of a one-core cut.

| hd.sp, two cores, 8 shorts each (127 ns) | first cut | after |
|---|---|---|
| .ic | both nodes of every cell (1,024) | one node a latch (512); the operating point settles the other |
| step limit | 100 ps (tstep) | 1 ns, then back to 100 ps (below) |
| operating point | 123 s, 201 iterations (dynamic gmin stepping after 100 failed direct iterations) | about 25 s, 140 iterations (`noopiter`) |
| transient | 266 s: 1,964 points, 5,834 iterations | 209 s: 4,675 iterations |
| whole run | 398 s | 206 to 224 s |

Where a short's CPU goes (one core, 8 shorts, 990 accepted points, 4,861 iterations): the points gather at the
short's four control edges, about 22 each (the address change with the precharge restore, the precharge and
equaliser release, the wordline rise, the wordline fall), at 4 to 5 Newton iterations a point; the 7.5 ns of
wordline and the idle precharge cost little. Device evaluation is 93 % of the analysis (matrix load 94.6 of
101.9 s), about 7.7 us a device evaluation over about 2,400 devices a core. A short costs about 9 s of CPU a core.

Tried on a two-short cut of one core (transient CPU, iterations):
- as above: 19.7 s, 1,324;
- PWL edges of 200 ps into the pin cells in place of 50 ps: 19.3 s, 1,328 (the pin cells make the edge);
- trap in place of gear: 18.0 s, 1,217, and one of the three probed bits resolved the other way;
- gear of order 1: 43.9 s, 3,096;
- direct Newton with 500 iterations (itl1) or source stepping: the operating point took 640 to 660 iterations
  against 240; `noopiter` (gmin stepping at once) 138.

So the cost is set by the number of core-shorts a run needs: hd 16 (two cores, eight pairs: the specification's
128 bits), ber 9 (two pairs at each of four conditions and one pair to show the draw was kept), sequence 22 (two
conditions of eleven shorts: a length-3 challenge and its reversal, another and its swap, a length-4 and a
length-5 challenge and their reversals). Whole runs at 1 ns, with 5 to 8 other runs on the machine: hd 206 to
224 s, ber 126 s, sequence about 230 s (four conditions, 26 shorts, before it was cut to two).

## Back to a 100 ps step limit

In the CI run of commit c5f6dcb, 4 of the 48 statistics runs at a 1 ns step limit stopped with 'timestep too
small' (hd seed 11 at 25.7 ns, ber seed 10 at 10.7 ns, sequence seeds 3 and one more at 161 ns), each during a
short with the step collapsing to 1.25e-21 s, and so did the pair bench at fs_hot under the planted bitcell
fault (500 ps limit) and memtest at ff_hot (notes/memtest-step-limit.md). No full-macro run at 100 ps has stopped
so, in any run kept here. The statistics decks, pair.sp and column_rw.sp now run at 100 ps (the ber bench's
numerical floor at 50 ps). The first cut of hd at 100 ps took 266 s of transient against 209 s at 1 ns.
In the CI run of commit 9456ccf (100 ps, eight runs on the 8 cores): hd 5.1 to 6.8 minutes a run, ber 4.7 to
5.2, sequence 6.6 to 7.1; 284 core-minutes for the three, 61 % of the run.

## The extracted column (profiled on a cut of hd.sp, 37.6 ns, two cores, tt, sample 1)

Runs by hand from signoff's run folder, one thread, with 2 to 9 other runs on the machine. 18,627 equations;
118,820 matrix non-zeros with the column's 467 extracted capacitors a column, 103,248 without them (a deck with the
capacitors stripped did not finish its measures, so the two are not compared run against run).
- The operating point: 200 iterations of gmin stepping, 104 to 119 s, 0.4 to 0.6 s of matrix load an iteration
  against 66 ms in the transient. In ngspice each .ic node, at every operating-point load, zeroes its row by
  looking up every node of the matrix (ZeroNoncurRow), so the cost goes as the .ic count times the node count:
  512 x 18,627 in hd, a quarter of that in ber and sequence (one core). The drawn column's two dummy rows, left
  free at first, made it 4 minutes; with their state set by construction (knotrow_dummycell) 2 minutes 20 s.
  The SPARSE 1.3 solver in place of KLU had not finished the operating point after 3 minutes.
- The transient: 541 accepted points, 1,689 iterations in 126 s for 30 ns (two shorts a core).
Whole hd runs at tt, both samples side by side with 8 to 10 runs on the machine: 12.3 minutes wall (524 and 557 s
of transient) against 5.1 to 6.8 minutes a run on the schematic in CI.

## The background held by behavioural sources, not .ic; save in lines of 64

Runs: the 37.6 ns cut of hd.sp above (two cores, two shorts each, tt, sample 1), one thread, `rusage all`, two and
then eight runs side by side on the 8 cores; then hd, ber and sequence at tt, samples 1 and 2, and memtest at tt,
through `signoff sim`, with 7 runs on the machine.
- Seen: every hd run's log began with 'save: too many args.': ngspice refused the one save line of 1,057 names and
  saved every node (18,627 vectors, 545 MB a run). ber and sequence (about 530 names) and the full-macro decks
  were not refused. The decks now write save lines of 64 names. Eight cuts side by side: 87 to 97 s a run against
  96 to 102 s with the refused line; the same iterations.
- The .ic background of 512 nodes took 92 s of the cut's operating point (200 iterations of gmin stepping) against
  10 s when each of those nodes is held instead by a behavioural current source, i = (time > 0) ? 0 : (v(node) -
  level), 1 S to its level at the operating point and zero current and conductance from the first time step on.
  The same 200 operating-point iterations, the same 1,689 transient iterations and 570 time points, and the same
  264 probed cell levels to the printed digit's bit (above or below half supply) in both. alterparam and reset
  carry a new vdd into the sources (checked on a one-node deck: 1.2 V, then 1.08 V at the operating point).
- Whole runs at tt against the CI run of 8796790 (same seeds): hd 361 and 364 s a run (607 and 551 s in CI), ber
  308 and 307 s (552 and 489), sequence 460 and 459 s (694 and 642); in all six the same bits and the same iteration counts as
  in CI (ber at 1.08 V: 1,865 against 1,832 transient iterations, the same bits). The transients themselves ran
  about a quarter faster than in CI (a lighter machine); the rest is the operating points: hd about 27 s a run
  outside its transient against 100 to 150 s, ber (five operating points) 56 s against about 180.
- memtest's 256 cell nodes are held the same way (vddv keeps its one .ic).
- Tried on the same cut, not kept: vntol 1e-5 with abstol 1e-10, 1,021 transient iterations against 1,037 (1.5 %);
  a 200 ps step limit, 1,526 against 1,689 (10 %) with the same bits, not taken for the risk of 'timestep too
  small' seen at 1 ns; the kit's typical models without mismatch, the same time (the device cost is not the
  mismatch draw).
- Where the transient's CPU goes (the cut, 541 accepted points): 319 points sit at the 100 ps step limit at 2
  Newton iterations each; the four control edges of a short take about 17 to 19 points each at about 4.2
  iterations. The load is 9.7 us a PSP evaluation (5,500 instances, run alone). Each instance carries its own
  copies of the kit's six model cards (its model parameters depend on the instance's w, l and ng), so a 2-core
  deck expands to 725,652 lines: 18.8 s of subcircuit and parameter expansion and 9.6 s of parsing a run.

## The step limit in windows (benches/step_window.va)

The 100 ps limit exists for the fights: at 1 ns throughout, 4 of 48 runs stopped with 'timestep too small', each
within a nanosecond after a wordline rise. Between the control edges nothing moves, yet those spans held most of the
points (319 of 541 in the cut) at two Newton iterations each. A bench-side Verilog-A module with one terminal on
ground and no current, compiled by `make osdi` and loaded by the configuration's [spice] osdi, now bounds the step
to 100 ps from 0.3 ns before each of a short's control edges to 1.0 ns after the address change, 0.7 ns after the
release, 3.0 ns after the wordlines rise and 0.7 ns after they fall; the transient's own limit between the windows
is 1 ns. The golden_fine condition of ber halves both.
- The cut: 442 time points and 1,461 iterations against 570 and 1,689, the same 264 bits.
- hd, ber and sequence at tt, samples 1 and 2, through `signoff sim`, six runs side by side: every printed bit the
  same as with 100 ps throughout; transient iterations hd 5,253 and 5,284 against 6,002 and 6,070, ber 7,014
  against 8,618 (sample 1, five conditions), sequence 14,179 against 16,321 (sample 1); a run took 306 s (hd), 230
  to 243 s (ber) and 409 to 419 s (sequence) against 361, 308 and 460 s.
- Windows to 1 ns after the release and the wordline fall: hd 5,563 and 5,586 iterations, ber 7,324 (sample 1),
  the same bits again; not kept.
- The windows come from statistics_plan.py (STEP_WINDOWS_NS, from each short's S0 output edge), which the deck
  generator writes into each deck's model line; tests/test_statistics_timing.py holds every control edge inside a
  window.
- The full-macro decks keep 100 ps throughout: their 'timestep too small' at 1 ns came at a co-simulation event
  (notes/memtest-step-limit.md), where the step that failed was below ngspice's smallest step, 1e-11 of the step
  limit.

## The CI run of 5638b52 (both changes above)

A fresh clone beside ../shared, empty HOME, 8 cores: 89 minutes wall and 695.6 core-minutes (102 and 783.9 in the
run of 8796790); the macro's configuration 80 min 17 s, the column's 8 min 48 s. Core-minutes against the run of
8796790: hd 113.7 (158.6), ber 90.3 (129.3), sequence 145.6 (172.2), memtest 136.3 (137.6); the other benches as
before. Every row's figure the same in both configurations; the 39,616 cell levels that the 48 statistics runs
print are on the same side of half supply in every run; of the statistics benches' other figures only the
smallest resolved split (by up to 0.02 mV) and the largest wordline skew (by up to 0.3 ps) moved.

Tried after it and not kept: the two configurations side by side in .ci/run (16 runs on the 8 cores while the
column's ran). The column's configuration took 17 minutes instead of 9, and the macro's runs slowed more than the
overlap gave back: 70 minutes in, that run stood where the sequential one stood at 57.

## trtol and the fine step, tried after the timing change (not kept)

Runs: the CI run of 3755670's own decks at tt, sample 1, one thread, five to six runs side by side; every printed
cell level against the CI run's, on which side of half supply it sits.
- hd.sp (two cores, eight shorts, 256 bits): trtol 15, 4,808 transient iterations against 5,229 (8 %), one bit
  moved (instance 0, the third short, column 2); trtol 15 with a 150 ps fine step, 4,465 (15 %), none moved;
  trtol 15 with 200 ps, 4,738, 15 bits moved; trtol 7 with 200 ps, 5,181, one moved.
- sequence.sp: trtol 15, 3,829 transient iterations against 4,222 (9 %), none of 263 levels moved. ber.sp: trtol 15, 2,167
  against 2,379 (9 %), none of 113 moved.
The fights are where these decks spend their points, and a 200 ps step there moves 6 % of the bits: the decks keep
100 ps and trtol 7, so that a bit decided within the solver's floor is not traded for 8 to 15 % of their CPU.

## Conditions by alter, not alterparam and reset (the sequence bench's two chal_mode-1 conditions)

Seen: the sequence bench's deck of the CI run of 4d578ba (tt, sample 1) by hand, one thread, `rusage all`, on a
quiet machine: 43.7, 37.1 and 33.9 s its three conditions; in each, 5.0 to 7.8 s of subcircuit and parameter
expansion and 3.1 to 5.1 s of parsing (the reset re-reads and re-expands the whole netlist), 4.5 s of operating
point (about 200 iterations, with or without noopiter) and 28 to 31 s of transient. Two more conditions (the
challenge and its reversal in chal_mode 1) would add about 25 core-minutes to CI at that price.
Fix: a run whose conditions share the step limit follows them by alter alone: the supply (alter vvdd), each PWL
that moves (alter @v_X[pwl], its levels in volts), the held levels (the background holds now reference level
sources lev_R_P, one a row and column parity, which alter moves: a chal_mode-1 condition's rows after the second
held at their complement) and the temperature (option temp, which takes effect without a reset: a kit nmos's
drain current at 85 C, 31.3913 uA, the same to six digits as after reset). ber_floor's half-step condition still
resets. hd and shorts, one condition each, are written as before, byte for byte.
Runs (`signoff sim`, tt, samples 1 and 2, two runs side by side with two to four others on the machine):
- sequence, five conditions: every printed cell level of the three mode-0 conditions within 7e-11 V of the CI run's
  and every wordline crossing the same (248 levels and 12 crossings a sample), the same figures; 194 s a run
  (transients 32 to 35 s each).
- ber, three conditions: the same 104 levels to 1e-12 V and the same figures; 77 s a run.

In the CI run of 464be2f: the sequence bench (five conditions) 38.9 core-minutes, 2.9 minutes its longest run, every
mode-0 figure of all 16 seeds as in the run of 4d578ba; ber 17.8 core-minutes (22.6 in the second run of 4d578ba, a
busier machine), its figures the same.
