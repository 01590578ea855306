# knotrow

knotrow is a power-gated 16 x 16 6T SRAM challenge-response PUF macro on IHP SG13G2 (sg13_lv devices),
for a sensor node that sleeps almost always: it answers one challenge with a 16-bit response within
200 ns of leaving sleep. Its technique is sequence-dependent row shorting: two rows holding
complementary data are opened together onto floating bitlines, each column resolves by the mismatch of
its twelve transistors, and both rows are left equal; a chain of such steps, each new row shorted
against the last resolved one, makes the response (the final row) depend on the order of the rows.
Technique after "A sequence dependent challenge-response PUF using 28nm SRAM 6T bit cell" (section
Proposed PUF design).

```
 vdd ───────────────┬──────────────────────────────────────────────┐
                    │ knotrow_header: PMOS 24/0.3 um, slewed gate    │
 pd, rst_n ─▶ ctrl ─┼─ sleep ─▶┤hdr├──┬── vddv (gated) ── decap 4 pF (cap_cmim)
                    │                  │
 clk, start ─▶ ┌────┴─────┐ addr_a, addr_b, en_b, wl_en  ┌──────────────┐ wl[15:0] ┌──────────────────┐
 chal_* ─────▶ │knotrow_  │─────────────────────────────▶│knotrow_      │─────────▶│ knotrow_array    │
 selftest ───▶ │ctrl      │ preb, eqb, wen, wd, saen     │decoder       │          │ 16 x knotrow_    │
               │(vddc,    │──────────────────────────────┼── drivers ───┼─────────▶│ column: 16 cells,│
               │ sg13g2   │◀── isolation ◀── sa_out[15:0] ◀──────────────┼──────────│ precharge/eq,    │
               │ stdcell) │                                               │          │ write driver,    │
               └────┬─────┘                                               │          │ StrongARM        │
   response[15:0], valid, ready                                                      └──────────────────┘
```

Always on (vddc): controller, synchronisers, isolation of sa_out, response register. Gated (vddv):
array, column periphery, decoder and their drivers. Asleep, every controller output into the gated
domain sits at 0 V and only the header leaks.

## Results

