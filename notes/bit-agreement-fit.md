# Why the timed model's shorts agree on 84 % of the hd bench's bits: a fit

Data: the CI run of commit 6c93875, hd bench (benches/model_bench.py hd on benches/hd.sp), 16 seeds at tt, the
extracted column; run folders spec/hd/tt_sample_1 to 16 of that run. The bench: a 1.2 V supply at 27 C, two cores
(xi0, xi1), each its own mismatch draw, its cells set to the checkerboard of background 0 at the operating point;
precharge and equaliser released at 7.65 ns, then eight shorts of row pairs (0,1) ... (14,15), one after another,
each a 7.5 ns wordline pulse through the core's own decoder and drivers; the cells read at their nodes 2 ns after
precharge is back. 2 x 8 x 16 = 256 fights a seed, 4,096 in all. Nothing was simulated for this note:
`make fit-bits RUN=<that run>` (scripts/fit_bits.py) reads the run's folders.

A fight: cell x holds q = 0 (the low cell), y q = 1 (the high cell); the outcome is 1 where the pair settles to
q = 1. Features: each device's drawn delvto, factuo, w and l (printed in transistor/run.log), the model's per-cell
figures (params_i*.txt, checked against the draw and cell/run.log), the step's wordline skew (the log's ta, tb).
Rules fitted on seeds 1 to 8 (2,048 fights), scored on seeds 9 to 16 (2,048), by logistic regression with a weak fixed
ridge; the held-out column is the answer. Rule (a) gives 84.448 % over the 16 seeds, the run's mean
model_agree_pct (84.448 %), and each seed's own figure.

