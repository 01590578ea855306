# Sense timer: the kit's delay cells missed the split window

Seen (benches/read_split.sp on the drawn column with the core's drivers, 2 mismatch samples a corner): with the
read's wordline and saen raised at one edge, the bitlines reach 100 mV about 120 ps after the wordline's half-supply
crossing at ss_cold and 45 ps after it at ff_hot, where the split grows about 2.8 mV/ps. Delays built from kit cells:
dlygate4sd3 gave about 400 mV at ss_cold (far more delay than needed); dlygate4sd2 alone, sd2 with buf_1, and sd2 with
sd1 gave 1 to 4, 70 to 79 and 191 to 209 mV at ff_hot.
Cause: the kit cells' delay steps are coarse against a window of a few tens of picoseconds at ff_hot, and the slowest
cell overshoots by hundreds of mV at ss_cold.
Fix: knotrow_sense_timer, four hand-sized inverters (two with long channels, PMOS 1.0/0.36 um and NMOS 0.42/0.26 um)
ANDed with saen so that its fall passes through one gate: 116 to 127 mV at ff_hot, the worst corner, 214 to 328 mV
elsewhere. 0.35/0.25 um gave 99 to 111 mV at ff_hot, 0.38/0.27 um 142 to 153 mV. The fixture's wordline lags its
controls by a fixed 0.23 ns (the ss_cold figure), so at fast corners the real decoder's wordline comes earlier than
the bench's and the real split there is larger.
