* knotrow_dummycell: the column's dummy row, a knotrow_bitcell drawn with its wordline on vss and qb tied to vddv.
* Below row 0 and above row 15, it gives wl_0 and wl_15 a neighbouring wordline on both sides, as rows 1 to 14 have.
* Its state is set by the tie (q = 0): no latch is left to the power-up or to the operating point. Its access devices
* stay off; the column places one with q behind bl and one (mirrored) with q behind blb, so each line leaks alike.
.subckt knotrow_dummycell bl blb vddv vss
* the bitcell's devices and sizes (knotrow_bitcell.spice); qb is the vddv tie
XPD_Q  q    vddv vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD_QB vddv q    vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPG_Q  bl   vss  q    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPG_QB blb  vss  vddv vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPU_Q  q    vddv vddv vddv sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPU_QB vddv q    vddv vddv sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends knotrow_dummycell
