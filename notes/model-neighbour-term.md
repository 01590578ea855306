# The timed model's fight on the drawn array: a neighbour term

Seen: with the macro's benches on the drawn array's flat extraction the wakeup bench's model_bits_agree fell under
95 % (90.0 to 94.4 % at the five corners, notes/array-flat-in-macro.md; on this tree with the decoder's schematic,
2 samples: 94.38 % at tt, 93.13 % at ss_cold). The misses sat in columns 0 and 15 more than in any other (6 of 20 at
the two corners, where 2 of 16 columns would give about 2.5).

Cause: the model took each column's fight alone. In build/extracted/knotrow_array.spice Magic puts 0.4678 fF from
xcol{c}_blb to xcol{c+1}_bl (every c), 0.4605 fF from xcol0_bl to xduml_blb and from xcol15_blb to xdumr_bl, and
nothing larger between columns (0.002 fF bitline to the next sense amplifier's input); a line's total is 17.9 to
18.0 fF. It comes through the cells' Metal1 bitline pads, 0.40 apart under the shared vddv strap
(notes/array-dummy-columns.md). The columns sit at x = 3c with none mirrored (layout/knotrow_array.tcl), bl at 0.58
and blb at 2.42, so column c's bl lies beside column c - 1's blb and its blb beside column c + 1's bl; the dummy
columns' lines beside columns 0 and 15 are released from the precharge with the rest and hold no cell, so nothing
pulls them in a short.

Measured (benches/model_pair.sp, nine copies nb_AB made by benches/make_model_decks.py): the nominal pair between two
nominal neighbour columns on the same wordlines, the line beside bl pulled by A of its column's cells, the one beside
blb by B (2: the neighbour's cells agree on the value that pulls it, 1: they fight, 0: they agree on the other value
or it is a dummy). Read with the device weights, at the same time and against the same reference copy.

| corner | read at | N[1] (one cell pulls) | N[2] (two cells) |
|---|---|---|---|
| tt | 0.6 ns | 27.9 mV | 40.9 mV |
| ss_cold | 0.75 ns | 22.5 mV | 30.2 mV |

- Sign: a pull beside blb moves the margin toward q = 1, beside bl toward 0, as the physics has it (a lower blb draws
  the low cell's qb and spares the high cell's); the two sides mirror each other to the printed digit, and the two
  lines' shifts add (nb_12 at tt 0.01006 V against 0.01012 V from nb_10 and nb_02). Size: 0.468 of a line's 17.6 fF
  passes 2.7 % of the neighbour's swing; N[2] is 1.46 N[1] at tt and 1.34 at ss_cold, not 2: two cells on a line do
  not drop it twice as far by the read. The term is large against the fight's spread (the typical weights and the
  kit's spreads give about 100 mV for the difference of two cells), so it moves about one end-column fight in ten.
- First cut: the copies at the drawn 0.468 fF. Two pulling cells moved the split 0.35 V by 0.6 ns at tt, past the
  0.15 V linear range in which the device weights are read (29 and 45 mV). Kept: the copies couple a tenth of it
  (PAIR_NEIGHBOUR_SCALE) and the shift is scaled back, as the devices are moved by small steps.
- The neighbour's own outcome, tried by hand (not kept in the deck): the right neighbour fighting with its high cell's
  access threshold 20 to 100 mV off either way moved the pair's split at 0.6 ns by at most 0.5 mV of the reference.
  The term counts the cells before the short, not the neighbour's result.

The rule (model/knotrow_macro_model.sv, function fight): margin += N[n_blb] - N[n_bl], n_bl the cells of column c - 1
holding 1, n_blb those of column c + 1 holding 0, 0 beyond the array; each short's columns from the cells before it
(the loop had written column c before weighing column c + 1). A short from the checkerboard background fights in
every column, so an inner column's two neighbours cancel and only columns 0 (+N[1]) and 15 (-N[1]) move: in the
wakeup bench's 80 bits a sample, 10.

| run (`signoff sim signoff/knotrow.toml wakeup --corner C -j 2 --samples 2`) | tt | ss_cold |
|---|---|---|
| model_bits_agree before (the model without the term, same transistor runs) | 94.38 % (93.75, 95.00) | 93.13 % (95.00, 91.25) |
| after | 96.25 % (97.50, 95.00): met | 94.38 % (97.50, 91.25): not met |
| misses in columns 0 and 15, before / after | 3 / 0 | 3 / 1 |
| misses in the other columns, before / after | 6 / 6 | 8 / 8 |

Every transistor figure of the bench is the same before and after; the pair deck takes 4 s more a run (14.7 s); a
corner's two samples about 11 core-minutes. The end column still missed: ss_cold sample 1, column 0 of the wake-up
challenge, -37.6 mV before and -15.1 mV after, where the transistors gave 1. At ss_cold sample 2 (91.25 %) the
wake-up challenge's misses are columns 1 and 2 at -0.9 and -2.7 mV, within a few mV of balance.
The inner columns' 14 misses at the two corners all lie within 20 mV of balance; at tt five of six have the model's
margin above 0 where the transistors gave 0, as the common offset of about -2.5 mV in notes/bit-agreement-fit.md
would (no block deck measures it; not in the rule).
Left: the inner columns' misses, where the term cancels in these shorts; ff_hot, sf_hot and fs_hot and the hd bench
were not run with the term.
scripts/attack.py's scheme logic reads the model as one fight table a column, which the term breaks for challenges
of three rows or more (a column's later fights see its neighbours' results); not changed, not run.

Then the dummy columns were given cells (notes/array-dummy-columns.md): the end columns' lean came from the dummies'
empty lines, a bias of the array, not of the model. The rule now takes the dummy columns -1 and 16 as written with the
checkerboard those columns would hold, and, since the model draws no dummy device, a dummy cell left by a fight there
as unknown, half a pull, N linear between whole pulls (model/knotrow_macro_model.sv pulls and term; the logic and
hostile benches' copies; scripts/model_sweeps.py margins()). A short from the background then moves no column.
