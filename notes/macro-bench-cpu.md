# CPU of the full-macro benches: profile before and after

Runs: benches/wakeup.sp at tt, sample 1, cut to 60 ns (asleep, vddv ramp, idle wake count), one thread, with
7 to 9 other ngspice runs on the 8 cores; ngspice `rusage all`, and perf on 20 ns and 150 ns cuts.

| 60 ns cut | as landed | after |
|---|---|---|
| deck lines after expansion; expansion + parsing | 381,150; 12.3 s | 380,867; 12.8 s |
| operating point | 96 s, 186 iterations | 6.1 s, 160 iterations |
| transient | 113 s: 1,049 points (78 rejected), 3,261 iterations | 91.5 s: 1,002 points (43 rejected), 3,067 iterations |
| whole run | 218 s | 107 s |

Causes found and fixed:
- The operating point: ngspice clears the row of each .ic node by looking up every node of the matrix, at every
  operating-point iteration (perf: 36 % of a 20 ns cut in that loop). The decks held 530 nodes (vddv, every cell
  and sense-latch node); an unpowered array sits at 0 V by itself, so only vddv keeps its .ic. memtest keeps one
  tilted node a latch (272), which costs it about 18 s.
- The header was on at the operating point and fought the .ic on vddv (notes/asleep-header-on-at-start.md).
- SPARSE 1.3 replaced by KLU (`[spice] options`): the operating point 16 s against 46 s, the transient about 10 %.
- The sleep bench's step may grow to 1 ns once its clock stops at 25 ns: 171 s against 394 s, sleep_na 11.6517
  against 11.6516 nA, controller_na 4090.5 against 4090.6 nA (ff_hot).

Tried and not kept (40 or 60 ns cuts at tt):
- A transient step limit above the 100 ps tstep: 150 ps, 200 ps, 300 ps and 1 ns with gear and trtol 7; 300 ps
  and 500 ps with trtol 3; 300 ps with gear order 1, with trap, with itl4 = 50, with rshunt = 1e12, with the sense
  outputs cut from the co-simulation, and with no co-simulation at all; 1 ns with trtol 1; memtest (tilted latches)
  at 1 ns. Every one stopped with 'timestep too small' between 33.9 and 34.8 ns, while vddv ramps through 0.7 to
  0.8 V and the cells leave q = qb and flip their power-up state by 0.2 V within one step. trtol 1 with 300 ps
  ran through 40 ns but took 22 points a ns against 16.7. In the asleep first 30 ns a 1 ns limit saved 30 % of
  the iterations (959 against 1,379).
- A step limit of 1 ns everywhere but 28 to 45 ns (the power-up, held at 100 ps by a Verilog-A $bound_step
  device) on the whole wake-up deck: it ran through, with 3,184 points and 12,312 iterations against 4,394 and
  14,470 (302 s against 345 s of transient), pj_per_bit 0.798427 against 0.801922. 15 % does not pay for a
  simulator-control device in every deck and the risk of the same stop elsewhere (shorts, writes) at other
  corners; not kept. Away from the power-up, the steps are set by the circuit's own edges, not by the limit.
- A sine clock source (no breakpoints): 755 points against 1,002 in 60 ns, but 3,062 iterations against 3,069 and
  the same time.

What is left: device evaluation. perf of a 150 ns memtest cut: PSP 103 (its OSDI eval and loads) 58.6 %, libm
(pow, log, exp, called by PSP) 13.3 %, ngspice (matrix, integration, the .ic loop) 25.6 %, Icarus and the
digital code models under 0.1 %. The decks hold about 2,950 PSP instances (array and column periphery 2,080,
decoder 332, controller pin cells 316, fixture drivers and loads 196, core drivers and header 31), each with its
own model card from the kit's mismatch subcircuit, at about 10 us an evaluation. The step limit gives 10 points a
simulated ns, each clock edge about 20 more: idle and clocked, a cycle takes 80 points; during memtest's reads
105; about 3 Newton iterations a point, 51 (wake-up) to 67 (memtest) iterations and 1.5 to 1.8 s a simulated ns.

Same seeds, tt, both samples (whole wake-up deck, 215 ns): with the header fix alone and with every change, wake_ns
107.707 and 107.700 ns in both; pj_per_bit 0.801941 and 0.801922, 0.804694 and 0.804690; final_split_min_v
1.19601 and 1.19605 in both; vddv_ramp_ns 6.998 and 6.828 in both; vddv_droop_pct 3.809 and 3.902 in both; the
same 16 response bits, every count 0. Wall time of a run: 594 and 601 s as landed, 544 and 579 s with the header
fix alone, 442 and 467 s with every change (with 6 to 10 runs on the machine).

The CI run after these changes (fresh clone, 8 cores, doc/results.md): 36.8 minutes wall and 215.6 core-minutes against
88.5 and about 550; memtest 22.2 to 25.1 minutes a run (118 core-minutes, over half the total), challenge 19.2 to
19.7, wakeup 5.7 to 6.5. Still over the aims of 20 minutes, 120 core-minutes and 10 minutes a run. Left for a later
step, as design questions rather than simulator settings: memtest spends two thirds of its 755 ns in the selftest's
3-cycle reads, and a shorter read would shorten memtest, challenge and wakeup alike.

## The clock as a digital net (the next step)

A clock edge cost as much as a control edge: in the asleep first 30 ns of the wake-up deck, with nothing but the
clock moving, a cycle took about 160 Newton iterations over all 2,950 devices, so in memtest's 151 cycles the
clock alone was about half the iterations. The clock feeds nothing but the controller's logic, which runs in
Icarus; through the bench's buf_8 and the controller's buf_1 pin cell it made every device of the macro iterate
at every edge. It now enters the co-simulation as a digital net (a d_osc source in macro_fixture_mixed.inc,
straight into knotrow_ctrl_logic's model); the all-transistor controller of the sleep bench keeps its clock pin.

| 100 ns cut of the wake-up deck at tt (the same deck otherwise, side by side) | analog clock | digital clock |
|---|---|---|
| accepted time points | 2,495 | 1,437 |
| transient iterations | 9,648 | 4,560 |
| transient CPU | 188 s | 88 s |

Whole wake-up deck at tt, both samples, with the digital clock: 201 and 194 s a run against 442 and 467 s. Same
seeds: wake_ns 107.599 and 107.598 ns against 107.707 and 107.700 (the clock's edges now reach the logic without
the 0.1 ns of its two buffers), pj_per_bit 0.80193 and 0.80504 against 0.80192 and 0.80469, vddv_ramp_ns 7.005
and 6.829 against 6.998 and 6.828, final_split_min_v 1.19608 and 1.19611 against 1.19601 and 1.19605, the same
response bits and every count 0; vddv_droop_pct 3.59 and 3.93 against 3.81 and 3.90 (its windows are set from
the valid edge, which moved with the clock).

memtest no longer powers up: it judges writes and reads, so its deck starts with vddv up and every cell in a
state drawn from a fixed seed (no latch needs a tilt). With a 1 ns step limit and the analog clock still in, its
tt run took 17.3 minutes on a machine carrying 7 other runs against 22 to 25 in CI; errors 0, sa_worst_v
0.0156 V. With the digital clock the 1 ns limit stopped with 'timestep too small' at ff_hot in CI
(notes/memtest-step-limit.md), so memtest is back at 100 ps.
