# Transient tolerance of the full-macro benches

Run: the wake-up deck's first 60 ns at tt (benches/wakeup.sp, before any challenge), gear in both runs.
reltol 1e-4: 1,623 time points, 196 s of transient; reltol 1e-3: 1,030 points, 111 s.
The whole wake-up deck at reltol 1e-3 took 11.3 minutes and gave errors 0, unequal_columns 0, wake_ns 102.7.
The configuration uses 1e-3 with gear; 'timestep too small' was not met at tt. Every shorting bench also runs with
mismatch, so a bit decided by solver noise alone would show as a flip between the first answer and its repeat.
