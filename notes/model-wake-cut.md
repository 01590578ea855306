# The wake-up with the count cut below the vddv ramp: transistors and model

`make model-wake-cut` (WAKE_CUT = 1): a copy of the project with the always-on controller's WAKE_CYCLES at 1 in
place of 8, its controller rebuilt, and the wakeup bench (benches/model_bench.py wakeup: block decks, transistor
wake-up, model) at tt, both samples, on the extracted column. Run once on commit 1a3fa1a.

| figure | sample 1 and 2 | with the count of 8 (the same bench, tt) |
|---|---|---|
| wake_ns, transistors | 75.06 and 75.07 ns | 110.08 to 110.10 ns |
| model_wake_ns | 80.24 and 80.25 ns | 110.25 ns |
| model_error_pct | 6.89 and 6.90 % | 0.15 % |
| model_count_short | 1 | 0 |
| model_wake_margin_ns (vddv up to the edge that ends the count) | 2.38 to 2.54 ns | about 30 ns |
| vddv_ramp_ns, transistors and model's ramp deck | 7.45 to 7.62 ns, the same in both | |
| wake_margin_ns, transistors (first wordline less vddv and every bitline at 95 %) | 10.08 to 10.24 ns | 45.08 to 45.24 ns |
| errors, write_errors, unequal_columns, transistors | 0 | 0 |

The model follows the ramp, not the count alone: with the count cut, its wake count ends 2.4 to 2.5 ns before vddv
is up, so it holds its clock until then and flags the count as short; its answer comes 5.2 ns after the
transistors'. The transistors' macro still answered right: its first wordline still rose 10.1 ns after vddv and every bitline
reached 95 % (wake_margin_ns), the accepting edge, the check and the first write coming after the count; the model
does not credit that time. The bench's
run of signoff sim ended non-zero because model_bits_agree was missed (81.25 %, as with the full count).
