# Control buffers sized by habit: buf_8 on preb, buf_4 on eqb and wen

Seen: the core's control buffers took 1.44 pJ from vddv in a 2-row challenge at tt (4 cycles of preb and eqb, 2 of
wen, 1 of saen and of wd), while the precharge they drive restored a full read swing to within 10 mV of vddv 1.16 ns
after the controller's edge at ss_cold, of its 2.5 ns half cycle. benches/control_buffers.sp, the commit of 2a0ad18:
the 16 drawn columns (knotrow_array), the decoder, the controller's output cells (eqb, wen, saen, wl_en from the
always-on and2_1, preb from a buf_1 after eqb's, wd from a buf_2) and 6 fF of wire, vddv on a source, 5 ps step.
Cause: the restore is the 0.4 um precharge PMOS's (0.94 ns to 95 % with buf_8); the buffer adds its delay and half
its edge. Past buf_4 a larger preb buffer turns the precharge on no sooner and lets go 5 ps sooner at most: its
input slows the buf_1 before it (buf_16 is slower than buf_8). The energy in a buffer beyond its load is its own
input, inner node and drains.

Rule, at ss_cold: each control's job done in at most half the time the array gives it. The bench leaves out the
rail's dip (47 mV through the header at ss_cold), mismatch, wire resistance and the clock's duty cycle, and the
restore is the slowest part of the half cycle, so the margin is on time, 2x:

- preb, eqb: restore (controller edge to both lines of a full read swing, and of a write, within 10 mV) at most
  1.25 ns; the release (both at half supply) ahead of the read's wordline, which rises at the same edge.
- wen, wd: the written line below 10 % at most 1.25 ns after the edge (the wordline rises 2.5 ns after it).
- saen: its edge is the StrongARMs' timing, so the split and the settled output must not move.

ss_cold, 5 ps step; energy a cycle from vddv at tt (the same deck, 20 ps). Rows 1 and 16 of preb and the eqb, wen
and saen rows other than the chosen and kept sizes are from runs with every buffer at that size.

| preb | fall, rise | on, off delay | restore read, write | release before wordline (half supply) | fJ a cycle |
|---|---|---|---|---|---|
| buf_1 | 262, 354 ps | 485, 559 ps | 1.32, 1.33 ns | -43 ps | 65 |
| buf_2 | 143, 180 | 445, 498 | 1.22, 1.25 | 19 | 77 |
| **buf_4** | 86, 106 | 422, 491 | 1.18, 1.21 | 26 | 90 |
| buf_8 (was) | 59, 65 | 438, 486 | 1.16, 1.21 | 30 | 134 |
| buf_16 | 47, 52 | 534, 615 | 1.25, 1.29 | -99 | 189 |

| eqb | fall, rise | on, off delay | fJ a cycle |
|---|---|---|---|
| **buf_1** | 173, 223 ps | 331, 384 ps | 57 |
| buf_2 | 106, 131 | 304, 343 | 64 |
| buf_4 (was) | 69, 85 | 287, 347 | 78 |
| buf_8 | 50, 55 | 297, 335 | 107 |

| wen | rise, fall | delay | written line low | fJ a cycle |
|---|---|---|---|---|
| **buf_1** | 316, 253 ps | 438 ps | 0.98 ns | 75 |
| buf_2 | 188, 153 | 362 | 0.86 | 82 |
| buf_4 (was) | 115, 97 | 347 | 0.85 | 97 |
| buf_8 | 68, 63 | 329 | 0.82 | 127 |

| saen | rise, fall | delay | split at saen's half supply | output settled | fJ a read |
|---|---|---|---|---|---|
| buf_2 | 499, 350 ps | 904 ps | 461 mV | 1.91 ns | 186 |
| buf_4 | 246, 183 | 837 | 380 | 1.76 | 201 |
| **buf_8 (kept)** | 128, 103 | 797 | 330 | 1.67 | 232 |
| buf_16 | 79, 68 | 831 | 356 | 1.68 | 286 |

| wd, wdb | wd rise, wdb fall | delays | fJ a cycle |
|---|---|---|---|
| buf_1, inv_1 | 432, 309 ps | 375, 307 ps | 152 |
| **buf_2, inv_2 (kept)** | 226, 164 | 306, 240 | 161 |
| buf_4, inv_4 | 128, 102 | 311, 220 | 178 |

eqb's size moves the restore by 0.01 ns or less (buf_1, 2 and 4 with preb at buf_2). buf_2 on preb meets the rule by
2 ps after a write (1.248 ns; 1.252 at a 20 ps step), releases 7 ps nearer the wordline and on the header's rail
restores 45 ps after buf_4: buf_4. saen at buf_4 saves 30 fJ a read and settles the outputs 0.09 ns later (1.76 of
the SDC's 2.0 ns): kept. wd and wdb at buf_1 and inv_1 save 9 fJ a challenge for a 0.43 ns data edge, and took 0.9
mV off the read's split at ff_hot (not traced): kept.

Fix: preb buf_4, eqb buf_1, wen buf_1 (cells/knotrow_core.spice; benches/column_fixture.inc,
wordline_pair_fixture.inc and wordline_skew_flips.sp follow). The buffers' energy in a 2-row challenge at tt: 1.436
to 1.132 pJ, 19 fJ a bit. The wakeup bench at tt (signoff sim, 2 samples, run by hand): energy_per_bit 0.7885 and
0.7886 to 0.7686 and 0.7686 pJ, 0.020 pJ a bit (0.32 pJ a challenge against this bench's 0.30); its other rows as
before. read_split at every corner, 2 samples: the split 0.5 to 2.8 mV smaller at its 20 ps step, 0.1 mV at 5 ps
(ff_hot: 130.0 and 143.3 mV against 130.1 and 143.4), the settle within 4 ps; column_function 0 at every corner. The
0.75 pJ target is 0.019 pJ a bit further: every buffer at buf_1 would take 0.010 pJ a bit more off and miss the
restore and saen rules.

With vddv through the header (--at header=1), ss_cold, buf_8, buf_4 and buf_2 on preb: the rail dips 47 mV; the
lines within 10 mV of the rail 1.26, 1.27 and 1.32 ns after the edge, 8.8, 8.9 and 9.3 mV under the idle rail at the
release and 0.003 mV apart; back within 10 mV of the idle rail 2.37 to 2.42 ns, the header's recovery. The precharge
lets go close to the read's wordline with the controller's output cells and the decoder in front: vddv on a source,
preb and eqb at half supply 26 ps before row 14's wordline (30 with buf_8), at 90 % 62 ps after it reaches 10 % (33
with buf_8); the split at the sense decision the same to 0.3 mV, and 535 mV at ff_hot either way.
