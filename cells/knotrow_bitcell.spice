* knotrow_bitcell: 6T SRAM cell, logic rules, sized so that two cells shorted through their bitlines fight.
* q is the bl side. Symmetric in (bl, q) <-> (blb, qb) so that only mismatch decides a shorted pair.
.subckt knotrow_bitcell bl blb wl vddv vss
* pull-down: twice the access width (cell ratio 2) for read stability on a precharged bitline
XPD_Q  q  qb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD_QB qb q  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* access: minimum device; in a shorted pair two of them in series pull the '1' node down
XPG_Q  bl  wl q  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPG_QB blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pull-up: minimum width, long channel, weak enough that access + access + pull-down overturn it
XPU_Q  q  qb vddv vddv sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPU_QB qb q  vddv vddv sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends knotrow_bitcell
