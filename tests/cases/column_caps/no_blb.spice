* column_caps test case: a capacitor on bl but none on blb
.subckt knotrow_column wl_0 preb eqb wen d saen out vddv vss
Cw0 bl vss 2f
Cw1 blb_x vss 2f
.ends knotrow_column
