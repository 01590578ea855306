* knotrow_sense_timer: saen_out rises once the last of saen, wl_en, preb and eqb has risen at the core's inputs, and
* falls with saen at once, so the StrongARM fires on split bitlines whatever order the controller's outputs arrive in
* (their launch spreads 0.31 ns at slow with the 5 % derate). Ahead of the core's saen buf_8.
.subckt knotrow_sense_timer saen_in wl_en_in pre_in eq_in saen_out vddv vss
* start: a NAND4 of the four controls, taken at the core's inputs (preb and eqb before their buffers, wl_en before
* the decoder), so what follows times the core's own paths alone. The stack's top input is wl_en, which arrives last
* from the controller (its XOR). 0.84u NMOS, twice the old inverter's 0.42u, for the 4-high stack; 0.42u PMOS.
Xst_p1 d1 wl_en_in vddv vddv sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xst_p2 d1 saen_in  vddv vddv sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xst_p3 d1 pre_in   vddv vddv sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xst_p4 d1 eq_in    vddv vddv sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xst_n1 d1   wl_en_in st_1 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xst_n2 st_1 saen_in  st_2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xst_n3 st_2 pre_in   st_3 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xst_n4 st_3 eq_in    vss  vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
* no delay stages: NAND4, inverter, and2 and the saen buf_8 fire the StrongARM 0.21 ns after the read's wordline
* crosses half supply at ss_cold (bitlines 203 mV apart) and 0.10 ns after it at ff_hot (268 mV): the gates track
* the decoder's. The long-channel pair the timer had before fired 0.37 ns after it at ss_cold, 0.16 ns later than
* needed, as sa_out settling 0.25 ns later (benches/read_split.sp, nominal; notes/read-order.md)
Xout_p dly d1      vddv vddv sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
Xout_n dly d1      vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
* AND: saen_in on B, so its fall reaches saen_out through this one gate as well as through the NAND4
Xand   saen_out dly saen_in vddv vss sg13g2_and2_1
.ends knotrow_sense_timer
