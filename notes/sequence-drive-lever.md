# Sequence dependence: the short's drive and the cell as levers

Seen: the stretch row reversed_sequence_hd (at least 20 %, aim 30 %) reads 17.6 to 18.0 % in chal_mode 1 on
transistors. With independent pairs the reversed share is about (1 - r^2) / 2, r the share of pairs that resolve to the
same value whichever of their cells holds which data: 74.8 % as drawn (below).

Cause: the cell, more than the drive. On the timed model's pair weights at tt (benches/model_pair.sp, the model's typical
weights in model/knotrow_macro_model.sv) the access devices carry 81 % of a fight's variance (pg_qb, the low side's,
63 %; pg_q, the high side's, 18 %) and the low side's pull-down 18 %. A cell's strength holding 1 and holding 0 are
s1 = sum w_d x_d and s0 = sum w_d x_mirror(d); the two access weights have opposite signs (the high side's access
device protects its 1, the low side's carries its read current), so a cell whose access devices differ reads as a
value preference in both data states. The correlation of a pair's two margins is
rho = -sum w_d w_mirror(d) sigma_d^2 / sum w_d^2 sigma_d^2 = 0.64, and r = 1/2 + asin(rho) / pi = 0.72 (0.72 to 0.80 in
the model's fight tables on the ten corner samples of the CI run of 6ce7271, a scratch run).

Tried (make drive-study, benches/sequence_drive.sp: (0,1,2) and (3,4,5) against their reversals in chal_mode 1, from
the checkerboard and with the challenges' rows on the other background, then the forward ones at 1.08 V -20 C and
1.32 V 85 C; 8 seeds at tt; the core alone on an ideal supply unless said; build/drive/study.md):

| drive | r | reversed HD [95 %] | first-risen | flips cold / hot | same draws as drawn |
|---|---|---|---|---|---|
| as drawn (8/4 um driver) | 74.8 % | 20.1 % [16.9, 23.8] | 51.4 % | 2.93 / 4.10 % | - |
| driver 2/1 um | 73.8 % | 20.7 % [17.4, 24.4] | 52.2 % | 3.52 / 2.34 % | yes (3.0 % of step bits moved) |
| decoder without mismatch | 75.6 % | 17.0 % [14.0, 20.5] | 53.0 % | 3.32 / 2.34 % | no (the kit draws nothing for mm_ok=0) |
| vddv from the header, dipping to 1.101 to 1.106 V | 73.0 % | 21.9 % [18.3, 25.9] | 51.4 % | 2.23 / 4.24 % | yes; 7 of 8 seeds |
| a shared rail, a 1/0.13 um feed alone in the short (a slower edge) | 64.7 % | 25.3 % [20.9, 30.4] | 51.6 % | 0.94 / 4.69 % | yes (11.6 % of step bits moved); 5 of 8 seeds |
| the same rail fed in the short by a 2/0.13 um NMOS follower (a wordline under vddv) | - | - | - | - | no pair resolved: every column of every step unequal (768 in 4 seeds) |
| cells at PG 0.20 / PD 0.40 um | 71.7 % | 20.9 % [17.6, 24.6] | 51.9 % | 3.71 / 3.91 % | yes (10.1 % of step bits moved) |

On the model the driver's size moves rho by at most 0.06 (the pair deck at 1/0.5 to 16/8 um, a scratch run), and the
wider cell keeps the weight on its access devices (88 %, also a scratch run). The header's seed 7 stopped with 'timestep too small' at
38.9 ns in both forward conditions (node xi0.xdec.addr_a_0_b), as the solver does on these decks now and then
(notes/gated-outputs-timestep.md); with the shared rail, seeds 1, 3 and 7 lost one or two conditions to an
operating point that did not converge after the alter to the condition's data (gmin and source stepping failed, node
xi0.xdec.addr_a_0_b), so its figures are over 5 seeds; with the follower, seeds 1, 3, 5 and 7 did. The shared
rail's largest skew between a short's two wordlines is 36.5 ps (4.0 ps as drawn), yet the first-risen share stays at
51.6 %: the lower r comes from the cells meeting a slower edge, not from the row that rises first.

Found: a slower edge in the short lowers r (a shared rail fed by a 1 um PMOS alone: r 64.7 %, 25.3 % reversed), the
only option that did; the others leave r at 72 to 76 %. Not built: the rail's capacitance sets its first step and must
be extracted, a feed slow at fs_hot meets pair_balanced_margin (1.68 ns), en_b & ~wen races in selftest's two-row
writes (a registered short signal is needed), and the wide feed in series slows every read and write (design review
W2, W4, W6, W7).

Also left: a write-back mode in which every step fights (each next row written column by column with the complement of
the last resolved one: a write path from each column's sense latch, chal_mode two bits, a new order of operations in
the controller); not built (design review W15). The stretch row stays missed on pending.
