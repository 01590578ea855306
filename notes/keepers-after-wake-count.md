# Wordline keepers off after the wake count: what broke on the way

Seen (CI run of ed68d1c): the planted bitcell_pullup_logic_width fault was not caught: one of its pair runs at tt
stopped with "timestep too small" on a row driver's wl_b in the vddv ramp, so no row went from pass to fail.
Cause: the column fixture's row drivers (benches/row_driver.inc) had their keepers tied off for every bench, also in
pair.sp, whose vddv ramps through the header; with the fault's strong pull-ups the unheld wordlines stalled the
solver. Fix: the fixture's keepers take wl_keep from an inv_1 on a wake_done source, as the controller makes it
(pair.sp: wake_done rises 15 ns after sleep falls; column, read_split, column_rw: awake throughout). The fault's
pair runs then fail pair_resolves at tt in both samples (by hand), and signoff caught it in the CI runs of c10cc48
and 6c93875.

Seen (same run): pair_balanced gave no figures: its deck's drivers became sg13g2_buf_1, which its bench's cell
list in signoff/knotrow.toml lacked ("unknown subckt"). Fix: listed.

Seen (by hand, the first gated_outputs runs): its measures found nothing (v(vddc), used for the half-supply level,
was not saved), then a window measure of wl_keep read exactly 0, which signoff treats as a window outside the run.
Fix: vddc saved; the window measure dropped (wl_keep's fall is measured as t_awake).
