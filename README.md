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
clone beside ../shared with an empty HOME, on 2026-12-19 at commit 0a0410a, whose `signoff run
signoff/knotrow.toml` ended SIGNOFF OPEN: the 18 rows that are built passed, and the 11 that are not stand on
signoff/pending. The rows that the specification holds on an extracted
column are met on the schematic only, until the column is drawn.

| row (specification) | limit | figure | corners | from |
|---|---|---|---|---|
| wakeup_latency: pd falling to a valid 2-row response, 200 MHz | at most 200 ns | 107.8 ns (107.68 to 107.77) | all five, 2 samples each | wakeup, schematic |
| function_corners: wrong response, valid or ready, or a repeat that differs | 0 | 0 | all five, 2 samples each | wakeup, schematic |
| rows_equal_corners: columns unequal after the shorting step | 0 | 0 | all five, 2 samples each | wakeup, schematic |
| energy_per_bit: header supply, pd falling to valid, over 16 bits | at most 1.1 pJ | 0.80 pJ (0.802 and 0.805) | tt, 2 samples | wakeup, schematic |
| sleep_current: header and all it feeds, vddv from 0 V, clock stopped | at most 50 nA | 11.65 nA | ff_hot | sleep, schematic |
| controller_leakage (reported) | none | 4.1 uA (611 kit cells) | ff_hot | sleep, schematic |
| function_typical: the challenge set's answers, valid, ready | 0 | 0 | tt, 2 samples | challenge, schematic |
| rows_equal_typical | 0 | 0 | tt, 2 samples | challenge, schematic |
| powerup_independent: bits that move with the array's earlier state | 0 | 0 | tt, 2 samples | challenge, schematic |
| order_independent: (3,8) against (8,3) | 0 | 0 | tt, 2 samples | challenge, schematic |
| write_read: both backgrounds on all 256 cells, every sense output probed | 0 | 0 (sense outputs within 26 mV of their rail) | all five | memtest, schematic |
| logic_reset: controller outputs unknown after reset | 0 | 0 (RTL and netlist) | none (Icarus) | logic |
| inter_instance_hd, rows_equal_mismatch, flips_low_cold, flips_high_hot | see limits | not built: pending | | |
| model_agreement, logic_bench, flow_* | see limits | not built: pending | | |

The project's own rows, from the same run:

| row | limit | figure | corners | from |
|---|---|---|---|---|
| pair_resolves: two shorted cells (mismatch) left unequal | 0 | 0; resolved 0.36 to 0.86 ns into the 7.5 ns pulse | all five, 2 samples each | pair, schematic |
| pair_resolve_margin | at least 0.5 ns | 6.63 ns (fs_hot) | all five, 2 samples each | pair, schematic |
| pair_balanced_resolves: the pair 35 nV either side of its balance point left unequal | 0 | 0 | all five, nominal | pair_balanced, schematic |
| pair_balanced_decided: balance found, opposite signs give opposite rows | 0 | 0 | all five, nominal | pair_balanced, schematic |
| pair_balanced_margin: pulse left once that pair is 80 % of the supply apart | at least 0.5 ns | 3.85 ns (fs_hot; resolved 3.67 ns after the wordline rose) | all five, nominal | pair_balanced, schematic |
| written_typical: challenged cells not holding the background before the first short | 0 | 0 | tt, 2 samples | challenge, schematic |
| written_corners: the same for the wake-up challenge | 0 | 0 | all five, 2 samples each | wakeup, schematic |

Other figures of the same runs: vddv reaches 95 % 6.8 to 7.0 ns after sleep falls at tt (9.7 to 10.1 ns at ss_cold,
5.5 to 5.6 ns at ff_hot); vddv droop at the shorting pulse and at sense 3.3 to 4.7 %; every answer's cells split by at
least 1.07 V; every step's rows within 0.13 mV of each other; energy 0.66 to 0.97 pJ per bit over the corners.
pair_balanced: the pair near balance resolves in 1.49 (ff_hot), 2.10 (tt), 2.45 (sf_hot), 3.42 (ss_cold) and
3.67 ns (fs_hot); regeneration time constant 66 to 190 ps; the column's own balance point sits 14 to 250 uV off on
one access threshold, under 1 % of its sigma. Block benches (run by hand, not in CI): precharge restores both lines in
0.95 ns at ss_cold; the write driver flips a cell 0.16 ns after the wordline at ss_cold; the sense amplifier decided
36 of 36 mismatch runs right at 100 mV (sigma of offset 9 to 13 mV); the decoder's port A and port B reach one row
within 0.21 ps. With the controller patched to write every row with the background alone
(tests/planted/wd_no_row_parity.patch), the wakeup bench at tt, run once by hand in an earlier run, gave write_errors
32 and errors 32 in both samples, rows_equal 0.

