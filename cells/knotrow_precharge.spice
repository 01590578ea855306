* knotrow_precharge: bitline precharge to vddv on preb and bl-blb equaliser on eqb (0 = on).
* Mirror-symmetric in bl/blb; all bodies on vddv.
.subckt knotrow_precharge bl blb preb eqb vddv
* both lines from 0 V to 95 % of vddv in 0.95 ns at ss, 1.08 V, -20 C (2.5 ns allowed); small, to limit the restore surge on vddv
Xpre_bl  bl  preb vddv vddv sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xpre_blb blb preb vddv vddv sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* equaliser: shares charge between the lines, so a lone low line needs only half the pull-up
Xeq      bl  eqb  blb  vddv sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
.ends
