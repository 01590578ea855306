* column_caps test case: bl 3.0 fF, blb 2.0 fF (mismatch 40 %)
.subckt knotrow_column wl_0 preb eqb wen d saen out vddv vss
Cw0 bl vss 2.5f
Cw1 bl vddv 0.5f
Cw2 blb vss 2f
.ends knotrow_column