The energy reads 8 % above the earlier 0.74 pJ: the full-macro decks used to start with the header on at the
operating point, so vddv stood at 0.19 V before the wake-up (notes/asleep-header-on-at-start.md). With that fixed
alone and with every other change of this run, the same seeds give the same wake times, cell splits, vddv ramp and
droop, response bits and counts, and energy within 0.003 % (notes/macro-bench-cpu.md).

The full-macro benches run the controller's synthesised netlist in Icarus (d_cosim) behind kit-cell pins: with the
controller as transistors they cost 11.6 s of CPU per simulated ns (notes/controller-transistor-cpu.md). The sleep
bench runs every device, the controller's 611 cells included.

Time of that CI run on 8 cores: 36.8 minutes wall, 215.6 core-minutes of CPU (the children's user and system time,
which .ci/run prints); `signoff run` took 36 min 40 s of it, the build and `make test` under 10 s. Each run's wall
time, with up to eight runs sharing the cores (one core a run, so the sums are core-minutes):

| bench | runs | minutes a run | core-minutes |
|---|---|---|---|
| memtest | 5 | 22.2 to 25.1 | 118.1 |
| wakeup | 10 | 5.7 to 6.5 | 60.8 |
| challenge | 2 | 19.2 to 19.7 | 38.9 |
| pair_balanced | 5 | 1.0 to 1.4 | 5.7 |
| sleep | 1 | 2.0 | 2.0 |
| pair, logic | 10, 1 | under 0.1 | under 1 |

Against the run before (88.5 minutes wall, about 550 core-minutes) this is 2.4 times less wall time and 2.5 times
less CPU, but it misses the aims of 20 minutes wall, 120 core-minutes and 10 minutes a run: memtest and challenge
runs take about 20 minutes each. What is left is device evaluation (notes/macro-bench-cpu.md): about 2,950 PSP
instances, each with its own model card, at 51 to 67 Newton iterations per simulated ns; the operating point is now
5 to 20 s a run. The transient step limit stays at 100 ps: every larger limit over the array's power-up stopped
with 'timestep too small', and a larger one outside it saved only 15 %. On a 2-core machine the same work would
take about 110 minutes.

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
  at every corner: one more selftest would add 330 ns, about 18 minutes, to each challenge run.
- The shorted-pair bench (pair) is a transient from the complementary state, with mismatch, not a DC sweep: a DC
  solution cannot tell a stable equilibrium from an unstable one.
- memtest runs on nominal devices (its row has no samples), so its deck starts one node of each latch 50 mV up;
  without the tilt ngspice stopped with 'timestep too small' while 256 symmetric cells powered up
  (notes/array-op-convergence.md).
- The other full-macro decks hold only vddv at 0 V for the operating point; the unpowered array sits at 0 V by
  itself and powers up into the state its mismatch gives.
- The sleep bench lets its time step grow to 1 ns once its clock has stopped (25 ns); its figures agreed with the
  100 ps run to 0.01 % (notes/macro-bench-cpu.md).
- signoff/knotrow.toml lists leaf cells only; the decks .include the column, array, core and macro from cells/.
- The transient runs at reltol 1e-3 with gear and the KLU solver (notes/reltol.md, notes/macro-bench-cpu.md).

## Use

    make ctrl test          # synthesise the controller, build its netlists, run the project's tests
    signoff run signoff/knotrow.toml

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
| benches/ | ngspice decks; make_decks.py writes challenge, wakeup and memtest from knotrow_plan.py; knotrow_measure.py turns their levels into figures, pair_measure.py the pair_balanced waveforms |
| tests/ | unit tests of the scripts, controller benches in Icarus, the bench plan against the RTL; tests/planted/ holds deliberate test bugs that the controller bench must catch, tests/planted/logic_figures/ those that the reset test and scripts/logic_figures.sh must fail on |
| signoff/ | the sign-off configuration, the locked limits (copied), the pending list |
| doc/ | block interfaces, design review table |
| notes/ | design failures met, each with its cause and fix |