Every figure below is schematic (no block is drawn yet) and comes from one run of `bash .ci/run` in a fresh
clone beside ../shared with an empty HOME, on 2026-12-19 at commit 9456ccf, whose `signoff run
signoff/knotrow.toml` ended SIGNOFF OPEN: 28 of its 35 rows passed, the planted fault was caught, and the 7 rows
that failed (the model's agreement, the logic bench and the five flow rows, none built yet) stand on
signoff/pending. The rows that the specification holds on an extracted column are met on
the schematic only, until the column is drawn.

| row (specification) | limit | figure | corners | from |
|---|---|---|---|---|
| wakeup_latency: pd falling to a valid 2-row response, 200 MHz | at most 200 ns | 107.6 ns (107.59 to 107.61) | all five, 2 samples each | wakeup, schematic |
| function_corners: wrong response, valid or ready, or a repeat that differs | 0 | 0 | all five, 2 samples each | wakeup, schematic |
| rows_equal_corners: columns unequal after the shorting step | 0 | 0 | all five, 2 samples each | wakeup, schematic |
| energy_per_bit: header supply, pd falling to valid, over 16 bits | at most 1.1 pJ | 0.91 pJ (0.909 and 0.912) | tt, 2 samples | wakeup, schematic |
| sleep_current: header and all it feeds, vddv from 0 V, clock stopped | at most 50 nA | 11.65 nA | ff_hot | sleep, schematic |
| controller_leakage (reported) | none | 4.09 uA (611 kit cells) | ff_hot | sleep, schematic |
| function_typical: the challenge set's answers, valid, ready | 0 | 0 | tt, 2 samples | challenge, schematic |
| rows_equal_typical | 0 | 0 | tt, 2 samples | challenge, schematic |
| powerup_independent: bits that move with the array's earlier state | 0 | 0 | tt, 2 samples | challenge, schematic |
| order_independent: (3,8) against (8,3) | 0 | 0 | tt, 2 samples | challenge, schematic |
| write_read: both backgrounds on all 256 cells, every sense output probed | 0 | 0 (sense outputs within 27 mV of their rail) | all five | memtest, schematic |
| inter_instance_hd: mean over 16 seeds, 128 bits from eight pairs, two instances a seed | 42 to 58 % | 50.9 % (43.8 to 60.9 over the seeds) | tt, 16 seeds | hd, schematic |
| rows_equal_mismatch: columns unequal after a step, 16 seeds | 0 | 0 | tt, 16 seeds | hd, schematic |
| flips_low_cold: against the golden at 1.2 V, 27 C; mean of 16 seeds | at most 15 % | 4.3 % | tt, 16 seeds | ber, schematic |
| flips_high_hot: the same at 1.32 V, 85 C | at most 15 % | 3.3 % | tt, 16 seeds | ber, schematic |
| flips_low_cold_stretch, flips_high_hot_stretch (printed) | at most 8 % | 4.3 % and 3.3 % | tt, 16 seeds | ber, schematic |
| reversed_sequence_hd (stretch, printed): (a,b,c) against (c,b,a) | at least 20 % | 1.2 % (at the numerical floor: below) | tt, 16 seeds | sequence, schematic |
| logic_reset: controller outputs unknown after reset | 0 | 0 (RTL and netlist) | none (Icarus) | logic |
| model_agreement, logic_bench, flow_* | see limits | not built: pending | | |

The project's own rows, from the same run:

| row | limit | figure | corners | from |
|---|---|---|---|---|
| pair_resolves: rows 3 and 8 of the real column, vddv from the header, a driver per row, left unequal | 0 | 0; resolved 0.48 to 0.96 ns after the wordlines | all five, 2 samples each | pair, schematic |
| pair_resolve_margin | at least 0.5 ns | 6.55 ns (ss_cold) | all five, 2 samples each | pair, schematic |
| pair_balanced_resolves: the pair 35 nV either side of its balance point left unequal | 0 | 0 | all five, nominal | pair_balanced, schematic |
| pair_balanced_decided: balance found, opposite signs give opposite rows | 0 | 0 | all five, nominal | pair_balanced, schematic |
| pair_balanced_margin: pulse left once that pair is 80 % of the supply apart | at least 0.5 ns | 3.76 ns (ss_cold; resolved 3.79 ns after the wordline rose) | all five, nominal | pair_balanced, schematic |
| written_typical: challenged cells not holding the background before the first short | 0 | 0 | tt, 2 samples | challenge, schematic |
| written_corners: the same for the wake-up challenge | 0 | 0 | all five, 2 samples each | wakeup, schematic |
| wakeup_margin: first wordline less the latest of vddv and every bitline at 95 % | at least 10 ns | 42.3 ns (ss_cold; 44.2 ns mean) | all five, 2 samples each | wakeup, schematic |
| column_write_read: every cell of a column written and read with mismatch, both backgrounds | 0 | 0; smallest bitline split at saen 1.11 V (fs_hot) | all five, 2 samples each | column_rw, schematic |
| first_risen_share: columns that took the first-risen row's data, mean of 16 seeds | 45 to 55 % | 51.6 % (47.7 to 58.2 over the seeds) | tt, 16 seeds | hd, schematic |
| ber_draw_kept: golden bits that move when the golden condition runs again | 0 | 0 in every seed | tt, 16 seeds | ber, schematic |
| ber_rows_equal, sequence_rows_equal | 0 | 0, 0 | tt, 16 seeds | ber, sequence, schematic |
| wordline_sensitivity (printed) | none | -4.85 mV/ps at tt; -2.18 (ss_cold) to -9.07 (ff_hot) | all five, nominal | wordline_skew, schematic |
| decoder_pair_skew_sigma (printed) | none | 1.15 and 1.23 ps at tt; 0.93 (ff_hot) to 1.84 (ss_cold) | all five, 2 samples each | decoder_skew, schematic |
| wordline_skew_flips (printed): of 4 mismatch columns, moved by 10 ps of skew | none | 0 to 50 %, 15 % mean (4 columns a sample) | all five, 2 samples each | wordline_skew_flips, schematic |

Other figures of the same runs: vddv reaches 95 % 7.1 to 7.3 ns after sleep falls at tt (10.0 to 10.5 ns at
ss_cold, 5.8 to 5.9 ns at ff_hot); vddv droop at the shorting pulse and at sense 3.4 to 4.7 %; every answer's cells
split by at least 1.07 V; every step's rows within 0.12 mV of each other; energy 0.74 to 1.11 pJ per bit over the
corners (1.11 pJ at ff_hot, 1.32 V and 85 C; the specification holds energy at typical). The row drivers drawn for
matching (below) raised the energy at tt from 0.80 to 0.91 pJ per bit. column_rw: cells cross 0.03 to 0.08 ns
after their wordline with at least 2.43 ns of pulse left. pair: the real column's pair resolves 0.48 to 0.96 ns
after its wordlines, its vddv droops 0.95 to 1.19 %. pair_balanced: the pair near balance resolves in 1.50 (ff_hot)
to 3.79 ns (ss_cold), regeneration time constant 70 to 200 ps. Block benches (run by hand, not in CI): precharge
restores both lines in 0.95 ns at ss_cold; the write driver flips a cell 0.16 ns after the wordline at ss_cold; the
sense amplifier decided 36 of 36 mismatch runs right at 100 mV (sigma of offset 9 to 13 mV); with the row drivers
at 4x the wordlines lift 0.14 to 0.19 V while vddv ramps (decoder bench, 27 C). `make wakeup-ss-hot` (ss, 1.08 V,
85 C, both samples): wake-up 107.6 ns, vddv ramp 11.1 to 11.5 ns, margin 41.3 ns, all counts 0
(notes/wakeup-ss-hot.md).

### Statistics (schematic)

The statistics benches run the core alone (decoder, array with its column periphery, the core's drivers), its
controls driven through the controller's own output pin cells (sg13g2_buf_2 and 40 um of wire) in the
controller's order of events and timing, checked against the RTL in Icarus (tests/test_statistics_timing.py),
and its sense outputs loaded by the controller's input pins. The background is laid by .ic; each step's two rows
are read at their cell nodes once precharge is back (the wake-up and challenge benches show that the sense path
reads what the cells hold). benches/make_statistics_decks.py writes the decks from benches/statistics_plan.py, and
benches/statistics_measure.py makes the figures (tests/test_statistics_measure.py).

- hd: two cores in each run, each its own mismatch draw, short (0,1), (2,3) ... (14,15) one after another: 128
  bits an instance. Mean inter-instance distance 50.9 % over the 16 seeds, the first-risen share 51.6 %, ones 48.9
%, neighbouring agreement 50.2 and 50.4 % (the two instances), every resolved cell split by the full supply.
- ber: one core shorts (3,8) and (12,5), 32 bits, at 1.2 V and 27 C (golden), 1.08 V and -20 C, 1.32 V and 85 C;
  then (3,8) once more at the golden condition (its flips must be 0: the draw was kept across alterparam and
  reset), and both pairs at the golden condition with half the step limit (50 ps), whose flips are the numerical
  floor. The post script checks each condition's temperature in the log. Thermal noise is not in the figure:
  ngspice's devices are silent in transient. Over the 16 seeds: flips 4.3 % at 1.08 V and -20 C and 3.3 % at 1.32 V
and 85 C; the golden condition again moved no bit in any seed; the numerical floor is 2.3 % (0 to 9.4 % a seed), so
the flips lie only about 1 to 2 points above what the solver alone moves. The figures carry that floor; the
specification's limits and the stretch bars hold with it included.
- sequence: one core, in two conditions from the same background on the same draw: (0,1,2) and (2,1,0);
  (13,14,15) and (14,13,15); the length-4 challenge (9,10,12,11) and the length-5 challenge (3,4,6,8,5), whose
  middle rows share a parity, and their reversals. Over the 16 seeds: (a,b,c) against (c,b,a) 1.2 % (the stretch
row asks at least 20 %); (a,b,c) against (b,a,c) 21.5 %; reversed length 4 35.6 % and length 5 35.6 %; answers
equal to the first row's background 55.5 % (length 3), 63.9 % (length 4), 58.8 % (length 5); every step's rows
equal.

Every statistics bench prints, per instance, the share of ones, the share of a short's fights won by the data of
the row whose wordline crossed half the supply first, and the agreement of neighbouring columns' bits. hd: ones
48.9 %, first-risen 51.6 %, neighbours 50.2 %; ber (golden): 55.3, 55.3 and 50.0 %; sequence (first condition):
50.6, 51.0 and 46.2 %.
The schematic has no coupling between columns, so neighbouring agreement can show coupling only once the column is
drawn and extracted. The wordline crossings come from runs at a 100 ps step limit, where an edge takes a few time
points: a fraction of a picosecond of error (notes/wordline-timing-step-limit.md), so steps with the smallest skews
may be classed the wrong way, which pulls the share toward 50 %.

Reversals of length 3 sit at the numerical floor by the scheme's logic. A reversible length-3 challenge (a,b,c) has
a and c of one parity (both (a,b) and (c,b) must start complementary), so c holds the background a holds. In
(a,b,c), where a beats b the rows hold bg(a) and c brings nothing new; where b beats a, c (holding bg(a)) fights b
(holding bg(b)). The answer is bg(a) where a or c beats b and bg(b) otherwise. (c,b,a) gives the same fights with
the same data in each cell, so the same answer; only the wordline order and the solver tell the two apart. The
order dependence the scheme does have shows where a later fight puts a cell against data it did not start with:
(a,b,c) against (b,a,c), and reversed length-4 and length-5 challenges whose middle rows share a parity.

A change within the specification that would give reversals real order dependence (a proposal, not built): write
each row after the second with the complement of its checkerboard value. In (a,b,c) the last row then holds bg(b):
forward, b (where a won, holding bg(a)) fights c holding bg(b); reversed, b (where c won) fights a holding bg(b).
Those are different fights, of cells holding data they did not start with, so the two orders no longer share
their answers. It needs one more write rule in the controller (the row's place in the challenge) and no circuit
change; its statistics would come from the model's sequence sweeps.

### Wordline order (design review C2, C3)

benches/wordline_skew.sp shorts column 0's rows 3 and 8 on nominal devices, each row through its own copy of the
decoder's row driver, with the controller's short timing, and sets row 8's wordline from -10 to +10 ps against row
3's in the sources ahead of the drivers; a bisection finds the column's balance point on row 3's access threshold at
+-10 ps (10 ps step limit). benches/wordline_skew_flips.sp shorts four columns with mismatch the same way.
benches/decoder_skew.sp raises the short pairs (2i, 2i + 1) and (3, 8) through the decoder with mismatch and the
array's wordline loads. benches/column_sigma.sp, run by hand (not in CI), refers the column's threshold mismatch to
the same access device: 100 mV at tt, 93 to 119 mV over the corners.

| corner | sensitivity, mV/ps | row-pair skew sigma, ps (2 draws) | bits set by the order (estimate) | first cut of the drivers |
|---|---|---|---|---|
| tt | -4.85 | 1.15, 1.23 | 3.7 % | 6.7 % |
| ss_cold | -2.18 | 1.71, 1.84 | 2.1 % | 4.1 % |
| ff_hot | -9.07 | 0.93, 0.93 | 5.8 % | 9.5 % |
| sf_hot | -2.50 | 1.57, 1.57 | 2.6 % | 4.7 % |
| fs_hot | -4.34 | 1.48, 1.58 | 4.0 % | 7.5 % |

The estimate is (2/pi) atan(|S| sigma_skew / sigma_column); the last column is the same estimate with the row
drivers of the first cut (NAND2 1u stack, driver 2u/1u; decoder_skew and wordline_skew run by hand on them), which
set 6.7 % of bits by the order at tt and 9.5 % at
ff_hot. The row NAND2 and driver are now drawn at four times the area for matching (notes/wordline-order-drivers.md):
that halved the skew sigma and cost about 0.1 pJ per bit of energy at tt (the wl_en tree now has 115 um of gate).
On the hd bench, a run by hand of 15 of its 16 seeds on the first cut's drivers gave a first-risen share of 53.6 %;
the 16 seeds of this CI run give 51.6 %. The wordline order still sets a few per cent of bits, the most at ff_hot.

### CPU

That CI run took 59 minutes wall and 468 core-minutes of CPU on 8 cores (the children's user and system time,
which .ci/run prints); `signoff run` 59 min 10 s of it. Each run's wall time, with eight runs sharing the cores
(one core a run, so the sums are core-minutes):

| bench | runs | minutes a run | core-minutes |
|---|---|---|---|
| sequence | 16 | 6.6 to 7.1 | 109.8 |
| hd | 16 | 5.1 to 6.8 | 95.6 |
| memtest | 5 | 17.4 to 18.1 | 88.5 |
| ber | 16 | 4.7 to 5.2 | 78.1 |
| wakeup | 10 | 3.4 to 3.7 | 35.6 |
| challenge | 2 | 13.3 to 13.5 | 26.9 |
| column_rw | 10 | 1.0 to 1.3 | 11.5 |
| wordline_skew, wordline_skew_flips, decoder_skew | 5, 10, 10 | 0.4 to 1.1 | 15.4 |
| pair_balanced, sleep, pair, logic | 5, 1, 10, 1 | up to 2.1 | 8.3 |

This misses the aims of 30 minutes wall, 200 core-minutes and 10 minutes a run by far; on a 2-core machine it
would take about 4 hours, past the 2 hours in which a CI run lands. What was done (notes/macro-bench-cpu.md,
notes/statistics-bench-cpu.md): the clock enters the co-simulation as a digital net, which halved the full-macro
benches (a wake-up run at tt 201 against 442 s, wakeup 60.8 to 35.6 and challenge 38.9 to 26.9 core-minutes
against the run before); memtest starts powered and needs no tilted latches; the statistics decks hold one .ic
node a latch and go to gmin stepping at once. Tried and undone: a 1 ns step limit, which cut a statistics run's
transient by about a fifth, stopped with 'timestep too small' in about one run in 16 and in memtest at ff_hot.
What is left is device evaluation, about 9 s of CPU per core and short: the statistics benches need 16 (hd), 9
(ber) and 22 (sequence) core-shorts a seed at 16 seeds, 284 core-minutes together, and memtest's 755 ns of
selftest cost 18 minutes a corner.

Written down plainly, with their reasons:
- A shorting step takes 3 cycles with its wordlines up 1.5 cycles (7.5 ns), where the plan had 2 cycles and half a
  cycle: a pair near balance was left unresolved at ss_cold (notes/short-pulse-ss-cold.md). E0 to valid is 5L + 1
  cycles for an L-row challenge.
- The pair_balanced bench judges resolving time on nominal devices with a set imbalance: a search finds the
  column's balance point on one access device's threshold, then the pair runs 35 nV either side of it. 35 nV is
  1e-6 of that device's sigma over 0.8, so at most 1e-6 of column shorts fall closer to balance (the other eleven
  devices only widen the spread). The figure is the bench's own target, not one of the specification's.
- The challenge set (first answer from the power-up state, the reversed pair, lengths 3, 4, 5 with both
  backgrounds, three invalid challenges, a repeat) leaves selftest to memtest, which runs it on both backgrounds
  at every corner: one more selftest would add 330 ns of simulation to each challenge run.
- The shorted-pair bench (pair) is a transient from the complementary state, with mismatch, not a DC sweep: a DC
  solution cannot tell a stable equilibrium from an unstable one.
- memtest runs on nominal devices (its row has no samples) and judges writes and reads, not the power-up: its deck
  starts with vddv up and each cell in a state drawn from a fixed seed. (From a power-up, 256 symmetric cells
  needed a tilted latch each: notes/array-op-convergence.md.)
- The other full-macro decks hold only vddv at 0 V for the operating point; the unpowered array sits at 0 V by
  itself and powers up into the state its mismatch gives.
- In the full-macro decks the clock is a digital net straight into the controller's model in Icarus, which is all
  it feeds; the sleep bench's all-transistor controller keeps its clock pin. The valid edge comes 0.1 ns earlier
  than through the two clock buffers it replaced (notes/macro-bench-cpu.md).
- Every transient of more than one column runs at a 100 ps step limit or less (notes/memtest-step-limit.md,
  notes/statistics-bench-cpu.md); the wordline-order benches at 10 and 5 ps (notes/wordline-timing-step-limit.md).
- The ber bench's flips carry the solver's own floor (2.3 % at half the step limit); thermal noise is not
  simulated. Its 32 bits a condition are two responses; hd keeps the specification's 128 bits an instance.
- wordline_skew_flips shorts four columns a sample; wordline_skew and column_sigma run on nominal devices with a set
  imbalance, as pair_balanced does. column_sigma (the column's mismatch referred to one access threshold) is run by
  hand, not in CI; its five corners took 181 to 227 s each.
- The sleep bench lets its time step grow to 1 ns once its clock has stopped (25 ns); its figures agreed with the
  100 ps run to 0.01 % (notes/macro-bench-cpu.md).
- The full-macro benches run the controller's synthesised netlist in Icarus (d_cosim) behind kit-cell pins: as
  transistors it cost 11.6 s of CPU per simulated ns (notes/controller-transistor-cpu.md). The sleep bench runs
  every device, the controller's 611 cells included.
- signoff/knotrow.toml lists leaf cells only; the decks .include the column, array, core and macro from cells/.
- The transient runs at reltol 1e-3 with gear and the KLU solver (notes/reltol.md, notes/macro-bench-cpu.md).

## Use

    make ctrl test          # synthesise the controller, build its netlists, run the project's tests
    signoff run signoff/knotrow.toml
    make wakeup-ss-hot      # the macro's wake-up at ss, 1.08 V, 85 C (not a CI corner; notes/wakeup-ss-hot.md)

`make test` is the test command. Sign-off needs the installed command `signoff` (see `signoff help`);
only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure left stands on the
list signoff/pending, which CI prints.

Tools used where they are installed: ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Yosys,
Python 3 (standard library only), the IHP SG13G2 kit under PDK_ROOT.

## Files

| path | what |
|---|---|
| cells/ | one SPICE subcircuit a block; sizes explained beside the devices |
| rtl/knotrow_ctrl.sv | the controller; rtl/knotrow_ctrl_cosim.sv wraps its netlist for d_cosim |
| scripts/ | controller synthesis (Yosys) and its netlist to SPICE on kit cells |
| benches/ | ngspice decks; make_decks.py writes challenge, wakeup and memtest from knotrow_plan.py, knotrow_measure.py turns their levels into figures; make_statistics_decks.py writes hd, ber and sequence from statistics_plan.py, statistics_measure.py makes their figures; make_column_rw.py writes column_rw (column_fixture.inc, also under pair.sp), column_measure.py; wordline_pair_fixture.inc under wordline_skew and column_sigma, skew_measure.py for the wordline-order benches; pair_measure.py for pair_balanced |
| tests/ | unit tests of the scripts, controller benches in Icarus, the benches' timing against the RTL; tests/planted/ holds deliberate test bugs that the controller bench must catch, tests/planted/logic_figures/ those that the reset test and scripts/logic_figures.sh must fail on; tests/faults/ the circuit fault that signoff plants ([[fault]]) |
| signoff/ | the sign-off configuration, the locked limits (copied), the pending list |
| doc/ | block interfaces, design review table |
| notes/ | design failures met, each with its cause and fix |

