knotrow sense offset sweep: bl - blb stepped from -60 to +60 mV in 5 mV, one read each
* Offset = the differential where out turns from 0 to 1 (5 mV resolution); run it with mismatch.
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/knotrow_sense.spice
.temp 27
.options method=gear reltol=1e-4

vvdd  vdd  0 {vdd}
vvddv vddv 0 {vdd}
vvddc vddc 0 {vdd}

* bitline sources as in sense_offset.sp; blb ramps 1 mV/ns, so read k (hold rising at 1 + 5k ns)
* samples bl - blb = -60 + 5k mV; the lines float from 0.5 ns before saen until saen falls
vbl_src  bl_src  0 {vdd-0.06}
vblb_src blb_src 0 pwl(0 {vdd} 1n {vdd} 121n {vdd-0.12} 130n {vdd-0.12})
rbl_src  bl_src  bl_pass  2k
rblb_src blb_src blb_pass 2k
vhold_in hold_in 0 pulse({vdd} 0 1n 80p 80p 2.92n 5n)
xhold_drv hold hold_in vdd 0 sg13g2_inv_1
xpass_bl  bl  hold bl_pass  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpass_blb blb hold blb_pass vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* bitline estimate: 16 access drains and the column wire, 25 fF a side
cbl  bl  0 25f
cblb blb 0 25f

* saen high 2.5 ns in every 5 ns, from a kit inverter on the always-on supply; 15 fF estimated wire
vsaen_in saen_in 0 pulse({vdd} 0 1.5n 80p 80p 2.42n 5n)
xsaen_drv saen saen_in vdd 0 sg13g2_inv_1
csaen saen 0 15f

xdut bl blb saen out vddv 0 knotrow_sense
* next stage: the controller's isolation AND on the always-on supply, over an estimated 10 fF wire
cout out 0 10f
xiso sa_iso out vddc vddc 0 sg13g2_and2_1

.save v(out)
.tran 10p 126n 0 20p

* decision of read k, 0.1 ns before saen falls
.meas tran out_00 find v(out) at=3.9n
.meas tran out_01 find v(out) at=8.9n
.meas tran out_02 find v(out) at=13.9n
.meas tran out_03 find v(out) at=18.9n
.meas tran out_04 find v(out) at=23.9n
.meas tran out_05 find v(out) at=28.9n
.meas tran out_06 find v(out) at=33.9n
.meas tran out_07 find v(out) at=38.9n
.meas tran out_08 find v(out) at=43.9n
.meas tran out_09 find v(out) at=48.9n
.meas tran out_10 find v(out) at=53.9n
.meas tran out_11 find v(out) at=58.9n
.meas tran out_12 find v(out) at=63.9n
.meas tran out_13 find v(out) at=68.9n
.meas tran out_14 find v(out) at=73.9n
.meas tran out_15 find v(out) at=78.9n
.meas tran out_16 find v(out) at=83.9n
.meas tran out_17 find v(out) at=88.9n
.meas tran out_18 find v(out) at=93.9n
.meas tran out_19 find v(out) at=98.9n
.meas tran out_20 find v(out) at=103.9n
.meas tran out_21 find v(out) at=108.9n
.meas tran out_22 find v(out) at=113.9n
.meas tran out_23 find v(out) at=118.9n
.meas tran out_24 find v(out) at=123.9n
.meas tran reads_high param='(out_00 > vdd/2 ? 1 : 0) + (out_01 > vdd/2 ? 1 : 0) + (out_02 > vdd/2 ? 1 : 0) + (out_03 > vdd/2 ? 1 : 0) + (out_04 > vdd/2 ? 1 : 0)
+ + (out_05 > vdd/2 ? 1 : 0) + (out_06 > vdd/2 ? 1 : 0) + (out_07 > vdd/2 ? 1 : 0) + (out_08 > vdd/2 ? 1 : 0) + (out_09 > vdd/2 ? 1 : 0)
+ + (out_10 > vdd/2 ? 1 : 0) + (out_11 > vdd/2 ? 1 : 0) + (out_12 > vdd/2 ? 1 : 0) + (out_13 > vdd/2 ? 1 : 0) + (out_14 > vdd/2 ? 1 : 0)
+ + (out_15 > vdd/2 ? 1 : 0) + (out_16 > vdd/2 ? 1 : 0) + (out_17 > vdd/2 ? 1 : 0) + (out_18 > vdd/2 ? 1 : 0) + (out_19 > vdd/2 ? 1 : 0)
+ + (out_20 > vdd/2 ? 1 : 0) + (out_21 > vdd/2 ? 1 : 0) + (out_22 > vdd/2 ? 1 : 0) + (out_23 > vdd/2 ? 1 : 0) + (out_24 > vdd/2 ? 1 : 0)'
* offset: the out = 1 reads are those above it; -62.5 or +62.5 means outside the sweep
.meas tran offset_mv param='-60 + 5*(25 - reads_high) - 2.5'
* a 1 followed by a 0 in a monotonic sweep: noise-free runs must show none
.meas tran reversals param='(out_00 > vdd/2 && out_01 < vdd/2 ? 1 : 0) + (out_01 > vdd/2 && out_02 < vdd/2 ? 1 : 0) + (out_02 > vdd/2 && out_03 < vdd/2 ? 1 : 0) + (out_03 > vdd/2 && out_04 < vdd/2 ? 1 : 0)
+ + (out_04 > vdd/2 && out_05 < vdd/2 ? 1 : 0) + (out_05 > vdd/2 && out_06 < vdd/2 ? 1 : 0) + (out_06 > vdd/2 && out_07 < vdd/2 ? 1 : 0) + (out_07 > vdd/2 && out_08 < vdd/2 ? 1 : 0)
+ + (out_08 > vdd/2 && out_09 < vdd/2 ? 1 : 0) + (out_09 > vdd/2 && out_10 < vdd/2 ? 1 : 0) + (out_10 > vdd/2 && out_11 < vdd/2 ? 1 : 0) + (out_11 > vdd/2 && out_12 < vdd/2 ? 1 : 0)
+ + (out_12 > vdd/2 && out_13 < vdd/2 ? 1 : 0) + (out_13 > vdd/2 && out_14 < vdd/2 ? 1 : 0) + (out_14 > vdd/2 && out_15 < vdd/2 ? 1 : 0) + (out_15 > vdd/2 && out_16 < vdd/2 ? 1 : 0)
+ + (out_16 > vdd/2 && out_17 < vdd/2 ? 1 : 0) + (out_17 > vdd/2 && out_18 < vdd/2 ? 1 : 0) + (out_18 > vdd/2 && out_19 < vdd/2 ? 1 : 0) + (out_19 > vdd/2 && out_20 < vdd/2 ? 1 : 0)
+ + (out_20 > vdd/2 && out_21 < vdd/2 ? 1 : 0) + (out_21 > vdd/2 && out_22 < vdd/2 ? 1 : 0) + (out_22 > vdd/2 && out_23 < vdd/2 ? 1 : 0) + (out_23 > vdd/2 && out_24 < vdd/2 ? 1 : 0)'
.end
