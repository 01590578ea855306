* column_caps test case: the schematic column, whose only capacitors are its estimated bitline wire (9 fF each);
* the bitcells' own capacitors are inside their subcircuit and do not count
.subckt knotrow_bitcell bl blb wl vddv vss
CX bl vss 1f
.ends knotrow_bitcell
.subckt knotrow_column wl_0 wl_1 preb eqb wen d saen out vddv vss
XC0 bl blb wl_0 vddv vss knotrow_bitcell
XC1 bl blb wl_1 vddv vss knotrow_bitcell
* estimated bitline wire
CW_BL  bl  vss 9f
CW_BLB blb vss 9f
.ends knotrow_column
