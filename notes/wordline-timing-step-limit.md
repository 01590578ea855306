# Wordline timing needs a step limit of 10 ps

Seen: an earlier cut of benches/wordline_skew.sp (preb and eqb straight from the controller's buffers) at tt.
With the 50 ps step limit of benches/pair_balanced.sp, the balance point on row 3's access threshold came out
at +45.4 mV with row 8's wordline set 10 ps early and -48.9 mV with it 10 ps late; at 20 ps, +45.4 and
-50.7 mV; at 10, 5 and 2 ps, +43.7 and -48.3 mV, the same to one bisection step (0.29 mV). The sensitivity read
-4.72 mV/ps at 50 ps against -4.60 at 10 ps and below. The skew measured between the two wordlines at half
supply was off the set skew by up to 0.60 ps at 50 ps, 0.35 ps at 20 ps and 0.10 ps or less at 10, 5 and 2 ps.
In benches/decoder_skew.sp (mismatch) the nine row-pair skews moved by up to 0.7 ps at 50 ps against 2 ps, and
by under 0.01 ps at 5 and 1 ps.
Cause: at 50 ps a wordline edge (75 ps from 10 to 90 %) takes one or two time points, and where they fall
moves it by a fraction of a picosecond.
Fix: wordline_skew runs at 10 ps and decoder_skew at 5 ps. wordline_skew_flips stays at 50 ps for its CPU and
reruns its zero-skew short at 10 ps beside it: no resolved value moved, in 8 column draws at each of the five
corners. Skews taken from benches that run at 50 or 100 ps carry errors of this size.
