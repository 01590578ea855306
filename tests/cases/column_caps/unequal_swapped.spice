* column_caps test case: unequal.spice with bl and blb exchanged: bl 2.0 fF, blb 3.0 fF (mismatch 40 %)
.subckt knotrow_column wl_0 preb eqb wen d saen out vddv vss
Cw0 blb vss 2.5f
Cw1 blb vddv 0.5f
Cw2 bl vss 2f
.ends knotrow_column
