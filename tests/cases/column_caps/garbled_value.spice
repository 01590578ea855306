* column_caps test case: a capacitor value that is no number
.subckt knotrow_column wl_0 preb eqb wen d saen out vddv vss
Cw0 bl vss 2f
Cw1 blb vss 2.0q
.ends knotrow_column
