# knotrow: results and their history

The record of the runs behind each block and decision, kept from README.md as each step landed: the before and
after tables of earlier steps, the figures of each drawn block's sign-off, the statistics, the timed model's and
the attack bench's runs, and the CI's CPU. Each figure names the run that made it and its netlist; the latest CI
run's per-row table is in README.md (Results).

## The drawn core: before and after

Before and after the drawn core, on the same seeds (values.csv of each run). Before: the CI run of f4bdaf0, on the
column's extraction 16 times with the other blocks' schematics. After: the CI run of cba53e3, on the drawn array's and
power switches' extractions with the decoder's, sense timer's and buffers' schematics. Every row is a transistor figure
on those netlists, except the two model rows (the timed model against those transistors):

| figure | before: CI run of f4bdaf0 | after: CI run of cba53e3 |
|---|---|---|
| wake-up, power-down to a valid response, five corners (wakeup_latency) | 80.07 to 80.1 ns | 80.07 to 85.07 ns |
| energy a response bit, tt (energy_per_bit) | 0.7198 to 0.721 pJ | 0.7527 to 0.7553 pJ |
| the whole macro asleep, ff_hot (macro_asleep) | 33.6 nA | 33.33 nA |
| inter-instance HD, hd, 16 seeds (inter_instance_hd) | 49.85 % | 48.68 % |
| first-risen share, hd (first_risen_share) | 52.81 % | 51.78 % |
| the model against the transistors, hd (model_statistics_agree) | 96.46 % | 96 % |
| the model's bits against the transistors', wakeup, five corners (model_bits_agree) | 95 to 96.88 % | 94.38 to 98.12 % |
| flips at 1.08 V -20 C, ber (flips_low_cold) | 4.688 % | 7.031 % |
| flips at 1.32 V 85 C, ber (flips_high_hot) | 3.906 % | 3.125 % |
| reversed-sequence HD in mode 1, sequence (stretch) (reversed_sequence_hd) | 17.97 % | 17.97 % |
| ones, hd, 32 instances | 48.7 % | 48.2 % |
| columns 0 and 15, ones (scripts/bit_bias.py) | 48.0 and 47.7 % | 48.0 and 45.7 % |
| neighbouring columns agreeing, hd | 49.2 % | 48.1 % |
| the worst position (bit_bias) | bit 6 (short 0, column 6) 25.0 % of 32 bits (sigma of an unbiased bit's share 8.8 %) | bit 2 (short 0, column 2) 71.9 % of 32 bits (sigma of an unbiased bit's share 8.8 %) |
| the worst column (bit_bias) | 3 41.8 % of 256 bits (sigma 3.1 %) | 1 44.9 % of 256 bits (sigma 3.1 %) |

## The sleep-current change (CI run of 6ce7271)

Earlier, with the column drawn alone and every bench simulating its extraction inside the schematic array, decoder,
header and controller, the CI run of 6ce7271 (a fresh clone beside ../shared with an empty HOME, 8 cores,
2026-12-21): the sleep-current change (the
controller's wake part behind its own switch on pd, a hand-drawn always-on edge with no kit cell, response and valid
cleared at pd, the clock stopped at its first inverter; doc/controller_split.md, reviewed in doc/design_review.rst):
- `signoff run signoff/knotrow.toml` ended SIGNOFF OPEN: 44 of its 46 rows passed, the three new ones (the whole
  macro asleep: macro_asleep, macro_asleep_clocked, macro_asleep_clock_high, at most 50 nA) among them, and the 35 nA
  aim (macro_asleep_aim, a stretch row, printed) was met; the two that failed, pair_balanced_decided (at ss_cold and sf_hot, as before) and
  read_settle (2.13 to 2.53 ns at the 1.08 V corners against 2.0 ns), stand on signoff/pending. The three planted
  faults were caught.
- `signoff run signoff/knotrow_column.toml` ended SIGNOFF PASS.
- `make test`: 57 tests passed.

## Asleep: the whole macro before and after the sleep-current change

| figure (sleep bench, ff_hot, all transistors, extracted column) | before (CI run of 401e6a4) | after (CI run of 6ce7271) |
|---|---|---|
| the header and all it feeds, from vdd (sleep_current, limit 50 nA) | 11.63 nA | 11.62 nA |
| the controller, from vddc (controller_leakage, reported) | 885.7 nA | 21.98 nA |
| the whole macro, clock stopped low (macro_asleep, limit 50 nA, aim 35) | 897.3 nA (the sum of the two) | 33.60 nA |
| the whole macro, clock running at 200 MHz (macro_asleep_clocked, limit 50 nA) | not simulated; 26 kit flops clocked at about 3.8 uA each, on the order of 100 uA | 33.78 nA (0.18 nA above stopped) |
| the whole macro, clock stopped high (macro_asleep_clock_high, limit 50 nA) | not simulated | 33.47 nA |

Each row's bench and view are those of the per-corner table below (the sleep bench: all transistors, the column
extracted). Of the 33.6 nA (block by block in a scratch run at ff_hot): the header 11.6, the logic switch with its driver 15.4,
the wake switch 2.8, the edge's gates 0.26 to 0.57 each. Every locked row, before and after on the same seeds (a cell
with one value is the same in both runs; "-" a row that did not exist before):

| row | unit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| function_typical |  | 0 |  |  |  |  |
| powerup_independent |  | 0 |  |  |  |  |
| order_independent |  | 0 |  |  |  |  |
| function_corners |  | 0 | 0 | 0 | 0 | 0 |
| wakeup_latency | ns | 80.096 to 80.097 / 80.07 to 80.10 | 80.093 to 80.094 / 80.09 to 80.10 | 80.1006 to 80.1009 / 80.091 to 80.093 | 80.100 to 80.102 / 80.0967 to 80.0968 | 80.0955 to 80.0961 / 80.07 to 80.09 |
| sleep_current | nA |  |  | 11.63 / 11.62 |  |  |
| controller_leakage | nA |  |  | 885.7 / 21.98 |  |  |
| energy_per_bit | pJ | 0.7219 to 0.7225 / 0.7198 to 0.7210 |  |  |  |  |
| write_read |  | 0 | 0 | 0 | 0 | 0 |
| inter_instance_hd | % | 49.85 (mean of 16) |  |  |  |  |
| flips_low_cold | % | 4.688 (mean of 16) |  |  |  |  |
| flips_high_hot | % | 3.906 (mean of 16) |  |  |  |  |
| flips_low_cold_stretch | % | 4.688 (mean of 16) |  |  |  |  |
| flips_high_hot_stretch | % | 3.906 (mean of 16) |  |  |  |  |
| reversed_sequence_hd | % | 17.97 (mean of 16) |  |  |  |  |
| model_agreement | % | 0.1805 to 0.1825 / 0.1818 to 0.2119 | 0.3732 to 0.3848 / 0.3803 to 0.3858 | 0.08499 to 0.08663 / 0.09692 to 0.09855 | 0.2424 to 0.2495 / 0.2499 to 0.2551 | 0.2678 to 0.2695 / 0.2794 to 0.2976 |
| logic_bench |  | 0 |  |  |  |  |
| logic_reset |  | 0 |  |  |  |  |
| flow_setup_slow | ns | 0.0838 / 0.0753 |  |  |  |  |
| flow_hold_slow | ns | 0.1914 / 0.2314 |  |  |  |  |
| flow_setup_fast | ns | 0.5598 / 0.4475 |  |  |  |  |
| flow_hold_fast | ns | 0.0477 / 0.0522 |  |  |  |  |
| flow_violations |  | 0 |  |  |  |  |
| wake_count_covers_ramp |  | 0 | 0 | 0 | 0 | 0 |
| model_wakeup_latency | ns | 80.24 | 80.39 | 80.17 | 80.3 | 80.31 |
| model_bits_agree | % | 95.62 (mean of 2) | 96.88 (mean of 2) | 95 (mean of 2) | 95.62 (mean of 2) | 95.62 (mean of 2) |
| macro_asleep | nA |  |  | - / 33.6 |  |  |
| macro_asleep_clocked | nA |  |  | - / 33.78 |  |  |
| macro_asleep_clock_high | nA |  |  | - / 33.47 |  |  |
| macro_asleep_aim | nA |  |  | - / 33.78 |  |  |
| gated_controls_ramp | V |  | 0.005052 / 0.005467 | 0.005685 / 0.005997 |  |  |
| gated_controls_decay | V |  | 0.0001516 / 0.0002554 | 0.0003107 / 0.0003314 |  |  |
| wordline_ramp_lift | V |  | 0.06298 / 0.05994 | 0.06791 / 0.08428 |  |  |
| pair_resolves |  | 0 | 0 | 0 | 0 | 0 |
| pair_resolve_margin | ns | 6.424 to 6.640 | 5.986 to 6.197 | 6.626 to 6.785 | 6.084 to 6.272 | 5.940 to 6.407 |
| pair_balanced_resolves |  | 0 | 0 | 0 | 0 | 0 |
| pair_balanced_decided |  | 0 | 1 | 0 | 1 | 0 |
| pair_balanced_margin | ns | 4.152 | 3.508 | 5.169 | 4.034 | 1.678 |
| read_split | mV | 219.0 to 230.9 / 205.9 to 218.2 | 176.6 to 180.2 / 169.8 to 174.2 | 251.2 to 268.8 / 235.9 to 255.1 | 164.6 to 172.3 / 155.8 to 163.8 | 223.8 to 233.1 / 213.1 to 223.5 |
| read_settle | ns | 1.532 to 1.541 / 1.558 to 1.568 | 2.458 to 2.467 / 2.522 to 2.527 | 1.102 to 1.113 / 1.119 to 1.128 | 2.080 to 2.092 / 2.126 to 2.139 | 2.097 to 2.102 / 2.136 to 2.149 |
| read_right |  | 0 | 0 | 0 | 0 | 0 |
| written_typical |  | 0 |  |  |  |  |
| written_corners |  | 0 | 0 | 0 | 0 | 0 |
| wakeup_margin | ns | 22.60 to 22.77 / 22.50 to 22.66 | 20.09 to 20.53 / 19.90 to 20.32 | 23.48 to 23.57 / 23.41 to 23.50 | 20.96 to 21.26 / 20.80 to 21.12 | 21.11 to 21.34 / 21.00 to 21.22 |
| first_risen_share | % | 52.81 (mean of 16) |  |  |  |  |
| model_statistics_agree | % | 96.46 (mean of 16) |  |  |  |  |
| ber_rows_equal |  | 0 |  |  |  |  |
| sequence_rows_equal |  | 0 |  |  |  |  |

The statistics, the model's bits and its wake-up are the same to the last digit (the core and its mismatch draws
did not move); wakeup_latency keeps its cycle (within 0.03 ns); energy_per_bit 0.720 pJ (0.722); read_split and
read_settle moved with the routed launch of the new kit-cell block (benches/controller_launch.inc): the split at the
fire 155.8 mV at the least (164.6), against 78; read_settle 2.53 ns at ss_cold (2.47), still on signoff/pending.
The wake count's margin over both rails, from make rail-ramps by hand (notes/rail-ramps.md): at least 7.38 ns (vddv)
and 8.56 ns (vddl) at the five corners, 7.02 and 6.07 ns at ss, 1.08 V, 85 C (1.57 ns for vddl before), against
the 2 ns asked; the wake part's clear released 0.72 to 1.41 ns after pd.

Before it, the CI runs of 0949b33 and of 401e6a4: the read's order by construction (the sense timer at the last of
saen, wl_en, preb and eqb; notes/read-order.md) with read_split on the core behind its header and each control at its
routed arrival, the timed model's and the RTL's refusals (notes/model-hostile-cases.md), the sequence bench in CI at
chal_mode 1 alone and the full-macro decks 10 ns shorter (CPU, below); SIGNOFF OPEN with 41 of 43 rows (the same two
on pending), the column SIGNOFF PASS, 57 tests passed. Against the run of 464be2f: the statistics and the model's bit
agreement moved with the core's sense timer (its devices change the mismatch draws after it, and wl_en's load):
inter_instance_hd 49.85 % (48.83), flips_low_cold 4.688 % (4.297), reversed_sequence_hd 17.97 % (17.58),
first_risen_share 52.81 % (52.1), model_statistics_agree 96.46 % (96.58), model_bits_agree 95.62 % at tt (96.25);
energy_per_bit 0.722 pJ (0.724); the flow's slacks with the SDC's new loads 0.0838 and 0.5598 ns setup (0.0713,
0.5578); read_split and read_settle are the rebuilt bench's.

Before them, the CI run of 464be2f, with the sequence mode chal_mode and the
attack bench (below: Statistics, Attack bench), and the CI run of 27727f2 after it (the final code: this table's
views named by scripts/plots.py, docs), which gave every row's value the same; before them the CI run of d0e502e,
with the timed model's step (The timed model a chip can take in, below):
- `signoff run signoff/knotrow.toml` (the macro, kind models) ended SIGNOFF OPEN: 42 of its 43 rows passed; the one
  that failed, pair_balanced_decided (at ss_cold and sf_hot), stands on signoff/pending. The three planted faults
  were caught.
- `signoff run signoff/knotrow_column.toml` (the drawn column alone, kind analog) ended SIGNOFF PASS: DRC clean, LVS
  matched, every row met, the planted layout fault caught.
- `make test`: 52 tests passed in the run of 464be2f, 53 in that of 27727f2 (scripts/plots.py's view of a row
  added), the hostile bench and the Liberty view's read-back among them.
Every figure in these pages is from chal_mode 0, the specification's scheme, except the sequence bench's mode-1
figures, named as such: the stretch row reversed_sequence_hd is read in chal_mode 1, mode 0's figure beside it
(design review S6). In the run of 464be2f every statistics figure (hd, ber, sequence in mode 0, model_bits_agree,
model_statistics_agree), every challenge and memtest figure, and pair, pair_balanced and read_split came out as in the
CI run of 4d578ba to the printed digit; the controller's extra two flops (chal_mode and the held write flag) moved
wakeup_latency by at most 2.7 ps, energy_per_bit by at most 0.001 %, wakeup_margin by at most 9 ps,
model_agreement by at most 0.010 percentage points,
controller_leakage from 885.73 to 885.69 nA, gated_controls_ramp from 4.57 to 4.93 mV at ff_hot and
wordline_ramp_lift from 63.6 to 67.8 mV there (limits 50 and 200 mV), and the flow's setup slack at slow from
0.0928 to 0.0713 ns. Every transistor figure of the run of d0e502e is the same, to the printed digit, as in the CI
run of 6c93875 before the model's step (the controller's netlist is the same); the tables below name older runs where their figures have not
moved since. Before: the CI run of 293777c (every bench, memtest still on the full macro) and the CI run of f893f0e
(memtest on the core; every other bench's deck the same, and every row's figure the same as in the first, to the
printed digit); the CI run of 27e0d45, with column_rw moved to a make target, gave the same figures again, and so did
the CI run of 24469d3, with memtest's and the challenge deck's step control (CPU, below).

