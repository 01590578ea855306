* knotrow_writedrv: column write driver. wen & !d pulls bl low, wen & d pulls blb low (d = 1 writes q = 1).
* Two NMOS stacks, wen device on top, so with wen = 0 each bitline sees the same off drain whatever d holds
* (data on top would hang the mid node on one line only, a d-dependent load during shorts and reads).
.subckt knotrow_writedrv bl blb wen d vddv vss
* !d for the bl stack; drives one gate, minimum size, PMOS 2x for a balanced edge
Xinv_p  d_n d vddv vddv sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_n  d_n d vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* stacks: 25 fF below 10 % of vddv in 0.50 to 0.55 ns at ss, 1.08 V, -20 C (1 ns allowed); flips the cell in 0.16 ns.
* When d has just changed, the line kept high shares charge with its discharged mid node (about 50 mV dip): harmless.
Xen_bl   bl      wen mid_bl  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdat_bl  mid_bl  d_n vss     vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xen_blb  blb     wen mid_blb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdat_blb mid_blb d   vss     vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
