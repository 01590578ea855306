* column_caps test case: a flat extracted column in Magic's format. bl: 1.5 + 0.25 + 0.2 + 0.05 (to blb) = 2.0 fF;
* blb: 1.0 + 0.45 + 0.5 + 0.05 (to bl) = 2.0 fF. Capacitors of the other subcircuit and off the bitlines do not count.
.subckt other bl blb vss
C0 bl vss 100f
C1 blb vss 50f
.ends other
.subckt knotrow_column wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen d
+ saen out vddv vss
X0 bl wl_3 xc3_q vss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
Cw0 bl vss 1.5f
Cw1 vddv BL 0.25fF
Cw2 bl wl_3 2e-16
Cw3 bl blb 0.05f
Cw4 blb vss 1f
Cw5 blb
+ vddv 0.45fF
Cw6 wl_3 blb 5e-16
Cw7 xc3_q vss 3f
Rfloat0 a_1_2# 0 1e15
.ends knotrow_column
