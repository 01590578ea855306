* column_caps test case: no knotrow_column, only a cell with bitlines
.subckt knotrow_bitcell bl blb wl vddv vss
C0 bl vss 1f
C1 blb vss 1f
.ends knotrow_bitcell
