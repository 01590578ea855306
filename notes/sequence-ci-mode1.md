# The sequence bench in CI: chal_mode 1's two conditions alone

Seen: the sequence deck ran five conditions a seed (38.9 core-minutes in the CI run of 464be2f, 16 runs), of which
CI's rows read two: the stretch row reversed_sequence_hd takes chal_mode 1's (0,1,2) against (2,1,0), and
sequence_rows_equal counts unequal columns. Mode 0's (0,1,2), (2,1,0) and (1,0,2) gave printed figures only
(reversed_len3_mode0_pct, swapped_len3_pct, mode1_against_mode0_len3_pct, first_background_len3_pct and the order
figures of the first condition).
Change: benches/sequence.sp runs forward_mode1 and reversed_mode1 alone, by alter as before, the first from the
deck's own held levels. The five-condition deck is the evidence bench sequence_mode0 (`make statistics-evidence`,
benches/evidence/knotrow_evidence.toml), which prints every figure the sequence bench printed. The CI bench prints
reversed_len3_pct, first_background_len3_mode1_pct and unequal_columns, split_min_mv and wordline_skew_max_ps over
its own four steps; the order figures come from mode 0's first condition, so only sequence_mode0 prints them.

Runs: `signoff sim signoff/knotrow.toml sequence --corner tt --samples 2 -j 1`, the deck at ef5d12c (five
conditions) and the two-condition deck, side by side with 6 to 9 other runs on the 8 cores; ngspice's rusage after
each condition (cumulative); wall from the run folder's files.

| tt | sample 1, before | sample 1, after | sample 2, before | sample 2, after |
|---|---|---|---|---|
| conditions | 5 | 2 | 5 | 2 |
| total iterations | 7,953 | 3,180 | 7,887 | 3,156 |
| transient iterations | 6,938 | 2,774 | 6,877 | 2,752 |
| transient time points | 2,087 | 831 | 2,088 | 834 |
| transient CPU, s | 310.3 | 109.0 | 340.7 | 125.6 |
| wall of the run, s | 366 | 146 | 405 | 160 |
| reversed_len3_pct | 25 | 25 | 12.5 | 12.5 |
| first_background_len3_mode1_pct | 31.25 | 31.25 | 37.5 | 37.5 |
| unequal_columns | 0 | 0 | 0 | 0 |
| split_min_mv | 1200 | 1200 | 1200 | 1200 |
| wordline_skew_max_ps (over the conditions run) | 0.67 | 0.67 | 3.37 | 3.36 (mode 0's reversal gave 3.37) |

The mode-1 conditions did the same work in both decks (reversed_mode1: 1,388 transient iterations in each, sample 2),
their 256 printed cell levels a sample within 1.2e-10 V (sample 1) and 5e-12 V (sample 2) of the five-condition
deck's, none across half supply, and their eight wordline crossings the same to the printed digit: the draw is
kept across alter, and the operating point from the held levels does not depend on the conditions before it.
sequence_mode0 through `signoff sim benches/evidence/knotrow_evidence.toml sequence_mode0 --corner tt --samples 2`:
every cell level and figure the same as the five-condition CI deck's (the same deck, the same seeds): ones_pct 31.25
and 37.5, first_risen_pct 52.17 and 45.45, neighbour_agree_pct 53.33 and 40, reversed_len3_mode0_pct 0 and 0,
swapped_len3_pct 18.75 and 18.75, first_background_len3_pct 54.17 and 56.25, mode1_against_mode0_len3_pct 37.5 and
37.5.
All 16 seeds (`--samples 16`, the two-condition deck against sequence_mode0, the five-condition deck): reversed_len3_pct
and first_background_len3_mode1_pct the same seed by seed, 17.58 % (6.25 to 25 %) and 30.66 % over the 16, as in the
CI run of 464be2f; unequal_columns 0; the 256 mode-1 cell levels a seed within 2.4e-10 V, none across half supply;
2,708 to 3,125 transient iterations a run against 6,757 to 8,076. The wordline crossings were the same to the
printed digit but in seed 15, whose first step came 0.50 ps later on both rows in the five-condition deck (where it
is the fourth transient, not the first), its skew the same. sequence_mode0's means over the 16: reversed_len3_mode0_pct
0 %, swapped_len3_pct 18.36 %, mode1_against_mode0_len3_pct 38.48 %, first_background_len3_pct 55.21 %, as in the CI
run of 464be2f; ones_pct 47.27 %, first_risen_pct 54.68 %, neighbour_agree_pct 41.25 % (16 bits a seed).
Result: kept. A run costs 0.36 to 0.40 of the five-condition run's (its parsing and operating point stay): about 15
core-minutes in CI instead of 38.9, some 23 core-minutes (about 5.5 hd-runs) less.
