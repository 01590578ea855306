* column_caps test case: the netlist cut off inside a capacitor line and before .ends
.subckt knotrow_column wl_0 preb eqb wen d saen out vddv vss
Cw0 bl vss 2f
Cw1 blb vss 2f
Cw2 bl
