# Cell nodes not found once the column was extracted

Seen: the first wakeup run at tt with the drawn column (signoff/knotrow.toml, the column's layout key set) stopped in
both samples with 'no such vector as v(xdut.xcore.xarr.xcol0.xc8.q)', while column_rw (signoff/knotrow_column.toml)
read the same kind of node, v(xcol.xc0.q), without fault.
Cause: the extracted column is one flat subcircuit, where the schematic's xc8/q is the net xc8_q. signoff rewrites a
probe written as in the schematic only on a listed cell's top-level instance (xcol.xc0.q became xcol.xc0_q in
column_rw's deck, .ic lines too); below a level that is not listed (xdut.xcore.xarr.xcol0, under the macro, core and
array) the deck's own name reaches ngspice unchanged.
Fix: benches/make_decks.py and benches/make_statistics_decks.py write the cell nodes by their extracted names
(xdut.xcore.xarr.xcol0.xc8_q); the decks with the column at the top level (column_rw, column, pair, the wordline
benches) keep the schematic's names, which signoff rewrites.
