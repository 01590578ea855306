# pair_noise: XPG_Q's threshold does nothing at the metastable point

Seen: .noise at the pair's metastable point, input-referred to a 0 V gate-series probe on row 3's bl-side access
device XPG_Q (the device whose delvto pair_balanced searches), gave an input-referred density near 1e-7 V2/Hz at
10 MHz: volts of noise over the decision window, which is no estimate. The ac gain from that probe to cell 3's split
was 2.9e-4 at 1 MHz (1.2 V 27 C), against 13.5 from a probe on row 3's q-side pull-down XPD_Q.
Cause: at the metastable point q3 = q8 = bl (0.5404 V, all six nodes within 1 uV), so XPG_Q has no drain-source
voltage and carries no current; its threshold has no first-order effect there. It decides the pair in the transient,
while the wordlines rise and the precharged bitline is pulled down through it, before the metastable phase.
Fix (benches/pair_noise_op.sp, pair_noise_measure.py): the noise is referred to XPD_Q, which carries the cell's
crowbar current at that point, and XPD_Q's threshold is referred to XPG_Q's by the shift of XPG_Q's balance point
when XPD_Q is 1 mV up (a second balance search in benches/pair_noise.sp). A first cut took that ratio from the two
decision transients' splits at the window's end instead: it moved by a factor 2 (1.2 V 27 C) to 70 (1.08 V -20 C)
between the 10 mV and 30 mV points, because XPD_Q is still off (qb3 low) early in the window; dropped for the balance
shift, which holds over the whole decision.
