* device_bench test case: flat.spice without row 3's bl-side access device: none matches.
.subckt sg13g2_buf_2 X A VDD VSS
X0 net1 A VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1371p ps=1.12u w=0.64u l=0.13u pre_layout=0
.ends sg13g2_buf_2
.subckt knotrow_column wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb
+ wen d saen out vddv vss
X0 XC3_qb wl_3 blb vss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X1 bl wl_8 xc8_q vss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X2 bl wl_3 vddv vddv sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.26u pre_layout=0
X3 xsa_x_bl bl xsa_tail vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.2u pre_layout=0
X4 XC3_q XC3_qb vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 xc8_qb wl_8 blb vss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
Cw0 bl vss 1.2e-15
Cw1 blb vss 1.2e-15
Cw2 XC3_q vss 2e-16
Cw3 xsa_q vss 1e-16
.ends knotrow_column
