* knotrow_sense_timer: saen_out = saen_in AND saen_in delayed, so the StrongARM fires a fixed delay after the
* controller raises saen (bitlines split) and resets as soon as saen falls. Ahead of the core's saen buf_8.
.subckt knotrow_sense_timer saen_in saen_out vddv vss
* input inverter at the kit delay cells' 0.42u: light load on the controller's saen; its NMOS takes the timed edge
Xin_p  d1  saen_in vddv vddv sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xin_n  d1  saen_in vss  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* delay stages: the long channels set the delay, between the kit's dlygate4sd2 (0.25u / 0.18u) and sd3 (0.5u);
* 0.36u PMOS times d2's rise, 0.26u NMOS d3's fall. saen (after the buf_8) crosses vddv/2 0.34 ns after saen_in
* at ff_hot, the bitlines then 116 to 127 mV apart (the worst corner, benches/read_split.sp); 6 ps less
* (0.35u / 0.25u) gave 99 mV, as the split grows about 2.8 mV/ps there. 0.62 ns at ss_cold, sa_out settled 1.49 ns
* after saen's edge, 6 ns before the capture edge (the read's second cycle ends 7.5 ns after it).
* Widths as the kit's delay cells; the long channels also keep the delay's mismatch to a few ps.
Xd2_p  d2  d1      vddv vddv sg13_lv_pmos w=1.0u  l=0.36u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xd2_n  d2  d1      vss  vss  sg13_lv_nmos w=0.42u l=0.26u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xd3_p  d3  d2      vddv vddv sg13_lv_pmos w=1.0u  l=0.36u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xd3_n  d3  d2      vss  vss  sg13_lv_nmos w=0.42u l=0.26u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* output inverter at inv_1 size: a sharp edge into the AND after the slow stages
Xout_p dly d3      vddv vddv sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
Xout_n dly d3      vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
* AND: the delayed copy on A, the stack's top NMOS (the faster input), as it arrives last on the rise; saen_in
* on B, so its fall reaches saen_out through this one gate while dly is still high
Xand   saen_out dly saen_in vddv vss sg13g2_and2_1
.ends knotrow_sense_timer
