* knotrow_dummycolumn: the array's end column (left and right), so that the first and last columns see a neighbour as
* an inner column does. Drawn (layout/knotrow_array.tcl): the column's strip of 16 cells and its dummy rows on the
* array's wordlines, over the column's precharge and write driver, live: its cells take the checkerboard a column -1
* or 16 would hold and fight in every short, so the end columns' outer bitlines are pulled as an inner column's
* neighbours pull them; no sense amplifier (its Metal2 lines only).
* Its blocks come from knotrow_column.spice, which knotrow_array.spice includes first.
.subckt knotrow_dummycolumn wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen d vddv vss
XDUM_BOT bl blb vddv vss knotrow_dummycell
XC0 bl blb wl_0 vddv vss knotrow_bitcell
XC1 bl blb wl_1 vddv vss knotrow_bitcell
XC2 bl blb wl_2 vddv vss knotrow_bitcell
XC3 bl blb wl_3 vddv vss knotrow_bitcell
XC4 bl blb wl_4 vddv vss knotrow_bitcell
XC5 bl blb wl_5 vddv vss knotrow_bitcell
XC6 bl blb wl_6 vddv vss knotrow_bitcell
XC7 bl blb wl_7 vddv vss knotrow_bitcell
XC8 bl blb wl_8 vddv vss knotrow_bitcell
XC9 bl blb wl_9 vddv vss knotrow_bitcell
XC10 bl blb wl_10 vddv vss knotrow_bitcell
XC11 bl blb wl_11 vddv vss knotrow_bitcell
XC12 bl blb wl_12 vddv vss knotrow_bitcell
XC13 bl blb wl_13 vddv vss knotrow_bitcell
XC14 bl blb wl_14 vddv vss knotrow_bitcell
XC15 bl blb wl_15 vddv vss knotrow_bitcell
XDUM_TOP blb bl vddv vss knotrow_dummycell
XPRE bl blb preb eqb vddv knotrow_precharge
XWD  bl blb wen d vddv vss knotrow_writedrv
.ends knotrow_dummycolumn
