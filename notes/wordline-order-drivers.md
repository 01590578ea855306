# Wordline order: the row drivers sized for matching

Seen: the two rows of a short are raised by their own NAND2 and driver, and the first wordline up favours its
row's data. At tt the balance point moves 4.6 mV per ps of skew on an access threshold (wordline_skew bench; 2.1
to 8.2 mV/ps over the corners) against a column sigma of 100 mV referred to the same device (column_sigma bench,
by hand), and the decoder's row-pair skew had a sigma of 2.2 and 2.5 ps over the short pairs of two draws
(decoder_skew bench). That sets an estimated 6.7 % of bits by the order at tt, 4.1 % at ss_cold and 9.5 % at
ff_hot: (2/pi) atan(|S| sigma_skew / sigma_column). On the hd bench (15 of its 16 seeds, first cut of the
decoder) 53.6 % of the columns of a short took the first-risen row's data, as that estimate predicts (53.4 %).

Cause: Vt mismatch of the row NAND2's pull-down stack (1u NMOS) and the driver's 2u PMOS, the devices of the
rising edge; the wl_en edge is common to both rows.

Attempts (decoder_skew bench, two draws at each corner; sigma over the nine short pairs of a draw):

| row NAND2 / driver | tt | ss_cold | ff_hot | 10-90 % rise at tt | order share at tt (estimate) |
|---|---|---|---|---|---|
| 1u stack, 0.8u PMOS / 2u, 1u (first cut) | 2.22, 2.51 ps | 3.56, 4.14 | 1.65, 1.83 | 74 ps | 6.7 % |
| 2x: 2u, 1.6u / 4u, 2u; wl_en buffer 2x | 1.54, 1.68 | 2.41, 2.64 | 1.19, 1.26 | 48 ps | 4.7 % |
| 4x: 4u, 3.2u / 8u, 4u; wl_en buffer 4x | 1.15, 1.23 | 1.71, 1.84 | 0.93, 0.93 | 35 ps | 3.7 % |

Kept: 4x. It halves the skew sigma, as the square root of the area says. The faster edge raised the sensitivity a
little (wordline_skew bench with the 4x driver: 4.85 against 4.58 mV/ps at tt, 9.07 against 8.22 at ff_hot), so
the estimate moves from 6.7 to 3.7 % of bits at tt and from 9.5 to 5.8 % at ff_hot. Cost: 115 um of gate on wl_en_v, a 6u pin load for the controller; the wake-up lift of the wordlines
while vddv ramps rose from at most 0.126 V to 0.14 to 0.19 V (decoder bench at 27 C), still well under the
access threshold. Not tried: holding the equaliser until both wordlines are up would stop the first row from
marking the bitlines at all, but the specification releases precharge and equalisation before the
double-wordline pulse.
