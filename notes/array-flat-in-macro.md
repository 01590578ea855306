# The drawn array's flat extraction in the macro's benches: ber crawled, the model's agreement fell

Seen: with signoff/knotrow.toml simulating the drawn array's flat extraction (CI run of 7c9edd8, killed after 60
minutes), every ber run crawled from its first time points until the bench's 30-minute limit; by hand on its deck the
first 0.2 ns took 1,616 Newton iterations (59 s, with the dummy columns drawn whole too) against 157 iterations and
5.8 s for the first 6 ns on the columns extracted one by one. hd, wakeup, memtest, challenge and sleep ran through.
The wakeup bench's model_bits_agree fell to 90.0 to 94.4 % at the five corners (at least 95 %; 95.0 to 96.9 % on
the columns alone).
Cause: the crawl, not found (the ber deck's start, where its background holds release, against the flat extraction;
hd's deck, built the same way, ran). The agreement: the model takes each column's fight alone, while in the drawn array
each bl couples 0.468 fF to its neighbour's blb.
Fix: none yet. The macro's benches keep the array as 16 columns each extracted alone, with the dummy columns after
the 16 in the array's schematic so that the columns' mismatch draws stay (model_bits_agree at ff_hot 95.0 % by hand,
as in the CI run of f4bdaf0); signoff/pending, array_in_macro. The drawn array is signed off alone.
