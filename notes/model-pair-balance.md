# The timed model's fight as the shorted pair's balance: attempts

The fit (notes/bit-agreement-fit.md) showed the model's race rule losing most of its agreement to its ln beta, which
moved each device's drawn w and l through the beta sensitivity, and a linear rule on the 48 drawn quantities
(threshold, ln factuo, ln w, ln l of the pair's 12 devices) reaching 96.3 % held out. Three attempts at a rule whose
parameters come from block decks at the corner, each scored on the same 4,096 fights (CI run of 6c93875, hd bench,
16 seeds at tt, extracted column), the model run in Icarus or its equation in Python on the run's printed draws:

1. The race kept, w and l given their own sensitivities: benches/model_cell.sp with copies moving each device's
   width and length by 15 % beside its threshold and factuo (its m). 93.77 % (a seed 91.8 to 95.7 %); a common
   offset added by hand, -3 mV of the high cell's access threshold, 94.0 %. Kept as the cell deck (fit_bits.py reads
   it); not the model's rule.
2. The balance measured: benches/model_pair.sp, two nominal cells on floating bitlines (17.6 fF, the drawn
   column's) raised by the decoder's row driver, in 50 copies each moving one device of one cell by a small step
   (5 mV, 2 %), the split s = (q_y - qb_y) + (q_x - qb_x) read a few times into the pulse. First cut: the row
   drivers' input stage was a kit inverter, which draws mismatch: the nominal copy was 7 mV off balance 0.5 ns in,
   and the weights broke the column's mirror symmetry (the high cell's pd_q +2.31 against the low cell's pd_qb
   +2.46, where they must be opposite). Fixed: the input stage as drawn devices with mm_ok = 0; the nominal copy
   then stays at 0 and the low cell's weights are the high cell's mirrored and negated to the printed digit
   (model_bench.pair_weights now fails a deck that breaks that).
3. The time the weights are read at. At tt, 0.4 ns after the drivers' input edge (every copy within 50 mV of the
   nominal one) 92.99 %; 0.5 ns 95.85 %; 0.6 ns 96.58 %; 0.75 ns 96.22 %; 1.0 ns 94.17 % (the splits saturate). The
   rule reads them at the latest time at which every copy is within 150 mV of the nominal one (0.6 ns at tt): a limit
   chosen on these 16 seeds, so the held-out figure is the CI run's, on other draws and corners. The model takes the
   24 weights of the high cell; a common offset would add about 0.2 % (-2 mV), not measured by a block deck, so 0.

What the rule leaves out: the column's periphery (a common offset, pair_balanced's balance point, 4.5 mV at tt), the
wordline skew between the two rows (3.75 mV a ps of the high cell's row leading, from the deck's late-wordline copy;
the rows' own delays are not in the model), vddv's droop in the full macro.

Also met: the first wakeup run with the pair deck (tt, 2 samples, by hand) read the weights at 0.4 ns, not 0.6: the
150 mV limit had been written into this note but the deck generator still held PAIR_LINEAR_V = 0.05. model_bits_agree
came out at 91.9 % at tt; with the constant set to 0.15 the same run's saved logs gave 96.1 % on the shorts' bits, and
the CI runs of 5e0522e and d0e502e 96.25 % at tt. Fix: the constant set, and benches/model_bench.py prints the time
it read (model_pair_read_ns) beside every run's figures.