The controller's timing changed in these runs (doc/controller_timing.md, reviewed first: doc/design_review.rst T1 to
T5): the wake count from 8 cycles to 3, the read from 3 cycles to 2 with the sense amplifiers fired by the core's
sense timer (cells/knotrow_sense_timer.spice) once the bitlines are split, writes and shorts as before. "before" is
the CI run of 2be5509 (the old timing, the same seeds); "after" the runs above. Since them the header's decap went
from 4 to 1.5 pF (notes/decap-sizing.md): in the CI run of 58f4fc3 the rows it moves (wakeup_latency, energy_per_bit,
sleep_current, model_agreement, model_bits_agree, wakeup_margin, pair_resolve_margin and the wake count's margin)
give its figures, the 4 pF ones beside them; every other figure came out the same to the printed digit. The energy
step after it (the wordline keepers off once awake, the bitlines redrawn, the decap at 1.0 pF, the control buffers
resized, the array's controls isolated on vddc) is in Energy with margin below, with every figure it moved, from the
CI run of c10cc48; the tables here keep the figures from before it.

Every row of the macro's configuration in the CI run of 6ce7271, per corner (the two samples' range where a row
has samples), with the bench and the view its figure comes from: "extracted column" the transistor benches with
the drawn column's extraction inside the schematic array, decoder, header and controller; "transistors,
schematic" a bench with no drawn block; "model" the timed model (against that bench's transistors, or alone);
"logic simulation" Icarus or the flow. The tables after it hold the before and after of earlier steps.

<!-- generated by scripts/plots.py --table from build/signoff/ci_6ce7271/knotrow of the CI run of commit 6ce7271; do not edit -->
| row | limit | unit | tt | ss_cold | ff_hot | sf_hot | fs_hot | bench, view | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| rows_equal_typical | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| powerup_independent | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| order_independent | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| function_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, extracted column | met |
| rows_equal_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, extracted column | met |
| wakeup_latency | at most 200 | ns | 80.07 to 80.10 | 80.09 to 80.10 | 80.091 to 80.093 | 80.0967 to 80.0968 | 80.07 to 80.09 | wakeup, extracted column | met |
| sleep_current | at most 50 | nA |  |  | 11.62 |  |  | sleep, extracted column | met |
| controller_leakage | none (printed) | nA |  |  | 21.98 |  |  | sleep, extracted column | measured (stretch) |
| energy_per_bit | at most 1.1 | pJ | 0.7198 to 0.7210 |  |  |  |  | wakeup, extracted column | met |
| write_read | at most 0 |  | 0 | 0 | 0 | 0 | 0 | memtest, extracted column | met |
| inter_instance_hd | 42 to 58 | % | 49.85 (mean of 16) |  |  |  |  | hd, extracted column | met |
| rows_equal_mismatch | at most 0 |  | 0 |  |  |  |  | hd, extracted column | met |
| flips_low_cold | at most 15 | % | 4.688 (mean of 16) |  |  |  |  | ber, extracted column | met |
| flips_high_hot | at most 15 | % | 3.906 (mean of 16) |  |  |  |  | ber, extracted column | met |
| flips_low_cold_stretch | at most 8 (stretch) | % | 4.688 (mean of 16) |  |  |  |  | ber, extracted column | met (stretch) |
| flips_high_hot_stretch | at most 8 (stretch) | % | 3.906 (mean of 16) |  |  |  |  | ber, extracted column | met (stretch) |
| reversed_sequence_hd | at least 20 (stretch) | % | 17.97 (mean of 16) |  |  |  |  | sequence, extracted column | missed (stretch) |
| model_agreement | at most 10 | % | 0.1818 to 0.2119 | 0.3803 to 0.3858 | 0.09692 to 0.09855 | 0.2499 to 0.2551 | 0.2794 to 0.2976 | wakeup, model against the extracted column | met |
| logic_bench | at most 0 |  | 0 |  |  |  |  | logic, logic simulation, no transistors | met |
| logic_reset | at most 0 |  | 0 |  |  |  |  | logic, logic simulation, no transistors | met |
| flow_setup_slow | at least 0 | ns | 0.0753 |  |  |  |  | flow, logic simulation, no transistors | met |
| flow_hold_slow | at least 0 | ns | 0.2314 |  |  |  |  | flow, logic simulation, no transistors | met |
| flow_setup_fast | at least 0 | ns | 0.4475 |  |  |  |  | flow, logic simulation, no transistors | met |
| flow_hold_fast | at least 0 | ns | 0.0522 |  |  |  |  | flow, logic simulation, no transistors | met |
| flow_violations | at most 0 |  | 0 |  |  |  |  | flow, logic simulation, no transistors | met |
| wake_count_covers_ramp | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wake_count, model, its timing from block decks on the extracted column | met |
| model_wakeup_latency | at most 200 | ns | 80.24 | 80.39 | 80.17 | 80.3 | 80.31 | wake_count, model, its timing from block decks on the extracted column | met |
| model_bits_agree | at least 95 | % | 95.62 (mean of 2) | 96.88 (mean of 2) | 95 (mean of 2) | 95.62 (mean of 2) | 95.62 (mean of 2) | wakeup, model against the extracted column | met |
| macro_asleep | at most 50 | nA |  |  | 33.6 |  |  | sleep, extracted column | met |
| macro_asleep_clocked | at most 50 | nA |  |  | 33.78 |  |  | sleep, extracted column | met |
| macro_asleep_clock_high | at most 50 | nA |  |  | 33.47 |  |  | sleep, extracted column | met |
| macro_asleep_aim | at most 35 (stretch) | nA |  |  | 33.78 |  |  | sleep, extracted column | met (stretch) |
| gated_controls_ramp | at most 0.05 | V |  | 0.005467 | 0.005997 |  |  | gated_outputs, transistors, schematic | met |
| gated_controls_decay | at most 0.05 | V |  | 0.0002554 | 0.0003314 |  |  | gated_outputs, transistors, schematic | met |
| wordline_ramp_lift | at most 0.2 | V |  | 0.05994 | 0.08428 |  |  | gated_outputs, transistors, schematic | met |
| pair_resolves | at most 0 |  | 0 | 0 | 0 | 0 | 0 | pair, extracted column | met |
| pair_resolve_margin | at least 0.5 | ns | 6.424 to 6.640 | 5.986 to 6.197 | 6.626 to 6.785 | 6.084 to 6.272 | 5.940 to 6.407 | pair, extracted column | met |
| pair_balanced_resolves | at most 0 |  | 0 | 0 | 0 | 0 | 0 | pair_balanced, extracted column | met |
| pair_balanced_decided | at most 0 |  | 0 | 1 | 0 | 1 | 0 | pair_balanced, extracted column | missed |
| pair_balanced_margin | at least 0.5 | ns | 4.152 | 3.508 | 5.169 | 4.034 | 1.678 | pair_balanced, extracted column | met |
| read_split | at least 78 | mV | 205.9 to 218.2 | 169.8 to 174.2 | 235.9 to 255.1 | 155.8 to 163.8 | 213.1 to 223.5 | read_split, extracted column | met |
| read_settle | at most 2 | ns | 1.558 to 1.568 | 2.522 to 2.527 | 1.119 to 1.128 | 2.126 to 2.139 | 2.136 to 2.149 | read_split, extracted column | missed |
| read_right | at most 0 |  | 0 | 0 | 0 | 0 | 0 | read_split, extracted column | met |
| written_typical | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| written_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, extracted column | met |
| wakeup_margin | at least 10 | ns | 22.50 to 22.66 | 19.90 to 20.32 | 23.41 to 23.50 | 20.80 to 21.12 | 21.00 to 21.22 | wakeup, extracted column | met |
| first_risen_share | 45 to 55 | % | 52.81 (mean of 16) |  |  |  |  | hd, extracted column | met |
| model_statistics_agree | at least 95 | % | 96.46 (mean of 16) |  |  |  |  | hd, model against the extracted column | met |
| ber_rows_equal | at most 0 |  | 0 |  |  |  |  | ber, extracted column | met |
| sequence_rows_equal | at most 0 |  | 0 |  |  |  |  | sequence, extracted column | met |

"extracted" marks a figure from the extracted column; "schematic" one with no drawn block in it (the logic, the
flow); "model" one of the timed SystemVerilog model (model/knotrow_macro.sv), its parameters from the same
bench's block decks and transistor run at the same corner and sample. The statistics rows (hd, flips), which the
specification holds on the schematic, ran on the extracted column too: the configuration gives the column one
netlist for every bench (signoff's summary reads 'on the schematic' all the same: signoff/pending,
summary_netlist_label).

| row (specification) | limit | before | after | corners | from |
|---|---|---|---|---|---|
| wakeup_latency: pd falling to a valid 2-row response, 200 MHz | at most 200 ns | 110.08 to 110.11 ns | 80.08 to 80.12 ns (80.06 to 80.11 with 4 pF) | all five, 2 samples each | wakeup, extracted |
| function_corners: wrong response, valid or ready, or a repeat that differs | 0 | 0 | 0 | all five, 2 samples each | wakeup, extracted |
| rows_equal_corners: columns unequal after the shorting step | 0 | 0 | 0 | all five, 2 samples each | wakeup, extracted |
| energy_per_bit: header supply over 16 bits, pd falling to valid (to the capture edge before, design review D10) | at most 1.1 pJ | 1.065 and 1.068 pJ | 0.852 and 0.853 pJ (1.071 and 1.075 with 4 pF) | tt, 2 samples | wakeup, extracted |
| sleep_current: header and all it feeds, vddv from 0 V, clock stopped | at most 50 nA | 11.66 nA | 11.64 nA (11.66 with 4 pF) | ff_hot | sleep, extracted |
| controller_leakage (reported): the controller's always-on part and the logic switch, from vddc | none | 832.6 nA | 839.1 nA | ff_hot | sleep, extracted |
| function_typical: the challenge set's answers, valid, ready | 0 | 0 | 0 | tt, 2 samples | challenge, extracted |
| rows_equal_typical | 0 | 0 | 0 | tt, 2 samples | challenge, extracted |
| powerup_independent: bits that move with the array's earlier state | 0 | 0 | 0 | tt, 2 samples | challenge, extracted |
| order_independent: (3,8) against (8,3) | 0 | 0 | 0 | tt, 2 samples | challenge, extracted |
| write_read: both backgrounds on all 256 cells, every sense output probed | 0 | 0 (full macro) | 0 on the full macro (293777c) and on the core (f893f0e); sense outputs within 31.2 mV of their rails | all five | memtest, extracted |
| inter_instance_hd: mean over 16 seeds, 128 bits from eight pairs, two instances a seed | 42 to 58 % | 50.54 % | 50.34 % | tt, 16 seeds | hd, extracted |
| rows_equal_mismatch: columns unequal after a step, 16 seeds | 0 | 0 | 0 | tt, 16 seeds | hd, extracted |
| flips_low_cold: against the golden at 1.2 V, 27 C; mean of 16 seeds | at most 15 % | 4.10 % (two pairs) | 4.69 % (one pair) | tt, 16 seeds | ber, extracted |
| flips_high_hot: the same at 1.32 V, 85 C | at most 15 % | 4.30 % (two pairs) | 2.34 % (one pair) | tt, 16 seeds | ber, extracted |
| flips_low_cold_stretch, flips_high_hot_stretch (printed) | at most 8 % | 4.10 and 4.30 % | 4.69 and 2.34 % | tt, 16 seeds | ber, extracted |
| reversed_sequence_hd (stretch, printed): (a,b,c) against (c,b,a), read in chal_mode 1 | at least 20 % | 0 % (mode 0) | 17.58 % in mode 1 (6.25 to 25 % a seed; CI run of 464be2f); mode 0 0 % (by the scheme's logic: below) | tt, 16 seeds | sequence, extracted |
| model_agreement: the model's wake-up latency against the transistors' in the same run | at most 10 % | 0.07 to 0.28 % | 0.08 (ff_hot) to 0.37 % (ss_cold) | all five, 2 samples each | wakeup, model against extracted |
| logic_bench: mismatches of the self-checking bench around the model | 0 | 0 | 0 | none (Icarus) | logic, model |
| logic_reset: controller outputs unknown after reset | 0 | 0 | 0 (RTL and netlist) | none (Icarus) | logic, schematic |
| flow_setup_slow, flow_hold_slow: worst slack at the slow corner, 5 % derate, 200 MHz, routed | at least 0 | 0.102 ns, 0.166 ns | 0.074 ns, 0.168 ns | slow (the flow's) | flow, schematic |
| flow_setup_fast, flow_hold_fast: the same at the fast corner | at least 0 | 0.569 ns, 0.042 ns | 0.559 ns, 0.046 ns | fast (the flow's) | flow, schematic |
| flow_violations: detailed-route violations and unrouted nets | 0 | 0 | 0 | | flow, schematic |
| column_function (signoff/knotrow_column.toml): each background written into two opposite-parity rows, shorted, the final row read | 0 | 0 | 0 | all five, 2 samples each | column, extracted |

The flips: in CI the ber bench now shorts one pair, (3, 8), at each condition (16 bits a seed, one response; the
second pair, (12, 5), runs with the repeat and the numerical floor in `make statistics-evidence`), so the two rows'
figures before and after count different bits; the runs before were not kept, so the (3, 8) bits of the two runs
were not compared. The hd figure moved by 0.2 points with the core's netlist (the sense timer's devices in every core,
idle in a short; the short's timing is unchanged): which bits moved was not counted, for the same reason.

The project's own rows, from the same runs (before: the CI run of 2be5509):

| row | limit | before | after | corners | from |
|---|---|---|---|---|---|
| pair_resolves: rows 3 and 8 of the real column, vddv from the header, a driver per row, left unequal | 0 | 0 | 0 | all five, 2 samples each | pair, extracted |
| pair_resolve_margin | at least 0.5 ns | 5.83 ns (ss_cold) | 6.01 ns (ss_cold; 6.03 with 4 pF) | all five, 2 samples each | pair, extracted |
| pair_balanced_resolves: the pair 35 nV either side of its balance point left unequal | 0 | 0 | 0 | all five, nominal | pair_balanced, extracted |
| pair_balanced_decided: balance found, opposite signs give opposite rows | 0 | 1 at ss_cold and sf_hot | 1 at ss_cold and sf_hot, 0 elsewhere: unmet, pending | all five, nominal | pair_balanced, extracted |
| pair_balanced_margin: pulse left once that pair is 80 % of the supply apart | at least 0.5 ns | 1.08 ns (fs_hot) | 1.08 ns (fs_hot) | all five, nominal | pair_balanced, extracted |
| read_split: bitline split when the StrongARM's saen crosses half supply, the smallest of the reads | at least 78 mV (6 sigma of the offset) | 116.2 mV (ff_hot) to 327.8 mV (fs_hot), one column, every control at the edge, vddv on a source | 155.6 mV (sf_hot) to 255.6 mV, 32 column reads of the core behind its header, each control at its routed arrival, the sense timer at the last of saen, wl_en, preb and eqb (d19bb01; notes/read-order.md) | all five, 2 samples each | read_split, extracted |
| read_settle: the read's falling edge to the last sense output settled | at most 2.0 ns | 0.78 (ff_hot) to 1.49 ns (ss_cold), from saen's edge at the controller's pin | 1.10 (ff_hot) to 2.47 ns (ss_cold), from the edge at the controller's registers: missed at ss_cold, sf_hot and fs_hot, on signoff/pending (the SDC now takes 2.75 ns) | all five, 2 samples each | read_split, extracted |
| read_right: reads wrong at the capture edge | 0 | 0 | 0 | all five, 2 samples each | read_split, extracted |
| written_typical: challenged cells not holding the background before the first short | 0 | 0 | 0 | tt, 2 samples | challenge, extracted |
| written_corners: the same for the wake-up challenge | 0 | 0 | 0 | all five, 2 samples each | wakeup, extracted |
| wakeup_margin: first wordline less the latest of vddv and every bitline at 95 % | at least 10 ns | 41.8 ns (ss_cold) | 19.42 ns (ss_cold; 23.19 at ff_hot; 16.77 with 4 pF) | all five, 2 samples each | wakeup, extracted |
| wake_count_covers_ramp: wake-ups whose count ends before vddv is at 95 % | 0 | 0 | 0 (the count ends 7.1 ns after vddv at ss_cold, 10.5 at ff_hot; 4.4 and 8.9 with 4 pF) | all five, nominal | wake_count, model |
| model_wakeup_latency: pd falling to valid in the model | at most 200 ns | 110.17 to 110.39 ns | 80.17 (ff_hot) to 80.39 ns (ss_cold) | all five, nominal | wake_count, model |
| model_bits_agree: the model's bits equal to the transistors', 80 a sample (the wake-up challenge's 16 and four shorts on a core at the corner) | at least 95 % (mean of 2) | 81.25 to 87.5 % (16 bits a sample) | 96.25 % (tt), 96.88 % (ss_cold), 95.00 % (ff_hot), 96.25 % (sf_hot), 95.63 % (fs_hot), the pair-balance rule (d0e502e); 84.38 to 93.75 % on 16 bits a sample with the race rule | all five, 2 samples each | wakeup, model against extracted |
| model_statistics_agree: the same on the hd bench's 16 shorts a seed | at least 95 % (mean of 16) | 84.5 % | 96.58 % (94.14 to 97.66 % a seed; d0e502e), 84.45 % with the race rule | tt, 16 seeds | hd, model against extracted |
| first_risen_share: columns that took the first-risen row's data, mean of 16 seeds | 45 to 55 % | 52.3 % | 52.4 % | tt, 16 seeds | hd, extracted |
| ber_rows_equal, sequence_rows_equal | 0 | 0, 0 | 0, 0 | tt, 16 seeds | ber, sequence, extracted |

Planted faults, each run by signoff in a copy of the project at every corner of its row, all caught:
bitcell_pullup_logic_width (pair_resolves failed), wd_no_row_parity (logic_bench failed), header_tenth_width
(wake_count_covers_ramp failed: 1 at every corner; vddv was not at 95 % within the ramp deck) and, in the column's
configuration, column_wordline_via (LVS failed).

Evidence outside CI (benches/evidence/, make targets, run by hand on commit 293777c's netlists unless named; README
records them, failures too). Of the benches whose rows are evidence rather than limits, these stay in CI because
they fit its budget: pair (10 runs, 1.3 core-minutes), pair_balanced, wake_count, read_split and the hd bench's
model rows; these moved to make targets: the wordline-order benches (wordline_skew, wordline_skew_flips,
decoder_skew, the column's wordline_order), ber's repeat and floor (ber_floor), the reversed length-4 and length-5
challenges (sequence_long), the sequence bench's chal_mode-0 conditions (sequence_mode0) and column_rw (after the two runs above, in which it ran in CI: 14.6 core-minutes against
the column configuration's 15); the wakeup bench's ramp deck is gone (its figures come from its own transistor run),
the wake_count bench keeps its own.

| make target: bench | figure | result | corners | from |
|---|---|---|---|---|
| statistics-evidence: ber_floor | golden bits that move when the golden condition runs again (ber_draw_kept, design review A4) | 0 in every seed | tt, 16 seeds | extracted |
| statistics-evidence: ber_floor | the numerical floor: bits of two responses that move at half the step limit | 0.98 % (mean of 16) | tt, 16 seeds | extracted |
| statistics-evidence: sequence_mode0 | (0,1,2) against (2,1,0) and against (1,0,2) in chal_mode 0; each mode-1 answer against mode 0's | 0 %, 18.36 % and 38.48 % (its deck the CI run of 464be2f's sequence deck) | tt, 16 seeds | extracted |
| statistics-evidence: sequence_long | reversed length 4 (9,10,12,11), reversed length 5 (3,4,6,8,5) | 30.5 % and 39.1 % (30.5 and 39.1 before) | tt, 16 seeds | extracted |
| drive-study: sequence_drive | r and mode 1's reversed share on seven netlists: as drawn, the driver, the decoder's mismatch, the header's dip, a slower edge, a lower wordline, a wider cell (notes/sequence-drive-lever.md) | 20.1 % reversed as drawn; 17.0 to 21.9 % but for the slower edge, 25.3 % (5 of 8 seeds); the follower resolved no pair | tt, 8 seeds, on 53da8ec's netlists | extracted column, schematic decoder |
| statistics-window: ber_window | ber's cell levels with the fight's fine-step window to the wordlines' fall, against the CI run of 293777c's on the same seeds (design review D12) | 0 of 1,536 differ (16 seeds, three conditions, both rows of the short, 16 columns) | tt, 16 seeds | extracted |
| wordline-order: wordline_skew, decoder_skew, wordline_skew_flips | printed rows wordline_sensitivity, decoder_pair_skew_sigma, wordline_skew_flips | -1.11 (ss_cold) to -4.22 mV/ps (ff_hot); 1.14 to 2.16 ps; 0 to 25 %: as before | all five | extracted |
| wordline-order: wordline_order (column) | the drawn column's sensitivity over the schematic's | 51.7 to 53.0 % (as before) | all five, nominal | extracted and schematic |
| pair-noise: pair_noise | the shorted pair's noise at balance as sigma of XPG_Q's threshold, white over the decision window and flicker from 1 MHz (notes/pair-noise.md; an estimate from .noise at the metastable point, 7.8 core-minutes) | 0.159 mV (golden: 0.155 white, 0.038 flicker, window 0.761 ns), 0.040 mV (1.08 V -20 C), 0.667 mV (1.32 V 85 C) | tt at three conditions, nominal | extracted |
| read-split-extremes: read_split (on d19bb01: the sense timer at the last of saen, wl_en, preb and eqb; each control at its routed arrival, through the header) | rows read_split, read_settle, read_right at two conditions no CI corner has | ff, 1.32 V, -20 C: 245.0 and 264.3 mV, settled 1.02 and 1.03 ns, 0 wrong; ss, 1.08 V, 85 C: 166.6 and 171.5 mV, 2.53 and 2.53 ns (over read_settle's 2.0 ns, as at the 1.08 V corners in CI), 0 wrong (notes/read-order.md) | two conditions, 2 samples each | extracted |
| control-buffers: control_buffers (on 2a0ad18's netlists) | printed rows control_restore, control_write_low, control_challenge_energy: a full read swing within 10 mV of vddv, the written line below 10 %, the control buffers' energy in a 2-row challenge | 1.18 ns (ss_cold); 0.98 ns (ss_cold); 1.13 pJ at tt (1.44 with buf_8 on preb, buf_4 on eqb and wen; notes/control-buffer-sizing.md) | ss_cold, tt, nominal | extracted |

`make rail-ramps` (benches/rail_ramps.sp, the whole macro as transistors, nominal; commit e944f70, notes/rail-ramps.md):
vddv at 95 % 4.16 to 7.43 ns and vddl 6.70 to 11.17 ns after sleep falls at the five corners, 7.88 and 13.50 ns at ss,
1.08 V, 85 C; the controller's wake count covers vddl by 3.90 ns or more there, by 1.57 ns at ss, 1.08 V, 85 C.

The drawn column's own rows (signoff/knotrow_column.toml), from the same runs:

| row | limit | figure | corners | from |
|---|---|---|---|---|
| DRC (the kit's KLayout deck) and LVS (Magic, netgen) | clean, matched | no violation; 142 devices and 24 ports match | | layout |
| bitline_cap_match: 100 \|C(bl) - C(blb)\| / mean | at most 1 % | 0.599 % (bl 17.56 fF, blb 17.67 fF), since the bitlines' redraw (CI run of c10cc48); 0.088 % (22.03, 22.05 fF) before | one extraction | column_caps, extracted |
| column_write_read: every cell of the column written and read with mismatch, both backgrounds (in both runs above; since, `make column-rw`) | 0 | 0 | all five, 2 samples each | column_rw, extracted |

Other figures of the same runs (extracted column; with 1.5 pF of decap, the CI run of 58f4fc3; the energy step's
figures, with 1.0 pF, in Energy with margin below): vddv reaches 95 %
5.43 to 5.58 ns after sleep falls at tt (8.0 to 8.4 ns at ss_cold, 4.45 to 4.55 ns at ff_hot; 7.47 to 7.63, 10.6 to
11.1 and 6.1 to 6.2 ns with 4 pF); the count ends 15 ns after sleep falls; vddv droops 7.6 to 11.5 % over the
corners, 9.6 % at tt (6.4 to 9.5 and 7.7 to 7.9 % with 4 pF), deepest at the read (5.5 to 7.3 % with the old timing,
at the short): the read releases
its precharge, raises its wordline and fires its 16 sense amplifiers within one half cycle; every answer's cells split
by at least 1.04 V; every step's rows within 0.13 mV of each other; energy 0.68 to 1.06 pJ per bit over the corners
(1.06 at ff_hot, 1.32 V and 85 C; the specification holds energy at typical), 0.85 pJ at tt, 22.5 % under the limit
(1.07 pJ and 2.5 % with 4 pF; notes/decap-sizing.md). pair: the pair resolves 6.01 ns or more before its wordlines
fall. The gated controls floated while vddl ramped (wl_en 0.17 to 0.22 V, wen 0.13 to 0.18 V, the first wordline 0.15
to 0.21 V over the corners): since the energy step they leave through always-on gates (below, Energy with margin). Block benches run by hand on the schematic blocks, not in CI:
precharge restores both lines in 0.95 ns at ss_cold; the sense amplifier decided 36 of 36 mismatch runs right at
100 mV (sigma of offset 9 to 13 mV); vddl reaches 95 % 8.6 ns after sleep falls at tt, 11.1 ns at ss, 1.08 V, -20 C
and 13.5 ns at ss, 1.08 V, 85 C (benches/ctrl_smoke.sp, all transistors).

The controller has three supplies (doc/controller_split.md, reviewed in doc/design_review.rst): hand-drawn devices on
vddc (the wake switch and its rail detector, sleep, the isolation enable, the output clamps), the wake part (5 kit
flops) on vdda behind the wake switch, and the gated part on vddl behind the logic switch, both switches on pd.
Response and valid are cleared when pd rises and read 0 while asleep and through the wake-up; valid rises at the
falling edge after the capture edge, half a cycle after ready, so valid = 1 always comes with a complete response.

The timed model (model/knotrow_macro.sv, module knotrow_macro with the macro's pins and supplies, around
model/knotrow_macro_model.sv) runs the controller's RTL with the header, array, sense amplifiers and pins
behavioural. Its parameters come from block decks and the transistor run itself (wakeup: the pair deck
benches/model_pair.sp for the fight's weights and the ramp, sense and output delays of the transistor wake-up;
wake_count: the ramp deck benches/model_ramp.sp alone). Its latency follows the transistors within 0.4 %; its shorts
follow them in 95.0 to 96.9 % of the bits at the five corners and 96.6 % on the hd bench's (The timed model a chip
can take in, below).

## Energy with margin: keepers, bitlines, decap, buffers; the controls held at 0 V

The energy per bit stood 3 % under its limit before the decap was sized (1.065 pJ), and 22.5 % under it after (0.852
pJ, the CI run of 58f4fc3). Each of the changes below was run alone at tt on top of the one before (the wakeup bench,
2 samples, extracted column; notes/energy-budget.md), then everything in the CI run of c10cc48:

| change | energy_per_bit at tt | what else it moved |
|---|---|---|
| before: 1.5 pF decap, 22 fF bitlines, keepers on while awake (CI run of 58f4fc3) | 0.852, 0.853 pJ | |
| the wordline keepers off once the wake count ends (wl_keep from the controller's always-on part, design review D4) | 0.812, 0.812 pJ | the first wordline 0.115 to 0.120 V in the vddv ramp at tt (0.20 V): the keepers now sit at the full vddc through it |
| the bitlines cut at their last vias and moved 0.10 um off the vddv straps (design review D3): bl 22.03 to 17.56 fF, blb 22.05 to 17.67 fF | 0.788, 0.789 pJ | dip at tt 8.7 % (9.6 %) |
| the decap 1.5 to 1.0 pF (notes/decap-sizing.md) | 0.743, 0.744 pJ | dip 8.9 to 9.2 % at tt, 11.0 to 11.2 % at ff_hot |
| the control buffers sized at ss_cold (design review D6; notes/control-buffer-sizing.md): preb buf_8 to buf_4, eqb and wen buf_4 to buf_1 | 0.723 and 0.724 pJ (CI run of c10cc48) | |

Target 0.75 pJ a bit at tt (30 % under the 1.1 pJ limit): met, 0.723 and 0.724 pJ. The review's 13 fF bitlines were not reached: the
cell's wordline via stack sits between bl and the vss line, so bl can move 0.10 um of the 0.27 asked (notes/column-layout-rules.md).

The array's controls through the gated rail's ramps (design review D7): the last gate of preb, eqb, wl_en, wen and
saen is now the controller's always-on and2_1 with iso_n, on vddc. benches/gated_outputs.sp runs the controller as
transistors with the logic switch, the header, the decoder and the core's input stages, from both rails at 0 V through
the wake-up and, after pd, until both rails have decayed (20 kohm bleeds shorten the decays to about 100 ns; the
levels depend on the rails' voltage, not their rate). Rows gated_controls_ramp and gated_controls_decay (at most 50
mV) and wordline_ramp_lift (at most 0.2 V), at ff_hot and ss_cold, nominal, schematic (no drawn block in the bench): the controls under 4.6 mV in the ramp and 0.3 mV in the decay, the wordlines under 64 mV (0.15 to 0.21 V before the keepers moved to wl_keep). The controller's leakage asleep at ff_hot
rose from 839.1 to 885.7 nA with the five gates and wl_keep's inverter (controller_leakage, reported).

What moved elsewhere, against the CI run of 58f4fc3 (the datasheet's per-corner table is regenerated from this run):
- energy_per_bit 0.852, 0.853 to 0.723, 0.724 pJ at tt; the other corners 0.582 (ss_cold) to 0.903 pJ (0.681 to 1.056);
  vddv's deepest dip 7.2 to 11.0 % over the corners (7.6 to 11.5 %); its ramp 4.98 to 5.14 ns at tt (5.43 to 5.58);
- wakeup_margin at least 20.07 ns (19.42), pair_resolve_margin at least 5.53 ns at fs_hot (6.01 at ss_cold), read_split
  at least 134.1 mV at ff_hot (116.2), read_settle at most 1.52 ns (1.49), pair_balanced_margin at least 1.67 ns
  (1.08); wakeup_latency 80.09 to 80.11 ns (80.08 to 80.12); sleep_current 11.63 nA (11.64); controller_leakage 885.7
  nA (839.1); model_agreement 0.08 to 0.38 % (0.08 to 0.37);
- the statistics on the same seeds: inter_instance_hd 48.83 % (50.34), flips_low_cold 4.30 % (4.69), flips_high_hot
  3.91 % (2.34), first_risen_share 52.1 % (52.4); model_statistics_agree 84.45 % (85.03), model_bits_agree 84.38 % at
  ff_hot (90.63), the other corners as before;
- flow slacks (the aon part's five gates and wl_keep, the SDC's lighter loads): setup 0.093 ns slow (0.074), 0.565 ns
  fast (0.559); hold 0.178 and 0.046 ns (0.168, 0.046);
- pair_balanced_decided: missed at all five corners in this run (at ss_cold and sf_hot before). The cause was the
  bench's search, not the pair: the bitlines' new 0.6 % imbalance moved the balance point to 4.47 mV at tt, where the
  6-digit variables carrying its bracket could not close below the 8.75 nV stop (notes/pair-balanced-precision.md).
  With the bracket kept at full precision (the CI run of 6c93875, the final code, every other figure the same to the
  printed digit) it is decided at tt, ff_hot and fs_hot and missed at ss_cold and sf_hot, as before; its margin
  1.68 ns at fs_hot.
Every other row came out the same as before. The bit-bias print over the hd bench's 32 instances: the worst column
43.8 % (sigma 3.1 %), the worst position 18.8 % of 32 (sigma 8.8 %; 28.1 % before).

## The timed model a chip can take in: unknowns, timing checks, the pair's balance, noise and votes, Liberty

The review's findings D14 to D24 (doc/design_review.rst). Figures from the CI run of d0e502e unless named; "model" is
the timed model, "extracted" the transistor benches on the drawn column.

- Integration (D14 to D18): model/knotrow_macro.sv, module knotrow_macro, with the macro's pins and supplies around
  the model. X or Z on an input that the macro takes in, a timing violation (setup 1.7 ns, hold 0.35 ns, the clock's
  period and phases, pd and rst_n pulses of 1 ns; recovery and removal as warnings; in a specify block and as
  processes) or a supply down is an error, and every output and cell is X until rst_n is low with the supplies up.
  The wake count ends on time: a ramp longer than it answers X with an error, never late and right. Parameters by
  module parameter (PARAMS, SEED) with +params as override; with no file, the typical corner and a draw from the
  instance's path. The RTL refuses a challenge whose check is unknown (and, since chal_mode, one with an unknown
  background or mode). The hostile bench (`make hostile`, in `make test`): 232 checks, 0 failures; with chal_mode
  (X on it, three mode-1 challenges against the write rule) 242 checks, 0 failures, and the model's setup check at
  1.9 ns (start's setup at slow 1.705 ns then, 1.662 ns on 5911202). Since then (notes/model-hostile-cases.md): each device and weight line
  of a parameter file given once or the load stops naming the key; a sense delay past the read's capture (7.4 ns
  after saen at the shortest clock) stops the load, and sa_out is X until the sense delay has passed; a clock more
  than two periods late inside an operation is an error; +params over an instance's SEED or PARAMS is warned of; the
  RTL also refuses an unknown bit in a row within the length and leaves no register unknown after a refusal (in
  simulation only, the netlist unchanged). The hostile bench: 264 checks and 8 parameter-file runs, 0 failures (make
  test on commit 3e1ea38).
- Bit agreement (D20, D21). A fit on the hd bench's 4,096 fights (CI run of 6c93875; notes/bit-agreement-fit.md,
  `make fit-bits`) put the old rule's 84.4 % on its ln beta, which moved each device's drawn w and l as beta: 48
  drawn quantities with free weights gave 96.3 % held out; no per-column or per-row term showed. The fight is now the
  pair's balance in mV: each cell device's threshold, factuo, w and l weighed by the sensitivities of a pair deck at
  the corner (benches/model_pair.sp, notes/model-pair-balance.md, three attempts). model_bits_agree now compares 160
  bits a corner (16 wake-up bits and 64 of four shorts on a core, benches/shorts.sp, a sample): 96.25 % at tt, 96.88 at ss_cold, 95.00 at ff_hot,
  96.25 at sf_hot, 95.63 at fs_hot (means of 2 samples); met at every corner (it stood at 84.4 to 93.75 %, 32 bits a corner). model_statistics_agree 96.58 % (84.45 %): met.
- Noise and votes (D22; an estimate from .noise, not a transient noise simulation): `make pair-noise` at the pair's
  metastable balance, referred to the high cell's access threshold: white sigma 0.155 mV at 1.2 V 27 C, 0.039 mV at
  1.08 V -20 C, 0.642 mV at 1.32 V 85 C over decision windows of 0.76, 0.72 and 0.67 ns; the 1/f part 0.038, 0.008 and
  0.179 mV from 1 MHz up, kept apart. `make model-sweeps` with that white noise in each fight (doc/model_sweeps.md, on the parameters of the
  CI runs of 5e0522e and 6ce7271, the same figures; 400 length-2 challenges a sample read nine times): at the golden condition a single read errs
  on 0.031 and 0.000 % of the bits of the two samples' draws, 9 votes on 0.031 and 0.000 % (expected from the
  model's equation 0.065 and 0.033 % single, 0.020 and 0.005 % for 9 votes: near-balanced fights do not average
  out); against the golden answer at 1.08 V -20 C 3.41 and 3.28 % and at 1.32 V 85 C 4.00 and 2.83 % a single read,
  the same within 0.1 % at 9 votes (the extremes' error is the weights' shift, not noise; the transistors' ber bench:
  4.30 and 3.91 % over 16 seeds).
- Views (D23, D24): `make liberty` writes the Liberty view of the macro's logic pins at slow and fast from the routed
  controller, read back by OpenSTA in `make test`; the datasheet's timing table in ns (setup 1.572 ns slow for start,
  hold 0.273 ns for chal_rows, clock to valid 1.396 ns, to ready 1.621 ns at slow). The responses rest on 240 fights a
  column (120 row pairs by two data states), 3,840 in all (doc/model_sweeps.md). No LEF and no whole-macro layout
  then (signoff/pending, macro_lef_layout; both built since: The whole macro).

## Statistics (extracted column)

The statistics benches run the core alone (decoder, array with its column periphery, the core's drivers), its
controls driven through the controller's own output pin cells (sg13g2_buf_2 and 40 um of wire) in the
controller's order of events and timing, checked against the RTL in Icarus (tests/test_statistics_timing.py),
and its sense outputs loaded by the controller's input pins. The background is held at the operating point, one
node a latch, by a behavioural current source of 1 S to its level at time 0 and none from the first time step on
(.ic costs ngspice a sweep of its whole matrix per node at every operating-point iteration: 90 s against 10 s on
the 2-core deck, notes/statistics-bench-cpu.md); each step's two rows
are read at their cell nodes once precharge is back (the wake-up and challenge benches show that the sense path
reads what the cells hold). benches/make_statistics_decks.py writes the decks from benches/statistics_plan.py, and
benches/statistics_measure.py makes the figures (tests/test_statistics_measure.py).

- hd: two cores in each run, each its own mismatch draw, short (0,1), (2,3) ... (14,15) one after another: 128
  bits an instance. Mean inter-instance distance 50.3 % over the 16 seeds (44.5 to 58.6 a seed), the first-risen
  share 52.4 %, ones 50.6 %, neighbouring agreement 48.9 and 51.0 % (the two instances), every resolved cell split
  by the full supply.
- ber (in CI): one core shorts (3,8), 16 bits, at 1.2 V and 27 C (golden), 1.08 V and -20 C, 1.32 V and 85 C. The
  post script checks each condition's temperature in the log. Thermal noise is not in the figure: ngspice's devices
  are silent in transient. Over the 16 seeds: flips 4.7 % at 1.08 V and -20 C (0 to 18.8 % a seed) and 2.3 % at
  1.32 V and 85 C (0 to 6.3 %).
- ber_floor (`make statistics-evidence`, the same 16 seeds): (3,8) and (12,5) at the golden condition, then (3,8)
  once more (its flips must be 0: the draw was kept across alterparam and reset): 0 in every seed; and both pairs
  with half the step limit (50 ps), whose flips are the numerical floor: 0.98 % over the 16 seeds (0.8 % in the CI
  run of 2be5509, 2.3 % on the schematic). The figures carry that floor; the specification's limits and the stretch
  bars hold with it included.
- sequence (in CI): one core, two conditions on the same draw, in chal_mode 1 (row 2, then row 0, held at its
  complement): (0,1,2) and (2,1,0), what the stretch row reads and sequence_rows_equal counts over. The CI run of
  464be2f, 16 seeds (the five conditions below in one deck): in mode 1 (a,b,c) against (c,b,a) 17.58 % (6.25 to 25 %
  a seed; the stretch row asks at least 20 %: missed, on pending); answers equal to the first row's background
  30.66 %; every step's rows equal. The conditions follow each other by alter, without reset
  (notes/statistics-bench-cpu.md); on the 16 seeds the two-condition deck gives the five-condition deck's mode-1
  figures seed by seed and its cell levels within 2.4e-10 V (notes/sequence-ci-mode1.md).
- sequence_mode0 (`make statistics-evidence`, the same 16 seeds): the CI run of 464be2f's sequence deck, condition
  for condition: in chal_mode 0 (the background) (0,1,2), its reversal (2,1,0) and its swap (1,0,2), then mode 1's
  pair again for the comparison. The CI run of 464be2f: in mode 0 (a,b,c) against (c,b,a) 0 % (reversed_len3_mode0_pct); (a,b,c)
  against (b,a,c) 18.36 % (6.25 to 37.5 %); each mode-1 answer against mode 0's for the same challenge 38.48 %;
  answers equal to the first row's background 55.21 %; every step's rows equal in both modes. The mode-0 figures
  are those of the run of 4d578ba, seed by seed.
- sequence_long (`make statistics-evidence`, the same 16 seeds): the length-4 challenge (9,10,12,11) and the
  length-5 challenge (3,4,6,8,5), whose middle rows share a parity, against their reversals: 30.5 % and 39.1 %.
- sequence_drive (`make drive-study`, scripts/drive_study.py; 8 seeds at tt, 92 to 123 core-minutes an option):
  (0,1,2) and (3,4,5) against their reversals in chal_mode 1, from the checkerboard and with the challenges' rows
  swapped, then the forward ones at 1.08 V -20 C and 1.32 V 85 C, on the project's netlists and on six that differ in
  the short's drive or the cell (design review W1 to W15, notes/sequence-drive-lever.md). r, the share of pairs that
  end on the same value in both data states, and the reversed share, on the netlists of commit 53da8ec (the same
  circuits as this change's):

  | option | what differs | seeds | reversed HD [95 %] | r | first-risen | flips 1.08 V -20 C / 1.32 V 85 C |
  |---|---|---|---|---|---|---|
  | as drawn | 8/4 um driver on vddv, the core on an ideal supply | 8 | 20.1 % [16.9, 23.8] | 74.8 % | 51.4 % | 2.93 / 4.10 % |
  | driver_2_1 | every row's driver at 2/1 um | 8 | 20.7 % [17.4, 24.4] | 73.8 % | 52.2 % | 3.52 / 2.34 % |
  | decoder_no_mismatch | the decoder without mismatch (the array's draws then move) | 8 | 17.0 % [14.0, 20.5] | 75.6 % | 53.0 % | 3.32 / 2.34 % |
  | header | vddv from the header and its decap, dipping to 1.10 V | 7 | 21.9 % [18.3, 25.9] | 73.0 % | 51.4 % | 2.23 / 4.24 % |
  | feed_1u | a shared rail fed by a 1/0.13 um PMOS alone in the short: a slower edge | 5 | 25.3 % [20.9, 30.4] | 64.7 % | 51.6 % | 0.94 / 4.69 % |
  | follower | the rail fed in the short by an NMOS follower: a wordline under vddv | 4 | no pair resolved | - | - | - |
  | cell_pg20 | the cells' access and pull-down devices at 0.20 and 0.40 um | 8 | 20.9 % [17.6, 24.6] | 71.7 % | 51.9 % | 3.71 / 3.91 % |

  Seeds missing from a row stopped on an operating point that did not converge after a condition's alter (or, for
  the header's seed 7, 'timestep too small'); build/drive/study.md lists them.

  The cell's access devices set r (81 % of a fight's variance on the model, with weights of opposite sign in its two
  data states); only the slower edge moved it, with the largest skew between the two wordlines at 36.5 ps, and it is
  not built (its open findings: design review W2, W4, W6 to W8). The write-back mode is not built either.

Bias by bit position (design review D13; scripts/bit_bias.py, which .ci/run prints after sign-off, from the
response_bits.txt that each hd run writes): the share of ones at each of the 128 bit positions over the hd bench's 32
instances (16 seeds, two instances each) and at each column over its 256 bits. In the CI run of 58f4fc3: the worst
column is column 8 at 57.0 % (an unbiased column's share has a sigma of 3.1 %), the worst position bit 3 (the first
short, column 3) at 28.1 % of 32 (sigma 8.8 %): 2.3 and 2.5 sigma, where the largest of 16 and of 128 unbiased
shares lies beyond 2.0 and 2.8 sigma half the time. No bias that every chip shares shows at this count.

Every statistics bench prints, per instance, the share of ones, the share of a short's fights won by the data of
the row whose wordline crossed half the supply first, and the agreement of neighbouring columns' bits; means over
the 16 seeds: hd 50.6, 52.4 and 49.9 %; ber 59.0, 50.4 and 45.4 %; sequence 48.8, 54.4 and 42.9 % (ber and sequence
count 16 and 48 bits a seed; the sequence figures are mode 0's first condition, printed by sequence_mode0 since the
CI deck runs mode 1 alone); those runs had each column extracted alone. On the drawn array's flat extraction (blb
of each column 0.468 fF to the next column's bl, the dummy columns holding cells), the hd bench of the CI run of cba53e3 gave, over
its 32 instances: ones 48.2 %, the first column's ones 48.0 %, the last column's 45.7 %, neighbouring
columns agreeing 48.1 % (49.2 % in the CI run of f4bdaf0, columns alone): the coupling shows no lean between
neighbours and no end column apart. The wordline crossings come from runs at a 100 ps step limit, where an edge takes a few time
points: a fraction of a picosecond of error (notes/wordline-timing-step-limit.md), so steps with the smallest skews
may be classed the wrong way, which pulls the share toward 50 %.

In chal_mode 0, reversals of length 3 sit at the numerical floor by the scheme's logic. A reversible length-3 challenge (a,b,c) has
a and c of one parity (both (a,b) and (c,b) must start complementary), so c holds the background a holds. In
(a,b,c), where a beats b the rows hold bg(a) and c brings nothing new; where b beats a, c (holding bg(a)) fights b
(holding bg(b)). The answer is bg(a) where a or c beats b and bg(b) otherwise. (c,b,a) gives the same fights with
the same data in each cell, so the same answer; only the wordline order and the solver tell the two apart. The
order dependence the scheme does have shows where a later fight puts a cell against data it did not start with:
(a,b,c) against (b,a,c), and reversed length-4 and length-5 challenges (a quarter of a reversed length-4 challenge's
bits under fair-coin fights, whether or not its middle rows share a parity, and 25 to 26 % on the model's strengths:
the review of the sequence mode, doc/design_review.rst).

The sequence mode gives reversals order dependence (doc/sequence_mode.md, reviewed first: doc/design_review.rst S1
to S10): a challenge input chal_mode, latched with the challenge; in mode 1 each row after the second is written
with the complement of its checkerboard value, by a write flag held from each write's first edge. Under fair-coin
fights 3/8 of a reversed length-3 challenge's bits would differ; on transistors they differ in 17.58 % (16 seeds,
above), and on the timed model over all 896 reversible length-3 challenges in 15.36 to 19.84 % on the ten corner
samples, 0 % in mode 0 (make model-sweeps, doc/model_sweeps.md): a cell's strengths holding 1 and holding 0 are
anti-correlated, so a pair's two data states tend to resolve alike, and the stretch row's 20 % is not reached. Mode
1 reaches no fight mode 0 does not (the same 3,840, design review S2): it changes which function of them a
challenge computes, and adds nothing an attacker must learn (Attack bench, below). Length 2 in mode 1 is mode 0;
selftest ignores the mode. The cost: two flops and some gates in the gated part (482 to 493 cells, +1.5 % area),
the flow's setup slack at slow 0.0713 ns (0.0928), start's setup 1.705 ns at slow (1.572).

## Attack bench (the timed model)

`make attack [RUN=folder] [NOISE=file] [LABEL=...]` (scripts/attack.py, tests/test_attack.py; not in CI) attacks the
timed model's CRPs and writes doc/attack.md (generated). Figures below: the timed model on the parameters of the CI
run of 5e0522e (tt samples 1 and 2, ss_cold and ff_hot sample 1, both values of chal_mode), not transistors. It
took 11.6 core-minutes (6.1 minutes wall on two workers; 13.8 and 7.4 in a run before it, the same figures, on a
busier machine). An attacker must learn the 3,840 fights; mode 1 reaches no other (design review S2). Length-2 challenges reach only the 2,048 fights of opposite-parity pairs (128 distinct
challenges), so 240 of them do not cover the table; the same-parity fights need length 3, where the chain reaches
them: a chosen-challenge attacker learned all but 14 to 37 fights in 443 to 505 queries in one mode, all but 1 to 3
in 405 to 437 with both. The table attacker runs the scheme's logic on its learned table and guesses the rest by a
coin or by a fit on the fight's first-order form (strength); the linear learner is the source paper's kind of attack
(a linear support vector classifier a column). CRPs to 90 % and 99 % of the held-out bits (600 challenges of lengths
3 to 5 a mode; - not reached within the ladder, 16 to 2,000 and 10,000 for length 5):

| attacker, queries | mode 0 | mode 1 | noisy, 1.08 V -20 C or 1.32 V 85 C, against the golden answers |
|---|---|---|---|
| table, coin, random lengths 2 and 3 | 480, 1,400 | 320, 1,400 | 480, - |
| table, coin, chosen | 176, 320 to 480 | 176, 320 to 472 | 176 to 240, - |
| table, strength, random lengths 2 and 3 | 96 to 128, 480 to 640 | 128, 480 to 640 | 128 to 176, - |
| table, strength, chosen | 96, 240 | 96, 240 | 128, - |
| table, eavesdropped random length 5 (tt sample 1) | coin 480, 1,400; strength 176, 640 | the same | - |
| linear, random lengths 2 and 3 | -, - (84.4 to 84.9 % at 2,000) | -, - (81.7 to 82.7 %) | - |
| linear, random length 5 (tt sample 1) | 10,000, - (91.0 %) | 10,000, - (90.7 %) | - |

With noise the attacker learns from single noisy reads (make pair-noise's white sigma in each fight); against its
own condition's noiseless answers it needs what the noiseless attacker needs, within one rung; against the golden
answers the extremes stop at 95.7 to 96.7 % of bits, the flips between conditions. For a protocol that sends each
challenge once in the clear: after 16, 64 and 240 eavesdropped length-5 CRPs the strength attacker predicts a new
response within 3 wrong bits of 16 for 19.5, 60.0 and 97.5 % of challenges (a blind guess 1.06 %), so an instance's
CRPs last tens of challenges, not thousands; the datasheet's Security section says what follows.

## Wordline order (design review C2, C3)

These benches are evidence rather than limits and run outside CI, by `make wordline-order` (benches/evidence/; the
figures below from its run on commit 2a0ad18, beside those of 293777c).
benches/wordline_skew.sp shorts column 0's rows 3 and 8 on nominal devices, each row through its own copy of the
decoder's row driver, with the controller's short timing, and sets row 8's wordline from -10 to +10 ps against row
3's in the sources ahead of the drivers; a bisection finds the column's balance point on row 3's access threshold at
+-10 ps (10 ps step limit). benches/wordline_skew_flips.sp shorts four columns with mismatch the same way.
benches/decoder_skew.sp raises the short pairs (2i, 2i + 1) and (3, 8) through the decoder with mismatch and the
array's wordline loads. benches/column_sigma.sp, run by hand (not in CI), refers the column's threshold mismatch to
the same access device: 100 mV at tt, 93 to 119 mV over the corners.

| corner | sensitivity, mV/ps | row-pair skew sigma, ps (2 draws) | bits set by the order (estimate) | before the energy step (293777c) | on the schematic column | first cut of the drivers |
|---|---|---|---|---|---|---|
| tt | -3.08 | 1.73, 2.17 | 3.8 % | 2.3 % | 3.7 % | 6.7 % |
| ss_cold | -1.33 | 2.69, 3.36 | 2.3 % | 1.3 % | 2.1 % | 4.1 % |
| ff_hot | -4.98 | 1.29, 1.60 | 5.0 % | 3.4 % | 5.8 % | 9.5 % |
| sf_hot | -1.52 | 2.24, 2.85 | 2.6 % | 1.6 % | 2.6 % | 4.7 % |
| fs_hot | -2.67 | 2.29, 2.83 | 4.0 % | 2.4 % | 4.0 % | 7.5 % |

Sensitivity and skew from `make wordline-order` on commit 2a0ad18 (the bitlines redrawn to 17.6 fF, the keepers off
once awake, the header's decap at 1.5 pF; extracted column; the decoder is schematic, its wordline loads the drawn
column's), against its run on 293777c (22 fF bitlines, 4 pF, keepers on) in the fifth column. The estimate is (2/pi)
atan(|S| sigma_skew / sigma_column), with sigma_column from column_sigma on the schematic column (100 mV at tt; 91 to
112 mV), not rerun on the drawn one. What moved: the drawn column now takes the sensitivity to 61 % of the
schematic's (60.7 to 61.6 % at every corner in wordline_order; 51.7 to 53.0 % with 22 fF bitlines), 20 % more than
before; and the row-pair skew sigma rose by a fifth to a half. The skew's rise is the decap's, not the bitlines' or
the keepers': decoder_skew on 4f29f54 (1.5 pF, 22 fF, keepers on) gave 1.71 and 2.15 ps at tt, with the keepers'
gates on vddv 1.74 and 2.20 ps, and 1.38 and 1.48 ps with 4 pF (the bench's vddv comes through the header, whose
dip at the wordline edge slows both rows). The order now sets an estimated 2.3 to 5.0 % of bits (1.3 to 3.4 %);
the bench has not been run with the 1.0 pF decap. The sixth column is the same estimate on the schematic column, the
last with the row drivers of the first cut (NAND2 1u stack, driver 2u/1u; decoder_skew and wordline_skew run by
hand on them). The row NAND2 and driver are drawn at four times the area for matching
(notes/wordline-order-drivers.md): that halved the skew sigma and cost about 0.1 pJ per bit of energy at tt (the
wl_en tree has 115 um of gate). On the hd bench the first-risen share is 52.1 % in the CI run of c10cc48 (52.4 % before the energy step; 53.6 % by
hand on the first cut's drivers, 51.6 % on the schematic column).

## The drawn column

![the drawn column](doc/knotrow_column_layout.png) ![its periphery and first cells](doc/knotrow_column_periphery.png)

One column is drawn in Magic from the kit's device generators by one script, layout/knotrow_column.tcl (`make
layout`), and abutted sixteen times in the array: 3.00 um pitch, 68.5 um tall, 220.5 um2 (signoff's figure
knotrow_column.area_um2). From the top: a dummy row, rows 15 to 0, a dummy row, then precharge and equaliser,
write driver and StrongARM. Pictures above: the whole column, and its periphery with the bottom dummy row and row
0 (`make layout-png`, from the GDS of that commit).
- Floorplan: five vertical Metal2 lines run the whole height, bl at x = 0.58 um and blb at 2.42 um (0.48 and 2.52
  before the energy step; mirror images
  about the centre line x = 1.50), the vss strap on the centre line, vddv straps on the two column edges, shared
  with the neighbours and standing between one column's blb and the next column's bl. Wordlines and the
  periphery's controls are Metal3 lines across the pitch, joined by abutment; power rails Metal1.
- Cells: 3.00 x 2.40 um, one NMOS strip bl | PG_Q | q | PD_Q | vss | PD_QB | qb | PG_QB | blb sharing contacts,
  the PMOS row above with its gates continuing the pull-downs', mirrored in pairs to share rails, ties and NWell;
  each wordline ties to its two access gates by two mirror-image via stacks. The cross-coupling is the one
  asymmetry (two Metal1 links 0.34 um apart). The dummy rows (knotrow_dummycell: wordline on vss, qb tied to vddv
  so their state is set) give rows 0 and 15 the surroundings of rows 1 to 14: every wordline carries 1.751 fF (1.651 before the redraw) of
  drawn wire a column, where rows 0 and 15 carried 1.460 and 1.412 fF before them.
- Periphery: every pair drawn as mirror images about the centre line, the equaliser on it; the write driver's
  inverter, the output buffer and d's Metal4 feed are the asymmetries left (d couples 0.148 fF to blb against
  0.016 fF to bl; d is still during a short). The input pair has no dummies (signoff/pending, sense_pair_dummies).
- Extracted (Magic, capacitance only), since the bitlines end at their last vias and run 0.38 um from the vddv
  straps (notes/column-layout-rules.md): bl 17.56 fF, blb 17.67 fF (0.60 % apart); wordline 1.751 fF, preb 1.68, eqb
  1.30, wen 1.63, saen 3.90, d 3.10 fF a column. Before: bl 22.03 fF, blb 22.05 fF of wire and coupling (0.09 % apart; the
  schematic had estimated 9 fF each), mostly to the vddv strap and NWell beside and under each line; wordline
  1.651 fF, preb 1.55, eqb 1.21, wen 1.51, saen 3.92, d 3.07 fF a column. The fixtures that stand for the rest of
  the array take their loads from these figures, and the array's and core's wire estimates for what is now drawn
  are gone. Between abutted columns blb couples 0.425 fF to the next bl across the strap (an extraction of three
  abutted columns); in the drawn array (below) it is 0.468 fF, in every bench.

The layout was reviewed against the plan before the results below were run (doc/design_review.rst, L1 to L8): the
dummy rows, the drawn loads in every bench, a substrate tie in the StrongARM and the balance search's stop came of
it. The rules met while drawing are in notes/column-layout-rules.md.

## The drawn array

![the drawn array](doc/knotrow_array_layout.png)

The array is drawn by layout/knotrow_array.tcl (`make layout`, after the column, whose procedures and cells it
takes): the drawn column abutted 16 times at 3.00 um between two dummy columns, 54.00 x 68.48 um (signoff's figure
knotrow_array.area_um2: 3,713 um2); floorplan in doc/core_floorplan.md, reviewed before
drawing (doc/design_review.rst, F1 to F11).
- Dummy columns (columns -1 and 16): the column's own strip, its 16 cells and dummy rows on the array's wordlines,
  above the column's precharge and write driver, live: written with the checkerboard a column -1 or 16 would hold
  (the left dummy on wdb, the right on wd), its cells fight in every short and pull its bitlines as an inner
  neighbour's do; in the sense amplifier's place only its Metal2 lines and the d line: 235 transistors for both. A
  line at the array's edge alone left the end column's bl 0.51 fF light (3.47 %, review F1): the neighbour's coupling
  comes through the cells' Metal1 bitline pads and the periphery. Drawn first as the column's metal, poly and ties
  with no transistor (18 transistors for both): the capacitances were as now, but in a short nothing pulled the lines
  beside column 0's bl and column 15's blb, which the timed model's neighbour term put at 27.9 mV of lean at tt (column
  0 toward 1, 15 toward 0; notes/array-dummy-columns.md). With the dummies' sense amplifiers too (68 transistors
  more) the end columns came within 0.001 fF of an inner one, at 10.6 % more CPU in the hd bench.
- wd and wdb on Metal5 across the periphery, a via4 onto each column's Metal4 d line (even columns and column 16
  take wd); the sense outputs stay on each column's Metal2 pad.
- Extracted (signoff's array_caps bench, capacitance only, the dummies with their cells): column 0's bl - blb -0.104
  fF, column 15's -0.094, an inner column's -0.100; largest |C(bl) - C(blb)| / C(bl) 0.583 %; blb to the next
  column's bl 0.468 fF; a wordline 30.88 fF of wire and 36 access gates across the array (28.3 fF with the dummies
  metal only); with those dummies wd and wdb 37.4 fF each with their columns' d lines, preb 29.6, eqb 23.0, wen
  28.7, saen 69.5 fF.
- `signoff run signoff/knotrow_array.toml -j 2` by hand with the dummies' cells drawn (ce2b1dc's tree): SIGNOFF
  PASS. On 7576ab2's tree (the dummies metal only, -j 3): SIGNOFF PASS, array_function 0 errors at tt, ss_cold and ff_hot with 2 samples, array_bitline_balance 0.585 %, read
  split at the fire 387.5 to 450.6 mV, the planted fault caught. Before, on 893b820 (-j 2): SIGNOFF PASS. DRC (KLayout, one core,
  41 s), LVS, array_function 0 errors at tt, ss_cold and ff_hot with 2 samples each (benches/array.sp: each
  background written into two opposite-parity rows of every column, shorted, the final row read through each sense
  amplifier; read split at the fire 382 to 467 mV), array_bitline_balance 0.562 % (at most 1 %), the planted
  fault (tests/faults/array_data_via.patch: the right dummy column's d left off wd) caught by LVS. 18.2
  core-minutes, of them 17 for the six array runs (2.6 to 3.2 each).
- The macro's benches simulate the array's flat extraction (signoff/knotrow.toml lists knotrow_array with its
  layout), the coupling between neighbouring columns and the dummy columns in it. On it, with KLU, the ber deck first
  crawled from its first time points (1,253 Newton iterations for its first 60 ps against 30 with Sparse 1.3 on the
  same netlist): every node shunted by 1e16 ohm (rshunt, 0.1 fS, about 1 pA over the macro) makes KLU converge as
  Sparse does (notes/array-flat-in-macro.md). The timed model's fight has a neighbour term for the coupling, measured
  in benches/model_pair.sp (notes/model-neighbour-term.md).

## The drawn power switches

layout/knotrow_power.tcl (`make layout`, into build/layout/power/) draws the header with its 1.0 pF decap, the logic
switch with its 4.0 pF and the wake switch (the hand-drawn always-on edge) with its 0.1 pF, each its own cell with one
NWell (the header's on vdd, the others' on vddc) 0.90 um or more inside its outline, tie strips under both rails and
metal sized to the kit's current densities (notes/power-switches-drawn.md): 39.52 x 33.46, 54.60 x 68.60 and 69.00 x
22.85 um. `signoff run signoff/knotrow_power.toml -j 2` (by hand on acfcbc7, twice): SIGNOFF PASS, extracted with
wire resistance; vddv_ramp 4.33 to 7.91 ns (at most 12), vddl_ramp 7.29 to 12.50 ns (at most 15) at the five corners,
the header into the core at its asleep controls and the logic switch into the clocked controller as transistors
(benches/power.sp); the planted fault power_decap_via (the decaps' TopVia1 cuts left out) caught by LVS; 11.1 and
14.9 core-minutes, with the logic switch at 48 um (24 fingers of 2/0.3 um): at 32 um vddl took 15.09 to 15.24 ns at
fs_hot. At 48 um it leaked about 23 nA at ff_hot against 15 (the whole macro asleep 41.3 nA) and the macro's
gated_outputs bench stopped at ss_cold on 'timestep too small'. It is drawn at 34 um (17 fingers): `signoff run
signoff/knotrow_power.toml -j 5` by hand on this tree met every row, vddv_ramp 4.39 to 7.96 ns and vddl_ramp 7.82 to
13.12 ns (fs_hot the slowest, vddl settling at 1.033 V, 95.6 % of vddc), 8.2 core-minutes; by hand at ff_hot the
whole macro asleep took 34.25 nA with the clock stopped and 34.48 nA running (its 35 nA aim met; 36 um: 35.41 nA), and
gated_outputs ran through at ss_cold (ramp 5.3 mV, decay 0.2 mV, wordline lift 49.4 mV; notes/power-switches-drawn.md). The macro's benches simulate the three switches' extractions with wire
resistance, as their own configuration does (by hand on the drawn array before the CI run: gated_outputs at ss_cold
met, wordline_ramp_lift 46.5 mV; the whole macro asleep at ff_hot 33.3 nA, its 35 nA aim met). The planted header fault is now the drawn header with 2 of its 12 fingers, layout and
schematic alike (header_two_fingers): vddv took 17.2 to 17.4 ns at tt against the count's 15 in a run by hand.

## The drawn decoder

The decoder is drawn in Magic from the kit's device generators by layout/knotrow_decoder.tcl (`make layout`, after
the column), flat: 35.40 x 64.95 um, 2299.2 um2 (knotrow_decoder.area_um2), x = -38.40 to -3.00 (its right edge on
the left dummy column's edge), y = -20.60 to 44.35. Above y = 0, 16 row slices at the strip's 2.40 pitch, rows 2k
and 2k+1 one slice mirrored in y so that their rails are the strip's, each row's wordline on Metal3 at its height in
the column (3.77 + 2.40 r for even r, the mirror for odd) straight to the right edge; a metal dummy slice below row 0
and above row 15 (rails, a Metal3 wordline and a driver plate on vss). A slice, left to right: 18 Metal2 tracks (vss,
the 16 predecode lines, vddv), the OAI22's PMOS and NMOS side by side with their gates fed from four Metal3 lanes, the
NAND2 (2 x 10 NMOS fingers of 0.4, 2 x 4 PMOS of 0.8), the driver (10 fingers of 0.8 over 10 of 0.4 on common gates,
at the array end), the keeper and the wl_keep track. Over the NAND2s, Metal4: vddv and vss straps (2.2 wide, a via
stack down to every rail, the supply ports on them at the rows' centre) and the wl_en_v spine (2.0 wide, fed at its
centre between rows 7 and 8 by a Metal5 strap and via4 from the buffer). Below y = 0 four gate rows (two address
inverters and four NAND2 or NAND3 each) and the wl_en buffer; the other inputs enter on Metal2 at the bottom edge.
The rules met while drawing, and the skew's failures on the way: notes/decoder-layout-rules.md.

`signoff run signoff/knotrow_decoder.toml -j 3` by hand on 7576ab2's tree, the fingers merged: SIGNOFF PASS,
decoder_pair_skew 0.171, 0.249, 0.148, 0.237 and 0.229 ps at tt, ss_cold, ff_hot, sf_hot and fs_hot, the planted fault
caught. Before, `signoff run signoff/knotrow_decoder.toml -j 1` on 1d45beb ended SIGNOFF PASS: DRC clean, LVS matched (1,040 devices
before merging, the schematic's port order), the planted fault (row 5's driver without its via2 cuts) caught by LVS.
decoder_pair_skew (benches/decoder_pair_skew.sp: the 64 opposite-parity pairs, one run each from its operating point,
no mismatch, each wordline loaded by its row's 32 access gates and 30.9 fF of wire), in ps:

| corner | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| schematic (`signoff sim signoff/knotrow_decoder.toml decoder` before the layout) | 0.009 | 0.018 | 0.006 | 0.014 | 0.011 |
| extracted, capacitance only (the configuration's) | 0.171 | 0.226 | 0.142 | 0.215 | 0.216 |
| wl_en to wordline, extracted | 231.6 | 386.1 | 158.9 | 289.8 | 296.9 |

The worst pair is (15, 4) at every corner. Not signed off: the wire's resistance. Extracted with it (parasitics =
"rc"; 2.5 minutes a pair, so six pairs at tt by hand), pairs (7, 0), (15, 4) and (0, 1) give 1.31, -1.26 and
-1.15 ps, against 0.5: rows 0 and 15 come about 1 ps after the inner rows, for a cause not yet found
(notes/decoder-layout-rules.md). CPU: the bench 28.0 core-minutes (259 to 379 s a corner, 64 runs each, with
other jobs on the host), LVS, extraction and the fault under a minute together, DRC 18 to 39 s in runs of DRC and LVS
alone (748 s of wall time in this run, beside the bench): about 29 core-minutes, against the 5 aimed at. On the
schematic the bench took 9.6 core-minutes. What it costs: each run is an operating point (137 Newton iterations of
gmin stepping: Newton alone fails on the stacks' floating nodes) and a 0.7 ns transient (about 250 iterations) of 420
transistors and, extracted, 1,559 capacitors.

The configuration now simulates the extraction with each device's parallel fingers merged into one of that many
fingers (scripts/merge_fingers.py, `make layout`: 332 devices for Magic's 1,040; decoder_pair_skew 0.1713 ps at tt as
with the fingers apart, 2.2 core-minutes at tt against 4.3; notes/decoder-fingers-merged.md). Its row loads now carry
the dummy columns' cells: 36 access gates and 30.9 fF a wordline (decoder_pair_skew 0.1717 ps at tt by hand, 0.1713
with 32 gates).

The macro's benches simulate the same extraction with one change: each row's NAND2 pull-down stack (the two devices
on nand_s_r, ten 0.4 um fingers each) is one finger of its 4 um (`scripts/merge_fingers.py --one-finger nand_s_`,
build/layout/knotrow_decoder_macro.spice). With the drawn fingers every memtest run at ss_cold stopped on 'timestep
too small' 1.5 to 3.7 ns after an address edge; runs by hand, one change each, traced it to those stacks' narrow
fingers (every other device may keep its fingers; the capacitors, couplings included, only move the stop;
notes/decoder-narrow-fingers.md). What it costs in fidelity, from a scratch deck by hand (one row, its pin buffer, the
header, a row's load): one 4 um NMOS conducts 25 % more than ten of 0.4 um at ss_cold, and the wordline's half-supply
crossing after wl_en's comes at ss_cold 313.6 ps against 318.2 with the fingers on the rise and 351.9 against 334.8 on
the fall (tt: 192.5 against 192.8, 211.7 against 202.2 ps); the schematic the benches simulated before gave 354.2 and
398.8 ps at ss_cold. By hand on this tree at ss_cold: memtest ran through on all three runs (nominal and two samples,
394 to 423 s each beside other runs), wakeup's two samples ran (model_bits_agree 96.25 %, wake-up 85.06 to 85.07 ns).
In the same memtest at ss_cold (its first 100 ns saved, by hand) the select of the second row of the writes (4, 6),
(8, 10) and (12, 14) reached 90 % 0.30 to 0.39 ns after wl_en_v began to rise, behind adjacent predecode tracks
switching in opposite directions (13.6 fF between neighbours of a 40.7 fF line): the writes pass, and no row bounds the
margin yet (signoff/pending, decoder_select_settling; notes/decoder-select-settling.md).

## The drawn core

signoff/knotrow_core.toml signs off the core as drawn (layout/knotrow_core.tcl, 118.88 x 74.65 um): DRC, LVS against
cells/knotrow_core.spice, core_area, a planted layout fault (wen's buffer without its via3 to the array's wen line,
which LVS finds), and the bench core_read (benches/core_read.sp, written by benches/make_read_split.py beside
read_split.sp): the read of the macro's read_split bench on the whole core's flat extraction, the decoder, the 16
columns and dummies, the sense timer, the control buffers and their wires included (Magic's, 2,876 devices once the
fingers are merged, the NAND2 stacks one finger each as in the macro's benches). Row 14 is written, every cell flipped,
then rows 15 and 14 are read, each control launched at the routed controller's arrival at the corner; no mismatch. By
hand (`signoff run signoff/knotrow_core.toml` on this tree, 83 s wall, 3.8 core-minutes, 53 to 57 s a run):

| corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| write errors, read errors (rows core_written, core_read_right: 0) | 0, 0 | 0, 0 | 0, 0 |
| least split at the fire, mV (row core_read_split: at least 78) | 226.6 | 185.0 | 262.4 |
| last sense output settled after the read's edge, ns (printed) | 1.56 | 2.53 | 1.11 |
| saen's fire, wordline's rise after the edge, ns (printed) | 0.87, 0.75 | 1.38, 1.18 | 0.61, 0.51 |

The settle at ss_cold is the macro's read_settle miss (signoff/pending, knotrow:spec:read_settle) on the drawn core.

## The controller's layout from its netlist

`make ctrl-layout` (scripts/ctrl_layout.sh, flow/blocks/) lays out the controller's kit-cell part from the netlist the
benches simulate (build/ctrl/knotrow_ctrl.v, make ctrl), with no synthesis, one block a supply: knotrow_ctrl_gated on
vddl and knotrow_ctrl_wake on vdda (the top's always-on part on vddc is hand-drawn, no kit cell). Each block goes
through the stock ORFS flow (ihp-sg13g2, 2 threads) to its GDS and LEF abstract in build/ctrl_layout/ (not committed):
Metal1 rails and TopMetal1 straps to the edge as its power pins (vddl or vdda, and vss). The gated block is laid out
to the macro's floorplan (doc/macro_floorplan.md): the die x = 0 .. 179.0 and 93.0 tall, its 79 pins on Metal2 at
fixed places (flow/blocks/knotrow_ctrl_gated_pins.tcl), each on the Metal2 track nearest its target (at most 0.235 um
off; the nine address and bank-enable pins on consecutive tracks 8.64 .. 12.48, at most 0.40 um off the decoder's
0.41 um pitch), the chip's inputs and outputs on the bottom edge at 1.92 um from x = 10.08 and 70.08; every pin's
layer and rectangle in build/ctrl_layout/knotrow_ctrl_gated_pins.txt, checked against the floorplan's. The wake
block's four pins are placed by the flow on Metal3 at its sides (knotrow_ctrl_wake_pins.txt). The flow may add
buffers, delay cells, tie cells and fill, and may not resize, swap or remove a cell of the netlist (the kit's other
cells dont_use; notes/ctrl-layout.md). Each routed block is timed as `make flow` times the flat one: slow (1.08 V,
125 C, RC x 1.11) and fast (1.32 V, -40 C, RC x 0.89), each in its own session, with flow/knotrow_ctrl.sdc's
constraints and 5 % derate on the block's ports (flow/blocks/*.sdc). scripts/ctrl_layout_measure.py reads the figures
(tests/test_ctrl_layout_measure.py). One run of `make ctrl-layout` on this tree (2026-12-22, 2 threads; 5 min 4 s
wall for both blocks; the wake block's column from a later run of `scripts/ctrl_layout.sh wake` at its flatter
outline, for the macro's top row):

| figure | knotrow_ctrl_gated (vddl) | knotrow_ctrl_wake (vdda) |
|---|---|---|
| die, um | 179.0 x 93.0 | 33.6 x 18.9 (24.0 x 24.66, 5 rows, in the first run) |
| core, um2; cells but fill in it | 14 898 (23 rows); 66.7 % (the netlist's own 8 394 um2: 56.3 %) | 348 (3 rows); 78.6 % (252 um2: 72.3 %) |
| cells: the netlist's (knotrow_ctrl_stat.txt); routed less fill | 571; 677 | 6; 9 |
| the netlist's cells in the routed netlist (6_final.v), same type | all 571: 566 by name, the 5 clock inverters on clk as the clock tree's one copy each (_481_ as _481__156, ...) | all 6: 5 by name, the tiehi as the flow's own |
| cells the flow added | 106 buffers: 71 buf_1, 2 buf_2, 1 buf_8, 16 buf_16, 16 dlygate4sd3_1; 1 451 fill | 3 buf_1; 23 fill |
| setup, hold slack at slow, ns | 0.1144, 0.2113 | 0.2078, 0.2389 |
| setup, hold slack at fast, ns | 0.5819, 0.0453 | 0.3797, 0.0703 |
| route violations (the router's and unrouted nets) | 0 | 0 |
| KLayout DRC of the GDS (the platform's minimal deck, ORFS's make drc): density rules; others | 12; 0 | 14; 0 |
| pins: signal, off the edge; power pins | 79, 0; vddl, vss | 4, 0; vdda, vss |
| run (flow, DRC, corner timing): wall, core-minutes | 184.4 s, 4.17 | 107.6 s, 2.41 |

The density rules are the chip's, met by its fill; a block alone fails each once. The gated block's placement is
timing-driven, the netlist's one buffer kept through it: with wirelength-driven placement the same outline missed
setup at slow by 0.323 ns (notes/ctrl-layout.md).

Each block's GDS was also checked with signoff's drc and lvs (`signoff run CONFIG --only drc,lvs`, the configuration
of kind analog with that block as its one cell, its layout build/ctrl_layout/BLOCK.gds and its schematic
build/ctrl_layout/BLOCK_routed.spice, the routed netlist as SPICE; not committed): the kit's full KLayout deck found
no violation in either (density off for a block, antennas not run), and Magic's extraction matched the routed
netlist in netgen, 5 922 devices and 81 ports for the gated block, 176 devices and 6 ports for the wake block
(19 s and 1 s).

The macro's LVS takes the controller as routed from build/ctrl_layout/knotrow_ctrl_routed.spice
(scripts/ctrl_routed_spice.sh, run by make ctrl-layout): the .subckt knotrow_ctrl of build/ctrl/knotrow_ctrl.spice,
its 87 ports in the same order, with the two routed netlists' 686 kit cells (677 on vddl, 9 on vdda: the netlist's
577 and the flow's buffers, delay cells and tie cells) and the hand-drawn domain drivers and wake switch as there;
scripts/check_routed_spice.py checks that against both (tests/test_check_routed_spice.py). Not done yet: the benches
on the routed netlist with its buffers and extraction, antenna rules.
doc/knotrow_ctrl_gated_layout.png shows the gated block (make ctrl-layout-png).

## The whole macro

`make macro` (layout/knotrow_macro.tcl, doc/macro_floorplan.md) places the drawn core, the power switches, the domain
drivers and the clamp units and the two routed controller blocks (make ctrl-layout), and draws their wires, the
supply straps and the pins: 182.92 x 212.5 um, 38,870 um2; build/macro/knotrow_macro.gds and .lef (not committed),
doc/knotrow_macro_layout.png (make macro-png). The magic run takes about 10 s; make ctrl-layout, which it needs,
5 to 6 minutes on 2 threads (7.5 core-minutes). What went wrong on the way: notes/macro-layout.md.

`signoff run signoff/knotrow_macro.toml` by hand (2026-12-22, 8 cores) and in the CI run of a602c1c: SIGNOFF PASS;
the first whole run by hand took 1 min 36 s wall and 2.5 core-minutes, the CI run's 1 min 58 s with -j 2.

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation (35 s); density rules not run (the chip's fill), antenna rules not run |
| LVS, Magic's flat extraction and netgen | pass against build/macro/knotrow_macro_lvs.spice (cells/knotrow_macro.spice less its CW_ estimates, bus bits as the layout's pins) with the routed controller (build/ctrl_layout/knotrow_ctrl_routed.spice) (24 s) |
| LEF | pass: size, pins on their nets' metal, all metal under a PIN or OBS |
| macro_area | 38,870 um2 as signoff measures the outline (at most 40,000) |
| macro_sleep_current | 11.49 nA from vdd at ff_hot, clock stopped, on the flat extraction (at most 50) |
| macro_controller_leakage (reported) | 31.32 nA from vddc at the same point; vddl 0.24 mV, vdda 0.05 mV at its end (in the CI run of e59673a the same) |
| planted fault macro_iso_n_via | caught by LVS |

Both supplies together, 42.81 nA, against 34.26 nA for the whole macro asleep in signoff/knotrow.toml's sleep bench
(CI run of 949ffc8: the blocks' extractions under the schematic top level, the synthesised controller; the same in
that of e59673a): the 8.6 nA more come from vddc after rst_n's release, through the always-on wake switch's clamp
stack, which wake_done, floating at about 0.1 V asleep, leaves conducting; with wake_done held at 0 V by hand the
drawn macro draws 22.39 nA from vddc (notes/wake-done-floating.md; signoff/pending, wake_done_floating_asleep).

## CPU

The CI run of c64adfd (fresh clone beside ../shared, empty HOME, 8 cores, alone; the netlists and benches of
a602c1c's, documents changed) ran on a slower host, where one hd run took 9.23 core-minutes: 127 minutes wall, 599.2
core-minutes, 64.9 hd-runs (signoff/pending, ci_time); a 2-core host of that speed about 300 minutes; its longest
run 18.9 minutes (memtest; 10.2 at an hd run of 5; challenge 18.7, 10.1). Each configuration's wall time: knotrow
68 min 55 s, knotrow_array 16 min 47 s, knotrow_column 4 min 31 s, knotrow_core 5 min 17 s, knotrow_decoder 9 min
10 s, knotrow_macro 4 min 25 s, knotrow_power 8 min 19 s. Per bench in hd-runs: hd 16.0, memtest 10.0, wakeup 9.2,
sequence 4.0, challenge 4.0, ber 3.8, the array 3.5, read_split 2.1, header_two_fingers 1.8, the decoder 1.6,
power 1.4, gated_outputs 1.1; the figures of every configuration are those of a602c1c's run on the same seeds.
Each bench's and fault's runs in the CI run of c64adfd, as .ci/run printed them (its rows under 0.1 core-minutes,
of cells' netlists and the logic bench, left out here):

```
configuration    bench or fault                            runs  longest min  core-min  2-core min  hd-runs
knotrow          spec/hd                                     16         10.2     147.7        73.9     16.0
knotrow          spec/memtest                                 5         18.9      92.4        46.2     10.0
knotrow          spec/wakeup                                 10          9.2      85.2        42.6      9.2
knotrow          spec/sequence                               16          2.5      37.0        18.5      4.0
knotrow          spec/challenge                               2         18.7      36.9        18.4      4.0
knotrow          spec/ber                                    16          2.3      35.0        17.5      3.8
knotrow_array    spec/array                                   6          5.6      32.0        16.0      3.5
knotrow          spec/read_split                             10          2.2      19.5         9.7      2.1
knotrow          faults/header_two_fingers                   13          6.2      16.2         8.1      1.8
knotrow_decoder  spec/decoder                                 5          3.5      14.9         7.5      1.6
knotrow_power    spec/power                                   5          2.9      12.7         6.3      1.4
knotrow          spec/gated_outputs                           2          4.9       9.7         4.9      1.1
knotrow          spec/wake_count                              5          1.7       8.6         4.3      0.9
knotrow          spec/pair_balanced                           5          2.3       8.3         4.1      0.9
knotrow_column   spec/column                                 10          0.9       7.2         3.6      0.8
knotrow          spec/flow                                    1          3.5       7.0         3.5      0.8
knotrow_core     spec/core_read                               3          2.7       7.0         3.5      0.8
knotrow          faults/bitcell_pullup_logic_width           14          1.9       4.3         2.2      0.5
knotrow          spec/sleep                                   1          3.5       3.5         1.8      0.4
knotrow          spec/pair                                   10          0.3       2.1         1.0      0.2
knotrow_macro    spec/macro_sleep                             1          2.0       2.0         1.0      0.2
knotrow_macro    faults/macro_iso_n_via                       2          1.0       1.4         0.7      0.1
knotrow_macro    cells/knotrow_macro                          1          1.2       1.2         0.6      0.1
knotrow_column   faults/column_wordline_via                   2          0.6       0.6         0.3      0.1
knotrow_decoder  faults/decoder_driver_via                    2          0.6       0.6         0.3      0.1
knotrow_core     faults/core_wen_via                          2          0.5       0.6         0.3      0.1
knotrow_array    faults/array_data_via                        2          0.5       0.6         0.3      0.1
knotrow_core     cells/knotrow_core                           2          0.3       0.4         0.2      0.0
knotrow_power    cells/knotrow_wake_switch                    2          0.1       0.2         0.1      0.0
knotrow_array    cells/knotrow_array                          1          0.2       0.2         0.1      0.0
knotrow_power    faults/power_decap_via                       5          0.1       0.2         0.1      0.0
knotrow          faults/wd_no_row_parity                      2          0.1       0.2         0.1      0.0
knotrow          cells/knotrow_array                          1          0.1       0.1         0.1      0.0
knotrow_decoder  cells/knotrow_decoder                        2          0.1       0.1         0.0      0.0
knotrow          cells/knotrow_decoder                        2          0.1       0.1         0.0      0.0
knotrow_power    cells/knotrow_logic_switch                   2          0.0       0.1         0.0      0.0
all                                                         250         18.9     596.2       298.1     64.6
one hd-run: 9.23 core-minutes
CI: 599.2 core-minutes, 64.9 hd-runs
```

The CI run of a602c1c (fresh clone beside ../shared, empty HOME, 8 cores, alone; as 949ffc8's, with make macro,
which lays out the controller's two blocks (make ctrl-layout), and the whole macro's configuration added): 60 minutes
wall, 299.3 core-minutes, one hd run 4.26 core-minutes: 70.2 hd-runs (at most 42 asked, aim 35: signoff/pending,
ci_time); a 2-core host about 150 minutes; its longest run 10.4 minutes (challenge; 12.2 at an hd run of 5). Each
configuration's wall time: knotrow 34 min 18 s, knotrow_array 6 min 38 s, knotrow_column 1 min 42 s, knotrow_core 2
min 25 s, knotrow_decoder 3 min 36 s, knotrow_macro 1 min 58 s, knotrow_power 4 min 48 s. The whole macro's
configuration: about 2 core-minutes (its bench 0.9, its fault 0.7, the extraction 0.4; DRC, LVS and LEF besides)
against the 15 asked; make ctrl-layout in the build, about 7.5 core-minutes on 2 threads. The CI run of e59673a (the
same but for the macro's pins on the 0.48 um grid and documents): 59 minutes, 288.7 core-minutes, one hd run 4.18:
69.1 hd-runs. The benches of signoff/knotrow.toml simulate the same netlists as in the CI run of 949ffc8 (52 minutes,
282.8 core-minutes, one hd run 4.21: 67.2 hd-runs), and their figures are the same on the same seeds. Each bench's
and fault's runs in the CI run of a602c1c, as .ci/run printed them:

```
configuration    bench or fault                            runs  longest min  core-min  2-core min  hd-runs
knotrow          spec/hd                                     16          4.6      68.2        34.1     16.0
knotrow          spec/wakeup                                 10          5.0      46.7        23.3     10.9
knotrow          spec/memtest                                 5          9.5      45.8        22.9     10.7
knotrow          spec/challenge                               2         10.4      20.6        10.3      4.8
knotrow          spec/sequence                               16          1.1      17.6         8.8      4.1
knotrow          spec/ber                                    16          1.1      16.2         8.1      3.8
knotrow_array    spec/array                                   6          2.3      12.5         6.2      2.9
knotrow          spec/read_split                             10          1.3      11.8         5.9      2.8
knotrow_power    spec/power                                   5          1.6       7.2         3.6      1.7
knotrow          faults/header_two_fingers                   13          2.7       7.1         3.6      1.7
knotrow          spec/gated_outputs                           2          3.2       6.4         3.2      1.5
knotrow_decoder  spec/decoder                                 5          1.5       5.9         3.0      1.4
knotrow          spec/wake_count                              5          0.9       4.6         2.3      1.1
knotrow          spec/pair_balanced                           5          1.3       4.3         2.2      1.0
knotrow_core     spec/core_read                               3          1.1       3.1         1.5      0.7
knotrow          spec/flow                                    1          1.5       3.0         1.5      0.7
knotrow_column   spec/column                                 10          0.4       2.6         1.3      0.6
knotrow          spec/sleep                                   1          2.6       2.6         1.3      0.6
knotrow          faults/bitcell_pullup_logic_width           14          0.7       1.5         0.8      0.4
knotrow          spec/pair                                   10          0.1       1.0         0.5      0.2
knotrow_macro    spec/macro_sleep                             1          0.9       0.9         0.5      0.2
knotrow_macro    faults/macro_iso_n_via                       2          0.5       0.7         0.4      0.2
knotrow_macro    cells/knotrow_macro                          1          0.4       0.4         0.2      0.1
knotrow_core     faults/core_wen_via                          2          0.3       0.3         0.2      0.1
knotrow_column   faults/column_wordline_via                   2          0.3       0.3         0.1      0.1
knotrow_decoder  faults/decoder_driver_via                    2          0.2       0.2         0.1      0.1
knotrow_array    faults/array_data_via                        2          0.2       0.2         0.1      0.1
knotrow_core     cells/knotrow_core                           2          0.1       0.1         0.1      0.0
knotrow_power    cells/knotrow_header                         2          0.1       0.1         0.1      0.0
knotrow_array    cells/knotrow_array                          1          0.1       0.1         0.0      0.0
knotrow_power    cells/knotrow_wake_switch                    2          0.1       0.1         0.0      0.0
knotrow_power    faults/power_decap_via                       5          0.0       0.1         0.0      0.0
knotrow          faults/wd_no_row_parity                      2          0.1       0.1         0.0      0.0
knotrow          cells/knotrow_array                          1          0.1       0.1         0.0      0.0
knotrow          cells/knotrow_decoder                        2          0.0       0.0         0.0      0.0
knotrow_decoder  cells/knotrow_decoder                        2          0.0       0.0         0.0      0.0
knotrow_power    cells/knotrow_logic_switch                   2          0.0       0.0         0.0      0.0
knotrow          cells/knotrow_wake_switch                    2          0.0       0.0         0.0      0.0
knotrow          cells/knotrow_logic_switch                   2          0.0       0.0         0.0      0.0
knotrow_power    cells/knotrow_column                         1          0.0       0.0         0.0      0.0
knotrow          cells/knotrow_header                         2          0.0       0.0         0.0      0.0
knotrow          cells/knotrow_column                         1          0.0       0.0         0.0      0.0
knotrow_column   cells/knotrow_column                         1          0.0       0.0         0.0      0.0
knotrow          spec/logic                                   1          0.0       0.0         0.0      0.0
knotrow_core     cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_decoder  cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_dfrbpq_1                        1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nor3_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand2b_1                        1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_and3_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand4_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nor2b_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_a22oi_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_buf_8                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_o21ai_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_xor2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_or2_1                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_buf_4                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_inv_1                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_inv_2                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_inv_2                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_decoder  cells/sg13g2_inv_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_a21oi_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nor4_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_and2_1                          1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_buf_8                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_and2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand3b_1                        1          0.0       0.0         0.0      0.0
knotrow_decoder  cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_and2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_a221oi_1                        1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_a21o_1                          1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_or3_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand3_1                         1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_buf_8                           1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_buf_4                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_buf_4                           1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_inv_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_mux2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand2_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_xnor2_1                         1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_inv_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nor2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_tiehi                           1          0.0       0.0         0.0      0.0
knotrow_macro    cells/sg13g2_buf_8                           1          0.0       0.0         0.0      0.0
knotrow_core     cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_macro    cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_macro    cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_array    spec/array_caps                              1          0.0       0.0         0.0      0.0
knotrow_column   spec/column_caps                             1          0.0       0.0         0.0      0.0
all                                                         250         10.4     293.0       146.5     68.7
one hd-run: 4.26 core-minutes
CI: 299.3 core-minutes, 70.2 hd-runs
```

Earlier runs:

The CI run of cba53e3 (fresh clone beside ../shared, empty HOME, 8 cores, alone; the macro's benches on the drawn array and power switches, the configurations of the drawn array, decoder, power switches and core new in CI): 66 minutes wall, 462.4 core-minutes, one hd run 6.68 core-minutes: 69.2 hd-runs (at most 42 asked, aim 35: signoff/pending, ci_time). Each configuration's wall time: knotrow 54 min 41 s, knotrow_array 4 min 43 s, knotrow_column 1 min 32 s, knotrow_core 0 min 22 s, knotrow_decoder 3 min 2 s, knotrow_power 3 min 25 s. Each bench's and fault's runs as .ci/run printed them (scripts/ci_bench_times.py: a run's wall time, one core a run):

```
configuration    bench or fault                            runs  longest min  core-min  2-core min  hd-runs
knotrow          spec/hd                                     16          7.2     107.0        53.5     16.0
knotrow          spec/wakeup                                 10          9.1      80.3        40.1     12.0
knotrow          spec/memtest                                 5         13.3      60.3        30.1      9.0
knotrow          spec/challenge                               2         17.8      35.0        17.5      5.2
knotrow          spec/sequence                               16          2.0      29.9        15.0      4.5
knotrow          spec/ber                                    16          1.9      27.2        13.6      4.1
knotrow_array    spec/array                                   6          4.3      23.9        11.9      3.6
knotrow          spec/read_split                             10          1.8      16.3         8.2      2.4
knotrow          faults/header_two_fingers                   11          4.8      12.8         6.4      1.9
knotrow_power    spec/power                                   5          2.6      12.1         6.1      1.8
knotrow_decoder  spec/decoder                                 5          2.7      10.8         5.4      1.6
knotrow          spec/pair_balanced                           5          2.7      10.2         5.1      1.5
knotrow          spec/gated_outputs                           2          4.9       9.6         4.8      1.4
knotrow          spec/wake_count                              5          1.7       7.6         3.8      1.1
knotrow_column   spec/column                                 10          0.9       6.7         3.4      1.0
knotrow          spec/flow                                    1          3.0       6.0         3.0      0.9
knotrow          faults/bitcell_pullup_logic_width           14          1.6       4.1         2.0      0.6
knotrow          spec/sleep                                   1          3.6       3.6         1.8      0.5
knotrow          spec/pair                                   10          0.2       2.0         1.0      0.3
knotrow_array    faults/array_data_via                        2          0.3       0.4         0.2      0.1
knotrow_decoder  faults/decoder_driver_via                    2          0.3       0.3         0.2      0.0
knotrow_column   faults/column_wordline_via                   2          0.3       0.3         0.1      0.0
knotrow_power    faults/power_decap_via                       5          0.1       0.2         0.1      0.0
knotrow_core     cells/knotrow_core                           1          0.1       0.1         0.1      0.0
knotrow          cells/knotrow_array                          1          0.1       0.1         0.1      0.0
knotrow_array    cells/knotrow_array                          1          0.1       0.1         0.1      0.0
knotrow          faults/wd_no_row_parity                      2          0.1       0.1         0.0      0.0
knotrow_decoder  cells/knotrow_decoder                        2          0.1       0.1         0.0      0.0
knotrow_power    cells/knotrow_header                         2          0.0       0.0         0.0      0.0
knotrow_power    cells/knotrow_wake_switch                    2          0.0       0.0         0.0      0.0
knotrow          cells/knotrow_wake_switch                    2          0.0       0.0         0.0      0.0
knotrow_power    cells/knotrow_logic_switch                   2          0.0       0.0         0.0      0.0
knotrow          cells/knotrow_header                         2          0.0       0.0         0.0      0.0
knotrow          spec/logic                                   1          0.0       0.0         0.0      0.0
knotrow          cells/knotrow_column                         1          0.0       0.0         0.0      0.0
knotrow          cells/knotrow_logic_switch                   2          0.0       0.0         0.0      0.0
knotrow_column   cells/knotrow_column                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/knotrow_column                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nor2b_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_buf_8                           1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand2b_1                        1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_inv_1                           1          0.0       0.0         0.0      0.0
knotrow_decoder  cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_buf_4                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_and2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand4_1                         1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_buf_4                           1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_and2_1                          1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_buf_8                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_and2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_or2_1                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_inv_2                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_a221oi_1                        1          0.0       0.0         0.0      0.0
knotrow_decoder  cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_buf_1                           1          0.0       0.0         0.0      0.0
knotrow_array    spec/array_caps                              1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_a22oi_1                         1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_buf_8                           1          0.0       0.0         0.0      0.0
knotrow_column   cells/sg13g2_inv_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_and3_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_inv_2                           1          0.0       0.0         0.0      0.0
knotrow_decoder  cells/sg13g2_inv_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nor2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_dfrbpq_1                        1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_a21o_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_mux2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand3b_1                        1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nor4_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_a21oi_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand2_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nor3_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_tiehi                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_xor2_1                          1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_or3_1                           1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_buf_2                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_nand3_1                         1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_inv_1                           1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_xnor2_1                         1          0.0       0.0         0.0      0.0
knotrow_power    cells/sg13g2_o21ai_1                         1          0.0       0.0         0.0      0.0
knotrow_array    cells/sg13g2_buf_4                           1          0.0       0.0         0.0      0.0
knotrow_column   spec/column_caps                             1          0.0       0.0         0.0      0.0
all                                                         231         17.8     467.6       233.8     70.0
one hd-run: 6.68 core-minutes
CI: 462.4 core-minutes, 69.2 hd-runs
```

The CI run of f4bdaf0 (fresh clone beside ../shared, empty HOME, 8 cores, alone; the same circuits and benches as
6ce7271's, the drive study not in CI): 50 minutes wall, 358.6 core-minutes, one hd run 6.18 core-minutes: 58.0 hd-runs
(59.2 counting the cells' rows), a 2-core host about 183 minutes; the longest run 14.3 minutes (challenge; 11.6 at an hd
run of 5). Per bench, core-minutes (hd-runs): hd 98.9 (16.0), wakeup 65.7 (10.6), memtest 53.4 (8.6), challenge 27.6
(4.5), ber 25.2 (4.1), sequence 24.5 (4.0), read_split 13.4 (2.2), header_tenth_width 9.9 (1.6), gated_outputs 8.7
(1.4), the column 8.6 (1.4), pair_balanced 8.6 (1.4), wake_count 6.1 (1.0), flow 5.6 (0.9), bitcell_pullup_logic_width
3.9 (0.6), sleep 3.7 (0.6), pair 1.7 (0.3). Still over the 42 hd-runs asked (signoff/pending, ci_time).

The CI run of 6ce7271, alone on the machine (a host where one hd run took 7.61 core-minutes, 1.6 times the run of
401e6a4's): 60 minutes wall, 431.4 core-minutes by .ci/run's count: 56.7 hd-runs, no run over 16.4 minutes
(challenge; 10.8 at an hd run of 5 minutes: over the 10 allowed). Per bench in hd-runs: hd 16.0, wakeup 10.2, memtest
8.6, challenge 4.3, sequence 4.2, ber 4.0, read_split 2.3, pair_balanced 1.6, gated_outputs 1.6, the column 1.4,
header_tenth_width 1.4, wake_count 1.1, flow 1.1, sleep 0.6. The sleep bench now runs the whole macro asleep over
three clock spans (120 ns against 60): 4.4 core-minutes, 0.6 hd-runs; gated_outputs, with the wake switch and the
clamps, stays at 1.6. Still over the 42 hd-runs asked (signoff/pending, ci_time); a 2-core host of this speed would
need about 216 minutes.

Each bench's CPU in that run, as .ci/run printed it (scripts/ci_bench_times.py; one hd run 7.61 core-minutes; the
rows with no CPU, cells and the logic bench, left out):

| configuration | bench or fault | runs | longest, min | core-min | 2-core min | hd-runs |
|---|---|---|---|---|---|---|
| knotrow | spec/hd | 16 | 8.0 | 121.7 | 60.9 | 16.0 |
| knotrow | spec/wakeup | 10 | 8.0 | 77.7 | 38.9 | 10.2 |
| knotrow | spec/memtest | 5 | 13.7 | 65.5 | 32.7 | 8.6 |
| knotrow | spec/challenge | 2 | 16.4 | 32.4 | 16.2 | 4.3 |
| knotrow | spec/sequence | 16 | 2.3 | 32.3 | 16.1 | 4.2 |
| knotrow | spec/ber | 16 | 2.1 | 30.2 | 15.1 | 4.0 |
| knotrow | spec/read_split | 10 | 1.9 | 17.6 | 8.8 | 2.3 |
| knotrow | spec/pair_balanced | 5 | 3.7 | 12.2 | 6.1 | 1.6 |
| knotrow | spec/gated_outputs | 2 | 6.1 | 12.1 | 6.1 | 1.6 |
| knotrow_column | spec/column | 10 | 1.4 | 10.9 | 5.4 | 1.4 |
| knotrow | faults/header_tenth_width | 7 | 3.9 | 10.5 | 5.3 | 1.4 |
| knotrow | spec/wake_count | 5 | 1.7 | 8.5 | 4.2 | 1.1 |
| knotrow | spec/flow | 1 | 4.2 | 8.3 | 4.2 | 1.1 |
| knotrow | faults/bitcell_pullup_logic_width | 12 | 1.5 | 4.4 | 2.2 | 0.6 |
| knotrow | spec/sleep | 1 | 4.4 | 4.4 | 2.2 | 0.6 |
| knotrow | spec/pair | 10 | 0.3 | 2.4 | 1.2 | 0.3 |
| knotrow | faults/wd_no_row_parity | 2 | 0.1 | 0.1 | 0.1 | 0.0 |
| knotrow_column | faults/column_wordline_via | 2 | 0.1 | 0.1 | 0.0 | 0.0 |

The benches' sum, 451.5 core-minutes, counts each run's own minutes; .ci/run's whole, 431.4 core-minutes (56.7
hd-runs), the process's CPU.

The CI run of 401e6a4, alone on the machine: 40 minutes wall (2454 s), 287.8 core-minutes by .ci/run's count, one hd
run 4.64 core-minutes: 62.1 hd-runs (63.1 counted by the runs' own minutes), no run over 11.9 minutes (challenge;
memtest 9.3, wakeup 6.8, hd 4.9). Per bench in hd-runs: hd 16.0, wakeup 12.4, memtest 8.9, challenge 5.1, sequence
4.5, ber 4.1, read_split 2.5, header_tenth_width 1.7, gated_outputs 1.6, pair_balanced 1.5, the column 1.4,
wake_count 1.1, flow 1.0. The CI run of 0949b33 (the same decks but vntol, on a host two times slower, with two other
simulations beside it): 85 minutes wall, 458.4 core-minutes, one hd run 11.40 minutes by its files; 56.3 hd-runs by
the runs' minutes (40.2 by .ci/run's CPU over those stretched minutes). Both over the 42 hd-runs asked (aim 35):
not met (signoff/pending, ci_time). The sequence bench went from 11 to 4.5 hd-runs; the wake-up bench, whose decks
did 6 % fewer Newton iterations than in the run of 464be2f, took 12.4 hd-runs against 9.4 there (the same decks' share
moves by 10 to 30 % between runs: 9.4 to 11.2 hd-runs in the runs of 464be2f, 27727f2 and the review's);
read_split, the core behind its header, 2.5 against 0.3. The locked rows' benches alone (hd, wakeup, memtest,
challenge, sequence, ber) come to 51 hd-runs in this run. A 2-core host of this speed would need about
core-minutes / 2 = 144 minutes against CI's 120: it would not land.

Cuts after the CI run of 27727f2, measured bench by bench with `signoff sim` at tt (two samples, wakeup at ss_cold
too) against the decks of ef5d12c on the same seeds, not yet in a CI run; counted in runs of the hd bench (4.3
core-minutes in the CI run of 464be2f), which stays as it was:
- the sequence bench runs chal_mode 1's two conditions, the ones its rows read; mode 0's three go to the evidence
  bench sequence_mode0 (notes/sequence-ci-mode1.md): 2,708 to 3,125 transient iterations a run against 6,757 to
  8,076 (16 seeds), the same mode-1 figures seed by seed; about 15 core-minutes in CI against 38.9, some 5.5 hd-runs
  less;
- the full-macro decks start 10 ns closer to pd falling (notes/asleep-span-shortened.md): 3 % of the wake-up deck's
  iterations, 0.8 % of the challenge deck's, about 1 core-minute; the output path's rising delay at ss_cold moved by
  10 to 12 ps with the step grid;
- the full-macro decks' step limit in windows around their edges (notes/full-macro-step-windows.md), tried and not
  kept: 4 to 4.7 % fewer iterations, the wake-up energy per bit 0.3 % lower and its droop 0.5 % higher.
From the 58 to 60 hd-runs of the last CI runs that makes about 52 to 54, over the aim of 42: the points that a step
limit forces take about two Newton iterations each, and the CPU is in the edges' clusters (signoff/pending, ci_time).

The CI run of 464be2f (the sequence mode: the sequence bench with five conditions, two of them in chal_mode 1; the
statistics decks' conditions by alter, without reset): 35 minutes wall (2121 s) and 248.3 core-minutes by .ci/run's
count, no run over 9.1 minutes; sums of runs 250.9, 2-core estimate 125.4 minutes. Per bench (core-minutes): hd 68.7,
wakeup 40.2, sequence 38.9 (five conditions; 35.9 with three in the second run of 4d578ba), memtest 38.9, ber 17.8
(22.6), challenge 17.7, header_tenth_width 5.5, gated_outputs 4.9, pair_balanced 3.5, wake_count 3.4, the column
3.4, flow 3.0. By hand at tt, sample 1, alone on the machine: the sequence deck of five conditions by alter 158 s
against 115 s for the three of 4d578ba by reset, each reset having cost 8 to 13 s of re-expansion and parsing
(notes/statistics-bench-cpu.md); ber's two resets likewise. The machine was lighter than in the runs of 4d578ba
(the same wakeup, memtest and challenge decks took 40.2, 38.9 and 17.7 core-minutes against 51.4, 41.5 and 22.5).
Met in that run: 35 minutes and 248.3 core-minutes against 40 and 300, no run over 15. The CI run of 27727f2, the
final code, with the same decks and netlists: 47 minutes wall (2873 s) and 330.5 core-minutes, no run over 11.2
minutes (hd 80.5, sequence 57.2, wakeup 52.0, memtest 44.3, ber 24.0, challenge 22.3, header_tenth_width 10.5,
gated_outputs 9.8, the column 8.4, pair_balanced 8.0; 2-core estimate about 2 hours 45 minutes): over both 40
minutes and 300 core-minutes. Its decks did the same work (the sequence deck of sample 1 6,938 transient iterations
in both runs, 175 s against 135 s; the challenge deck 649 s against 531 s) and every value in values.csv is the
same: the shared machine was slower, by up to 30 % a deck and 2.5 times in the column's configuration. So the budget
is met or missed by the machine's load; not met in any run: the aims of 30 minutes and 200 core-minutes, and a
2-core machine (about 2 hours 4 minutes to 2 hours 45 minutes against 120): signoff/pending, ci_time. make attack (not
in CI) takes 11.6 core-minutes, make model-sweeps about 3.

Two CI runs of 4d578ba, the final code (the same decks and netlists as d0e502e; scripts, Tcl and benches' shared
code only): the first took 45 minutes wall (2736 s) and 312.8 core-minutes, every bench slower alike with the same
work (the wakeup deck 7,401 transient iterations in both runs, 190.8 s against 179.0 s; the challenge deck 23,710,
681 s against 539; the hd deck 5,269, 247 s against 205): the machine, a shared virtual one, was slower, not the
decks. The second took 41 minutes (2484 s) and 285.4 core-minutes (the core-minutes within 300, the wall over 40 by one;
no run over 11.3 minutes): hd 69.7, wakeup 51.4, memtest 41.5, sequence 35.9, ber 22.6, challenge 22.5,
header_tenth_width 9.0, gated_outputs 7.7, pair_balanced 7.3, the column 6.4, wake_count 4.8, flow 4.3; 2-core
estimate 145.6 minutes. The budget of 40 minutes and
300 core-minutes is therefore met or missed by the machine's load as the runs stand: without a cut it has no
margin (signoff/pending, ci_time).

The CI run of d0e502e (the timed model's step): 39 minutes wall (2363 s) and 275.2 core-minutes by .ci/run's own
count, no run over 9.2 minutes; sums of runs 281.3 core-minutes, 2-core estimate 140.7 minutes. Per bench
(core-minutes): hd 76.6, wakeup 42.9, sequence 38.2, memtest 37.6, ber 25.7, challenge 18.2, the project's own rows
19.0 (gated_outputs 6.5, wake_count 5.0, pair_balanced 4.9, read_split 1.4, pair 1.2), sleep and flow 6.1, faults 11.1,
the column's configuration 5.8. What the step added: in the wakeup bench a pair deck (benches/model_pair.sp, 6 to 15 s
a run) in place of the cell deck (12 s) and a core's four shorts (benches/shorts.sp, about 55 s a run), 7.4
core-minutes in all (wakeup 35.5 in the run of 6c93875); in the hd bench the pair deck in place of the cell deck; in
make test, before the sign-off, a flow run for the Liberty view (3.2 core-minutes, about 2 minutes wall on two
threads) and the hostile bench (under a second). Not in CI: make pair-noise 7.8 core-minutes, make model-sweeps about
1.5. The same decks move by up to 30 % between runs with what shares the machine (sequence 29.1, 40.0 and 38.2
core-minutes in the runs of 6c93875, 5e0522e and d0e502e; hd 68.1, 65.8 and 76.6). Met: 39 minutes and 275.2
core-minutes against 40 and 300, no run over 15, with about a minute of wall time to spare; not met: the aims of 30
minutes and 200 core-minutes, and a 2-core machine (about 2 hours 18 minutes against 120).

The CI run of 6c93875 (the final code of the energy step: the gated_outputs bench added, the keepers off once
awake, lighter bitlines and buffers, pair_balanced's search fixed): 34 minutes wall (2075 s) and 249.5 core-minutes
by .ci/run's own count, no run over 10.6 minutes; sums of runs 257.6 core-minutes, 2-core estimate 128.8 minutes.
Per bench (core-minutes, against the budgets below): hd 68.1, memtest 40.8, wakeup 35.5, sequence 29.1, ber 22.3,
challenge 21.1, the project's own rows 18.3 (pair_balanced 5.2, its search now 23 steps and not 60; gated_outputs
6.1 at ff_hot and ss_cold, the bench this step added; wake_count 4.6, read_split 1.4, pair 1.0), sleep, logic and
flow 6.4, faults 10.8 (header_tenth_width 8.4), the column's configuration 5.4. The CI run of c10cc48 before it
(43 minutes, 302.4 core-minutes, a run of 15.3) shared the machine with other runs for its first 20 minutes and is
no budget figure. Met: 34 minutes and 249.5 core-minutes against 40 and 300, no run over 15; over their own budgets
still: memtest (40.8 against 25) and challenge (21.1 against 16). Not met: the aims of 30 minutes and 200
core-minutes, and a 2-core machine (about 2 hours 5 minutes, core-minutes / 2, against 120).

The CI run of 24469d3 (fresh clone beside ../shared, empty HOME, 8 cores): 33 minutes wall and 248.0 core-minutes of
CPU (.ci/run's own count, the simulations included), the macro's configuration 33 min 4 s, no run over 10.5 minutes;
every row's figure the same as in the run of 3755670. The CI run of 58f4fc3 after it (the 1.5 pF decap, the bias
print): 35 minutes, 262.3 core-minutes, no run over 11.3 minutes (hd 79.1, memtest 43.5, sequence 30.9: the same
decks, another load). The run of 8e259e2 before it (the wake-up deck at trtol 15 as
well, since returned to 7: notes/full-macro-trtol.md): 35 minutes, 260.9 core-minutes. The budget: 40 minutes and 300
core-minutes, no run over 15 (the aims 30 and 200). Before: the CI run of 3755670, 42 minutes and 309.3; of 27e0d45,
41 and 301.3; of bb1177d, before the timing change, 96 and 686.7. .ci/run prints each bench's and fault's runs at its
end (scripts/ci_bench_times.py: a run's wall time from its command line's file to its folder's last write; one core a
run, so the sums are core-minutes; the flow runs on two threads; a fault's own folder counts the time it waits for its
runs). The 2-core estimate is core-minutes / 2: runs side by side slow each other by 15 to 25 % whether two or eight
share the machine (shared/notes, measured here). The same bench moves by up to 20 % from run to run with what shares
the machine (sequence 34.6 and 42.0 core-minutes in the two runs above, with the same decks).

| bench | runs | longest run, min | core-minutes | 2-core estimate, min | budget | CI run of 24469d3 | CI run of 8e259e2 | CI run of 3755670 | before (CI run of 2be5509) |
|---|---|---|---|---|---|---|---|---|---|
| hd (with the model's part) | 16 | 5.3 | 79.1 | 39.6 | 100 | 67.9 | 70.9 | 80.8 | 120.4 |
| wakeup (with the model) | 10 | 4.2 | 39.0 | 19.5 | 40 | 39.1 | 30.1 (trtol 15) | 39.0 | 87.8 |
| memtest (on the core) | 5 | 9.2 | 43.5 | 21.7 | 25 | 37.8 | 42.2 | 62.2 (12.9 a run) | 143.6 |
| sequence | 16 | 2.1 | 30.9 | 15.5 | 30 | 34.6 | 42.0 | 42.2 | 154.0 |
| ber | 16 | 1.8 | 22.3 | 11.1 | 25 | 22.9 | 22.7 | 28.4 | 98.1 |
| challenge | 2 | 11.3 | 22.5 | 11.2 | 16 | 20.8 | 20.3 | 24.8 | 45.5 |
| the project's own rows: wake_count, pair_balanced, read_split, pair | 5, 5, 10, 10 | 1.2 | 11.7 | 5.9 | 20 | 11.0 | 16.1 | 17.5 | 45.4 (wordline benches, wake_count, pair, pair_balanced) |
| sleep, logic, flow | 1, 1, 1 | 2.5 | 5.9 | 3.0 | 12 | 5.6 | 6.6 | 6.8 | about 8 |
| faults: header_tenth_width, bitcell_pullup_logic_width, wd_no_row_parity, column_wordline_via | 7, 12, 2, 2 | 3.0 | 10.6 | 5.3 | 10 | 10.5 | 13.1 | 10.4 | about 20 |
| the column's configuration: column, column_caps | 10, 1 | 0.6 | 5.4 | 2.7 | 15 | 6.1 | 9.0 | 4.3 | 62.9 (CI run of 5638b52) |
| all (sums of runs) | 138 | 11.3 | 270.8 | 135.4 | 300 | 256.3 | 272.9 | 316.2 | about 790 |

The first columns are the CI run of 58f4fc3 (the final code: the 1.5 pF decap and the bias print; 35 minutes wall,
2135 s, and 262.3 core-minutes by .ci/run's own count). Met in the runs of 58f4fc3 and 24469d3: the whole (35 and 33 minutes, 262.3 and 248.0 core-minutes against 40 and
300), no run over 15 minutes (11.3 and 10.5), and every bench's budget but memtest (43.5 and 37.8 against 25),
sequence (30.9 and 34.6 against 30; 42.0 in the run of 8e259e2) and challenge (22.5 and 20.8 against 16); the faults'
10.6 and 10.5 count the waiting of their own folders (their runs took about 6.6). Not met: the aims of 30 minutes and
200 core-minutes, and a 2-core machine, where this CI would take about 2 hours 4 to 2 hours 11 minutes (core-minutes
/ 2) against the 120 a CI run may take (signoff/pending, ci_time). Where the rest goes, and what design change
would remove it (notes/ci-budget.md):
- hd: 256 core-shorts (16 seeds, two instances, eight shorts each: the specification's 128 bits an instance), about
  16 s of CPU each with every run's parsing and operating point counted, nearly all of it device evaluation at the
  shorts' control edges and fights; no design change within the specification removes it, and a looser solver moves
  bits (trtol 15 one of 256, a 200 ps fine step 15: notes/statistics-bench-cpu.md).
- memtest: two selftests of 49 cycles, 20,100 to 22,800 Newton iterations at about 5,300 time points for 510 ns, set
  by the edges that the controls and the 16 columns make every half cycle. Writes and reads of 1.5 cycles (the
  addresses and wd on falling-edge registers, doc/controller_timing.md) would take each selftest from 49 cycles to 37.
- challenge: 102 cycles of the full macro, 36 of them the set's 12 shorts of 3 cycles. A 2-cycle short needs the
  pair near balance to resolve faster: with the drawn 22 fF bitlines it took 6.46 ns of the 7.5 ns pulse at fs_hot
  (pair_balanced_margin 1.08 ns); with the redrawn 17.6 fF lines 5.85 ns (margin 1.67 ns, the CI run of c10cc48),
  still over the 5 ns a 2-cycle short would give it.
- sequence: three conditions a run, each with its reset and operating point (about 8 s) and two shorts.

What this step changed: the controller's timing (every full-macro transient shorter: wakeup 215 to 165 ns,
challenge 670 to 565 ns); memtest on the core (755 ns of full macro to 510 ns of core), then its step limit to 0.5 ns
and trtol 15 (notes/memtest-step-control.md); the challenge deck at trtol 15 (notes/full-macro-trtol.md); the
column's configuration started in .ci/run once the macro's configuration runs its faults, on the cores they leave idle; ber at three conditions with
one pair; sequence the reversed triple and its control; the wordline-order benches, ber's repeat and floor, the
reversed length-4 and length-5 challenges and, after these runs, column_rw to make targets; the wakeup bench's ramp
deck dropped (its model takes the ramp, sense and output delays and the cells' drawn parameters from its own
transistor run). Earlier attempts (notes/statistics-bench-cpu.md, notes/macro-bench-cpu.md): the clock as a digital
net, memtest from a powered start, the background held by behavioural sources in place of .ic, save lines of 64
names, the statistics decks' step limit in windows; tried and not kept: a 1 ns step limit throughout, 200 ps
throughout, looser vntol and abstol, the two configurations side by side.

Written down plainly, with their reasons:
- A shorting step takes 3 cycles with its wordlines up 1.5 cycles (7.5 ns), where the plan had 2 cycles and half a
  cycle: a pair near balance was left unresolved at ss_cold (notes/short-pulse-ss-cold.md). E0 to the capture edge is
  5L cycles for an L-row challenge (doc/controller_timing.md); valid rises half a cycle later.
- Writes take 2 cycles a row and a read 2 cycles: a one-cycle write and a one-cycle read were proposed and did not
  survive the review (doc/design_review.rst T2 to T4, notes/one-cycle-write-read.md): the decoder's select path is no
  slower than wl_en's, so an address may change only half a cycle after wl_en fell, and a capture 2.5 ns after the
  read's wordline left no room at ss_cold.
- The pair_balanced bench judges resolving time on nominal devices with a set imbalance: a search finds the
  column's balance point on one access device's threshold, then the pair runs 35 nV either side of it. 35 nV is
  1e-6 of that device's sigma over 0.8, so at most 1e-6 of column shorts fall closer to balance (the other eleven
  devices only widen the spread). The figure is the bench's own target, not one of the specification's.
- The challenge set (first answer from the power-up state, the reversed pair, lengths 3, 4, 5 with both
  backgrounds, three invalid challenges, a repeat) leaves selftest to memtest, which runs it on both backgrounds
  at every corner: one more selftest would add 250 ns of simulation to each challenge run.
- The shorted-pair bench (pair) is a transient from the complementary state, with mismatch, not a DC sweep: a DC
  solution cannot tell a stable equilibrium from an unstable one.
- memtest runs on nominal devices (its row has no samples) and judges writes and reads, not the power-up: its deck
  starts with vddv up and each cell holding the complement of the first selftest's background, held at the operating
  point as in the statistics decks, so that the first selftest flips every cell one way and the second every cell
  back (design review D9). It runs the core behind its header, not the full macro: its controls come through the
  controller's output pin cells in the controller's order of events, held to the RTL half cycle by half cycle over
  both selftests (tests/test_memtest_timing.py), and its sense outputs are loaded by the controller's input pins. On
  the full macro a run took up to 16.6 minutes (notes/memtest-run-length.md). The controller's selftest mask is
  therefore checked by the RTL and netlist benches (tests/ctrl_tb.sv, a bad cell planted in each background), not
  in memtest. (From a power-up, 256 symmetric cells needed a tilted latch each:
  notes/array-op-convergence.md.)
- The other full-macro decks hold only vddv at 0 V for the operating point; the unpowered array sits at 0 V by
  itself and powers up into the state its mismatch gives.
- In the full-macro decks the clock is a digital net straight into the controller's model in Icarus, which is all
  it feeds; the sleep bench's all-transistor controller keeps its clock pin. The valid edge comes 0.1 ns earlier
  than through the two clock buffers it replaced (notes/macro-bench-cpu.md).
- Every transient of more than one column runs at a 100 ps step limit or less (notes/memtest-step-limit.md,
  notes/statistics-bench-cpu.md), but memtest; the wordline-order benches at 10 and 5 ps
  (notes/wordline-timing-step-limit.md). memtest, which judges bits and whose every control edge is a breakpoint of
  its own sources, lets the step grow to 0.5 ns between edges and takes trtol 15, twice ngspice's default: 28 % fewer
  iterations at ss_cold, every sense output within 0.47 mV, each write's flip 19 ps later (notes/memtest-step-control.md).
  The challenge deck sets trtol 15 through xtrtol (ngspice cuts it to 1 under co-simulation): 16 % fewer
  iterations, every printed cell level on the same side of half supply (notes/full-macro-trtol.md). The decks that
  time edges or find a balance keep trtol 7: wakeup (at 15 its sense delay, which the timed model takes, moved by
  3.5 %), pair_balanced, read_split, pair, sleep and the model's ramp deck (at 0.5 ns it stopped with 'timestep too
  small' in the power-up at ss_cold); so do the statistics decks, where trtol 15 moved one bit of 256 on the hd deck,
  and a 200 ps fine step with it 15 (notes/statistics-bench-cpu.md).
  The statistics decks hold 100 ps in windows around each short's control edges and its fight and 1 ns between
  them: benches/step_window.va, a bench-side Verilog-A module on ground that carries no current and only bounds the
  time step, compiled by `make osdi` and loaded by the configuration. The same bits as at 100 ps throughout in the
  six runs compared, with 12 to 19 % fewer iterations.
- The ber bench's flips carry the solver's own floor, measured beside them by `make statistics-evidence` (ber_floor:
  the golden condition at half the step limit, on the same seeds); thermal noise is not simulated. In CI ber shorts
  one pair, (3, 8), at each of its three conditions: 16 bits a condition and seed, one response; hd keeps the
  specification's 128 bits an instance. The golden condition run again after the others (the draw kept across
  alterparam and reset, design review A4) is ber_floor's too, not CI's.
- wordline_skew_flips shorts four columns a sample; wordline_skew and column_sigma run on nominal devices with a set
  imbalance, as pair_balanced does. column_sigma (the column's mismatch referred to one access threshold) is run by
  hand, not in CI; its five corners took 181 to 227 s each on the schematic column. It alters its twelve devices by
  their schematic names, so it runs on the schematic column only (signoff sim --schematic).
- The sleep bench lets its time step grow to 1 ns once its clock has stopped (25 ns); its figures agreed with the
  100 ps run to 0.01 % (notes/macro-bench-cpu.md).
- The full-macro benches run the controller's synthesised netlist in Icarus (d_cosim) behind kit-cell pins: as
  transistors it cost 11.6 s of CPU per simulated ns (notes/controller-transistor-cpu.md). The sleep bench runs
  every device, the controller's 561 cells and its logic switch included.
- The timed model's fight is first order: the pair's balance, each cell device's drawn threshold, factuo, w and l
  weighed by a nominal pair's sensitivities at the corner (benches/model_pair.sp); the column's periphery offset
  and the rows' wordline skew are not in it. Its noise is an estimate from .noise, white only in the fights (the 1/f
  part printed apart).
- signoff/knotrow.toml lists leaf cells only (the drawn column, decoder, header, controller); the decks .include the
  array, core and macro from cells/. Every bench of both configurations simulates the column's extraction (Magic,
  capacitance only; resistance is not extracted), the statistics benches too, though the specification holds hd and
  the flips on the schematic: the configuration gives the column one netlist for every bench, and the run folders'
  cells.spice hold the extracted column. signoff's summary lines of kind models read 'on the schematic' for every row
  all the same. The decoder, header and controller are schematic.
- In signoff/knotrow_column.toml (kind analog) signoff simulates the kit's cells from their own layouts too, so the
  column fixtures' buffers run finger by finger; their rows stand for the decoder by its own row circuit
  (benches/row_driver.inc) rather than by kit inverters. The wordline-order bench's fixture takes vddv from the
  header, so its evidence configuration (benches/evidence/knotrow_column_evidence.toml) lists the header unlaid; the
  sign-off configuration no longer does.
- Cell nodes below the macro's levels are probed by their extracted names (xcol0.xc8_q for the schematic's
  xcol0.xc8.q): signoff renames probes only on a listed cell's top-level instance (notes/extracted-column-names.md).
- pair_balanced, wordline_skew and wordline_order alter one access device's threshold; on the extracted netlist the
  devices are numbered, so benches/device_bench.py finds that device by its nets (gate wl_3, one end on bl) and runs
  the deck as a command bench.
- The transient runs at reltol 1e-3 with gear and the KLU solver (notes/reltol.md, notes/macro-bench-cpu.md).

