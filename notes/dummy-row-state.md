# The dummy rows' latches left to the operating point

Seen: with the first dummy rows (plain bitcells, wordline on vss) the hd deck's operating point took 4 minutes
against 2 minutes 20 s, as gmin stepping had 64 free latches a run to settle (two a column, two cores). Holding
them by .ic failed: LVS could not tell a dummy's q from its qb (a cell whose access devices are both off is
symmetric), so the extraction named those nets by position (net_0_65_1_43) and the .ic on xdum_bot_q found no node
('IC on non-existent node', then '.ic syntax error' on the line).
Fix: the dummy row is its own cell, cells/knotrow_dummycell.spice, drawn as the bitcell with qb's Metal1 column
carried to the vddv rail, so its state is set by construction (q = 0) and needs no .ic. The top one is mirrored
left to right, so that each bitline sees one low node behind an off access device. The decks hold no dummy .ic.
