* column_caps test case: knotrow_column defined twice; ngspice simulates the first (2 fF on each line)
.subckt knotrow_column wl_0 preb eqb wen d saen out vddv vss
Cw0 bl vss 2f
Cw1 blb vss 2f
.ends knotrow_column
.subckt knotrow_column wl_0 preb eqb wen d saen out vddv vss
Cw0 bl vss 3f
Cw1 blb vss 3f
.ends knotrow_column
