# The shorted pair's noise at its balance point (make pair-noise)

An estimate from .noise (ngspice's devices are silent in transient), for the timed model's noise term in
majority-voted error rates. Bench: pair_noise in benches/evidence/knotrow_evidence.toml, a command bench
(benches/device_bench.py pair_noise) on the drawn column's extraction, typical process, nominal devices.

## Method
At each condition (golden 1.2 V 27 C, cold_low 1.08 V -20 C, hot_high 1.32 V 85 C):
1. benches/pair_noise.sp: pair_balanced's search (benches/pair_search.inc, shared) finds the balance point d0 as the
   delvto of row 3's bl-side access device XPG_Q; the search runs again with row 3's q-side pull-down XPD_Q 1 mV up,
   and the shift of the balance point per mV is the referral r from XPD_Q's threshold to XPG_Q's. Two transients
   (XPG_Q at d0 + 1 mV and at d0) give the decision window T: row 3's wordline at 50 % until the first run's split
   s = (q3 - qb3) + (q8 - qb8) leaves the balanced run's by 10 mV. 1 mV is of the order of the noise found, a
   column that noise can flip; a column ten times further from balance has a window shorter by tau ln 10.
2. benches/pair_noise_op.sp: the metastable point at d0 with the wordlines up and the precharge released (the
   sources' dc values), found by pinning q3 and q8 through 1 MH inductors and zeroing both pin currents
   (notes/pair-noise-metastable-op.md); all six pair nodes come out within 5 uV of one another. .noise there
   (default sparse solver: KLU breaks .noise), output cell 3's split v(q3, qb3), input a 0 V gate-series probe
   on XPD_Q (equivalent to its delvto: PSP adds delvto to the flat-band voltage). Not on XPG_Q: it carries no
   current at that point and its gain is 2e-5 of XPD_Q's (notes/pair-noise-referral.md).
3. benches/pair_noise_measure.py: the input-referred density S(f) = W + K/f from its values at 3 and 30 MHz (below
   the output's roll-off near 100 MHz; the fit misses the 9.5 MHz value by under 0.3 %). White: sigma^2 = W / (2T).
   Flicker: sigma^2 = K ln(f_hi / 1 MHz) with f_hi = 1/(2T): the band from one read to the next at 1 us up to the
   window's; drift slower than 1 MHz is common to repeated reads, does not average out in a majority vote, and is not
   counted here (K ln 10 per decade more: the figures give K). Both times r, as mV of XPG_Q's threshold.
Flicker and white were told apart by the spectrum's shape; a run with flicker off was not made (the kit's PSP cards
hold the flicker coefficients inside each device's subcircuit, out of reach of one altermod).

## Figures
Estimates from .noise on the drawn column's extraction, run by `signoff sim benches/evidence/knotrow_evidence.toml
pair_noise --corner tt` on the commit that adds this note (the same run as `make pair-noise`).

| condition | balance point d0 | window T | XPD_Q white density | flicker corner | r | noise_white | noise_flicker | total |
|---|---|---|---|---|---|---|---|---|
| golden 1.2 V 27 C | 4.4706 mV | 0.761 ns | 78.0 nV/rtHz | 6.19 MHz | 0.0774 | 0.155 mV | 0.038 mV | 0.159 mV |
| cold_low 1.08 V -20 C | 3.8602 mV | 0.724 ns | 65.0 nV/rtHz | 4.77 MHz | 0.0227 | 0.039 mV | 0.008 mV | 0.040 mV |
| hot_high 1.32 V 85 C | 5.2495 mV | 0.674 ns | 143.9 nV/rtHz | 8.75 MHz | 0.164 | 0.642 mV | 0.179 mV | 0.667 mV |

Metastable point: 0.5404 V (golden), 0.5114 V (cold_low), 0.5584 V (hot_high); gains from XPD_Q's probe to cell 3's
split at 1 MHz 13.5, 0.94 and 0.48, from XPG_Q's 2.9e-4, 4.5e-5 and 2.6e-5. build/pair_noise/noise.txt holds
`CONDITION white_mv flicker_mv window_ns`. CPU: 7.8 core-minutes for the three conditions (`time`, one ngspice
run at a time: user 7 min 48 s), four balance searches of about 1 minute each being most of it.

## Single-read error estimate
A column whose imbalance (referred to XPG_Q) is Gaussian with sigma_column flips on one read with probability
(1/pi) atan(sigma_noise / sigma_column). With sigma_column = 100 mV, an assumption here and not a figure of this
bench: 5.1e-4 (golden), 1.3e-4 (cold_low), 2.1e-3 (hot_high), from the totals above.

## What this leaves out
The noise of the wordline rise and the bitline collapse before the metastable phase is taken as that of the
metastable point; the window treats the decision as an average over T; r comes from static thresholds. One
extracted column, nominal devices, typical process only; no run with the schematic (the probes need the flat
column). Failures met: notes/pair-noise-metastable-op.md, notes/pair-noise-referral.md.
