* knotrow_dummycolumn: the array's end column (left and right), so that the first and last columns see a neighbour as
* an inner column does. Drawn (layout/knotrow_array.tcl): the column's metal, poly and ties in all 18 rows with no
* transistor, above the column's periphery, which is live; the wordlines pass over it unconnected, out is left open.
* Its three blocks come from knotrow_column.spice, which knotrow_array.spice includes first.
.subckt knotrow_dummycolumn preb eqb wen d saen out vddv vss
XPRE bl blb preb eqb vddv knotrow_precharge
XWD  bl blb wen d vddv vss knotrow_writedrv
XSA  bl blb saen out vddv vss knotrow_sense
.ends knotrow_dummycolumn
