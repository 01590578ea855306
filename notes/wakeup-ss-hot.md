# The macro's wake-up at ss, 1.08 V, 85 C

`make wakeup-ss-hot`: the wakeup bench at ss, 1.08 V, 85 C (the slow corner's process and supply, hot), both
mismatch samples, schematic; not a CI corner. Run on 2026-12-19 on the wakeup deck and cells of commit c5f6dcb
(row drivers at 4x, the clock a digital net; the log says 'Doing analysis at TEMP = 85.000000' in both runs).

| figure | sample 1 | sample 2 |
|---|---|---|
| wake_ns (pd falling to valid) | 107.604 | 107.604 |
| vddv_ramp_ns (sleep falling to vddv at 95 %) | 11.46 | 11.08 |
| wake_margin_ns (first wordline less the latest of vddv and every bitline at 95 %) | 41.34 | 41.72 |
| pj_per_bit | 0.738 | 0.741 |
| vddv_droop_pct | 3.33 | 3.50 |
| final_split_min_v | 1.069 | 1.069 |
| errors, write_errors, unequal_columns, repeat_flips | 0 | 0 |

Every row of the bench was met. The target exits 1: model_agreement has no value until the timed model is built
(signoff/pending). The vddv ramp is the slowest seen (the header bench gave 10.4 ns at this condition); the
40 ns wake count leaves 41 ns of margin before the first wordline.
