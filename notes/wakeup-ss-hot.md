# The macro's wake-up at ss, 1.08 V, 85 C

The slow corner's process and supply, hot: the slowest ramps with the hottest leakage; not a CI corner.

## The ramps against the wake count (make rail-ramps on commit e944f70)

benches/rail_ramps.sp at ss_cold with temp=85: the whole macro as transistors, nominal, the header's 1.0 pF decap
(notes/rail-ramps.md, every corner). The log says 'Doing analysis at TEMP = 85.000000'.

| figure | ss, 1.08 V, 85 C |
|---|---|
| vddv_ramp_ns (sleep falling to vddv at 95 % of vdd, the whole core on it) | 7.88 |
| vddl_ramp_ns (sleep falling to vddl at 95 % of vddc, the controller's gated part on it) | 13.50 |
| wake_done_ns (sleep falling to the controller's wake_done) | 15.07 |
| vddv_count_margin_ns | 7.19 |
| vddl_count_margin_ns | 1.57 |

vddl is the later rail here and the count covers it by 1.57 ns, the least of the six runs; vddv is 3.2 to 3.6 ns
sooner than with the 4 pF decap below.

## The full wake-up (make wakeup-ss-hot, 2026-12-19, commit c5f6dcb)

The wakeup bench, both mismatch samples, schematic, on the wakeup deck and cells of commit c5f6dcb: the header's 4 pF
decap, the wake count of 8 cycles (40 ns), row drivers at 4x, the clock a digital net; the log says 'Doing analysis
at TEMP = 85.000000' in both runs. Not rerun since.

| figure | sample 1 | sample 2 |
|---|---|---|
| wake_ns (pd falling to valid) | 107.604 | 107.604 |
| vddv_ramp_ns (sleep falling to vddv at 95 %) | 11.46 | 11.08 |
| wake_margin_ns (first wordline less the latest of vddv and every bitline at 95 %) | 41.34 | 41.72 |
| pj_per_bit | 0.738 | 0.741 |
| vddv_droop_pct | 3.33 | 3.50 |
| final_split_min_v | 1.069 | 1.069 |
| errors, write_errors, unequal_columns, repeat_flips | 0 | 0 |

In that run every row of the bench was met. The target exited 1: model_agreement had no value until the timed model
was built (signoff/pending). Its vddv ramp was the slowest then seen (the header bench gave 10.4 ns at this
condition); the 40 ns wake count left 41 ns of margin before the first wordline.
