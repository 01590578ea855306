* knotrow_dummycolumn: the array's end column (left and right), so that the first and last columns see a neighbour as
* an inner column does. Drawn (layout/knotrow_array.tcl): the column's metal, poly and ties in all 18 rows with no
* transistor, the wordlines passing over unconnected, above the column's precharge and write driver, live, so that its
* bitlines precharge and swing with the writes as a neighbour's do; no sense amplifier (its Metal2 lines only).
* Its blocks come from knotrow_column.spice, which knotrow_array.spice includes first.
.subckt knotrow_dummycolumn preb eqb wen d vddv vss
XPRE bl blb preb eqb vddv knotrow_precharge
XWD  bl blb wen d vddv vss knotrow_writedrv
.ends knotrow_dummycolumn
