* device_bench test case: the column's schematic as it will be once drawn, without its estimated bitline wire
.subckt knotrow_column wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen d saen out vddv vss
XC3 bl blb wl_3 vddv vss knotrow_bitcell
XC8 bl blb wl_8 vddv vss knotrow_bitcell
XPRE bl blb preb eqb vddv knotrow_precharge
XWD  bl blb wen d vddv vss knotrow_writedrv
XSA  bl blb saen out vddv vss knotrow_sense
.ends knotrow_column