| rule | terms | in-sample | held-out |
|---|---|---|---|
| a: the model's rule as it stands | 0 | 83.79 % | 85.11 % |
| a2: the model's rule, beta from factuo alone (w and l left out) | 0 | 90.38 % | 90.62 % |
| b: the two race terms ln t_y, ln t_x, free weights (b+: and an offset) | 2 (3) | 83.98 % (83.84) | 84.81 % (85.16) |
| c: 24 drawn quantities (12 devices x threshold, ln beta), no offset (c+: one offset) | 24 (25) | 88.09 % (88.18) | 87.99 % (88.09) |
| d: (c) and an offset per column | 40 | 88.62 % | 87.26 % |
| e: (d) and a term per row pair (e2: the even row's advantage per pair) | 47 (48) | 88.72 % (88.09) | 87.16 % (87.30) |
| f: (d) and the step's wordline skew | 41 | 88.43 % | 87.65 % |
| g: (d) and the squares of the 24 (h: and all 276 products) | 64 (340) | 88.67 % (92.77) | 87.50 % (84.13) |
| i: 48 drawn quantities (threshold, ln factuo, ln w, ln l apart) | 48 | 97.46 % | 96.29 % |
| i+: (i) and one offset | 49 | 98.05 % | 97.22 % |
| j: (i) and an offset per column (k: and a term per row pair) | 64 (71) | 98.54 % (98.39) | 96.58 % (96.09) |
| l: (j) and the wordline skew | 65 | 98.68 % | 97.51 % |
| m: (i), one offset and the wordline skew | 50 | 98.73 % | 98.29 % |

Weights, in mV of threshold of the low cell's bl access device (x.pg_q), positive toward q = 1: a threshold weight is
per mV of that device, a factuo, w or l weight per 1 % of it. (c), ln beta whole, logit 0.079 a mV of x.pg_q:

| device | x vt | x beta | y vt | y beta |
|---|---|---|---|---|
| pg_q (bl) | +1.00 | -1.07 | +0.59 | +0.24 |
| pd_q | +0.78 | -2.16 | +0.06 | -0.04 |
| pu_q | -0.07 | -0.17 | -0.35 | +0.65 |
| pg_qb (blb) | -0.66 | +0.09 | -1.06 | +1.31 |
| pd_qb | +0.00 | +0.59 | -0.84 | +2.26 |
| pu_qb | +0.35 | -0.77 | +0.18 | -0.01 |

(d) moves these by at most 0.1; its column offsets -3.3 -0.2 -10.8 -9.3 +2.3 -2.0 -8.6 -10.4 -0.3 +4.7 -11.4 -3.4
-1.0 +0.1 -5.3 -4.3 mV (mean -3.95, sd 4.95). (i), ln beta in its parts, logit 0.182 a mV of x.pg_q:

| device | x vt | x factuo | x w | x l | y vt | y factuo | y w | y l |
|---|---|---|---|---|---|---|---|---|
| pg_q (bl) | +1.00 | -3.22 | +2.62 | +2.23 | +0.57 | -0.70 | +1.89 | +0.23 |
| pd_q | +0.80 | -2.54 | -2.16 | +0.01 | +0.03 | -0.01 | +0.41 | -0.17 |
| pu_q | -0.02 | +0.13 | -0.19 | -1.50 | -0.36 | +0.95 | +0.24 | -0.55 |
| pg_qb (blb) | -0.62 | +1.00 | -1.91 | -0.80 | -1.04 | +3.34 | -2.27 | -2.42 |
| pd_qb | -0.02 | -0.02 | +0.56 | +0.22 | -0.80 | +2.79 | +3.26 | +0.18 |
| pu_qb | +0.33 | -0.89 | -0.27 | +0.69 | +0.11 | -0.17 | +0.18 | +0.52 |

The two halves of the pair mirror each other (x.pg_q against y.pg_qb: +1.00 / -1.04, -3.22 / +3.34, +2.62 / -2.27,
+2.23 / -2.42), as they should. (m)'s offset is -2.47 mV and its skew +1.90 mV a ps of the high cell's row leading.

## What the fit says

- The gap is a missing term, not the weights. Free weights on the model's own two race terms gain nothing (b: 84.8 %
  held-out); free weights on the 24 quantities the model uses (threshold and ln beta) reach only 88 %. Splitting ln beta
  into its drawn parts, ln factuo, ln w and ln l, takes the same fit to 96.3 %. At the cell's sizes (access 150/130 nm,
  pull-down 300/130 nm, pull-up 150/260 nm) a drawn w or l does not act as beta: the access device's w acts against
  its beta (+2.6 mV a % against factuo's -3.2: a wider access device fights as a weaker one), its l at two thirds of
  beta, and the pull-down's l not at all. The kit draws w and l on their own (dw 4 nm, dl 2 nm: 2.6 % and 1.5 % of the
  access device, as large as its factuo's 3.6 %), and the model moves them through the beta sensitivity, with the
  wrong sign for w on both access devices. Leaving w and l out of the model's strengths, with its own sensitivities
  and no fit, already gives 90.5 % over the 16 seeds (a2).
- Periphery offset per column: none beyond one common offset. The column offsets fitted on seeds 9 to 16 do not
  follow those of seeds 1 to 8 (correlation -0.02 in (d), -0.29 in (j)), and the residuals share nothing within one
  column of one instance (covariance +0.0003 against a residual variance of 0.017 in (m)), so neither a drawn
  per-column offset nor a per-sample periphery mismatch shows. One offset of about -2.5 mV of x.pg_q toward q = 0
  (the low cell's data) holds in both halves and is worth 0.9 % (i to i+).
- Row terms: none (k 96.09 % against j's 96.58 %); the misses spread evenly over the row pairs and the two instances.
- Wordline order: the step's measured skew is worth 1.1 % (i+ 97.22 to m 98.29 %): +1.9 mV of x.pg_q a ps by which
  the high cell's row leads; the run's skews reach 3.6 ps (sample 1), so up to 7 mV.
- Nonlinearity: none that the data can show. Squares of the 24 add nothing (g), all products overfit (h: 92.8 % in,
  84.1 % held out). Every held-out miss of (m), 35 of 2,048, lies within 10 mV of balance, 17 of them within 2 mV.

## What a rule from block decks would need

1. Each cell device's sensitivity to its own w and l, apart from its beta (benches/model_cell.sp copies with w and l
   stepped, as the threshold and m are now), at each corner, and model_bench.strengths moving the cell by them: the
   step from 85 % to about 96 % held-out, by the fit.
2. The column's common balance shift, about -2.5 mV of x.pg_q at tt (a pair of nominal cells in the extracted
   column, as benches/pair_balanced.sp does), per corner.
3. The wordline order within a short: each row's wordline delay from the decoder deck (benches/decoder_skew.sp) at
   the corner and the pair's sensitivity to it, about 1.9 mV of x.pg_q a ps at tt.
No per-column periphery offset is needed at this sample size. The figures here are from one corner (tt) and one
bench; the weights at the other corners are not fitted (the hd bench runs at tt alone).

Not done: the cell deck's w and l sensitivities, and the model with them (the fit's 96 to 98 % is an estimate of what
such a rule would reach, not a model run).
