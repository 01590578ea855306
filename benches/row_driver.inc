* row_driver: one row of knotrow_decoder as the column benches drive it: its NAND2 (4u NMOS stack and 3.2u PMOS,
* sel tied high, so wl_en stands for wl_en & sel) into its 8u / 4u driver and keeper, at the decoder's sizes; the
* keeper's gate on keep (the controller's wl_keep: high asleep and through the ramp, low once awake).
.subckt row_driver wl wl_en keep vddv vss
xnand_p1 wl_b wl_en vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
xnand_p2 wl_b vddv vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
xnand_n1 wl_b wl_en nand_s vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnand_n2 nand_s vddv vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdrv_p wl wl_b vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xdrv_n wl wl_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xkeep wl keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends row_driver
