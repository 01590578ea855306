* knotrow_column: 16 cells and two dummy rows on one bitline pair, with precharge/equaliser, write driver and
* StrongARM sense amplifier.
* Row r holds (r + c) mod 2 under the checkerboard; the array wires d per column.
* Drawn: layout/knotrow_column.tcl (make layout). Its wires come from the extraction, so this schematic has none.
.include knotrow_bitcell.spice
.include knotrow_dummycell.spice
.include knotrow_precharge.spice
.include knotrow_writedrv.spice
.include knotrow_sense.spice
.subckt knotrow_column wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen d saen out vddv vss
* dummy rows below row 0 and above row 15 (knotrow_dummycell: wordline on vss, state set): wl_0 and wl_15 get a
* neighbouring wordline on both sides, as rows 1 to 14 do; the top one mirrored, its low node behind blb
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
XSA  bl blb saen out vddv vss knotrow_sense
.ends knotrow_column
