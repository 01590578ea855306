knotrow sense bench: StrongARM decisions at +-100, 30 and 10 mV, saen -> out delay, hold, kickback
* Seven reads, 7.5 ns apart, sign alternating so that out toggles every read; saen high 2.5 ns each.
.param vdd=1.2 dv_large=0.1 dv_mid=0.03 dv_small=0.01
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/knotrow_sense.spice
.temp 27
.options method=gear reltol=1e-4

vvdd  vdd  0 {vdd}
vvddv vddv 0 {vdd}
* always-on supply of the controller's isolation AND, same voltage
vvddc vddc 0 {vdd}

* bitline sources: level set through 2 kOhm and a PMOS pass device that turns off 0.5 ns before saen,
* so the lines float at saen rise as a read's do (kickback lands on 25 fF alone)
vbl_src  bl_src  0 pwl(0n {vdd} 0.50n {vdd} 0.60n {vdd-dv_large} 5.50n {vdd-dv_large} 5.60n {vdd}
+ 15.50n {vdd} 15.60n {vdd-dv_large} 20.50n {vdd-dv_large} 20.60n {vdd} 30.50n {vdd} 30.60n {vdd-dv_mid}
+ 35.50n {vdd-dv_mid} 35.60n {vdd} 45.50n {vdd} 45.60n {vdd-dv_small} 50.50n {vdd-dv_small} 50.60n {vdd})
vblb_src blb_src 0 pwl(0n {vdd} 8n {vdd} 8.10n {vdd-dv_large} 13n {vdd-dv_large} 13.10n {vdd}
+ 23n {vdd} 23.10n {vdd-dv_mid} 28n {vdd-dv_mid} 28.10n {vdd} 38n {vdd} 38.10n {vdd-dv_small}
+ 43n {vdd-dv_small} 43.10n {vdd})
rbl_src  bl_src  bl_pass  2k
rblb_src blb_src blb_pass 2k
vhold_in hold_in 0 pwl(0n {vdd} 2n {vdd} 2.08n 0 5.50n 0 5.58n {vdd} 9.50n {vdd} 9.58n 0 13n 0 13.08n {vdd}
+ 17n {vdd} 17.08n 0 20.50n 0 20.58n {vdd} 24.50n {vdd} 24.58n 0 28n 0 28.08n {vdd} 32n {vdd} 32.08n 0
+ 35.50n 0 35.58n {vdd} 39.50n {vdd} 39.58n 0 43n 0 43.08n {vdd} 47n {vdd} 47.08n 0 50.50n 0 50.58n {vdd})
xhold_drv hold hold_in vdd 0 sg13g2_inv_1
xpass_bl  bl  hold bl_pass  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpass_blb blb hold blb_pass vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* bitline estimate: 16 access drains and the column wire, 25 fF a side
cbl  bl  0 25f
cblb blb 0 25f

* saen from a kit inverter on the always-on supply, 80 ps input edges; 15 fF estimated wire
vsaen_in saen_in 0 pwl(0n {vdd} 2.50n {vdd} 2.58n 0 5n 0 5.08n {vdd} 10n {vdd} 10.08n 0 12.50n 0
+ 12.58n {vdd} 17.50n {vdd} 17.58n 0 20n 0 20.08n {vdd} 25n {vdd} 25.08n 0 27.50n 0 27.58n {vdd}
+ 32.50n {vdd} 32.58n 0 35n 0 35.08n {vdd} 40n {vdd} 40.08n 0 42.50n 0 42.58n {vdd} 47.50n {vdd}
+ 47.58n 0 50n 0 50.08n {vdd})
xsaen_drv saen saen_in vdd 0 sg13g2_inv_1
csaen saen 0 15f

xdut bl blb saen out vddv 0 knotrow_sense
* next stage: the controller's isolation AND on the always-on supply, over an estimated 10 fF wire
cout out 0 10f
xiso sa_iso out vddc vddc 0 sg13g2_and2_1

.save v(bl) v(blb) v(saen) v(out)
.tran 10p 53n 0 20p

* decisions, 0.1 ns before saen falls; expected 0 1 0 1 0 1 0
.meas tran out_0 find v(out) at=4.9n
.meas tran out_1 find v(out) at=12.4n
.meas tran out_2 find v(out) at=19.9n
.meas tran out_3 find v(out) at=27.4n
.meas tran out_4 find v(out) at=34.9n
.meas tran out_5 find v(out) at=42.4n
.meas tran out_6 find v(out) at=49.9n
* held: 2.9 ns after saen fell, SA reset and bitlines equal
.meas tran held_0 find v(out) at=7.9n
.meas tran held_1 find v(out) at=15.4n
.meas tran held_2 find v(out) at=22.9n
.meas tran held_3 find v(out) at=30.4n
.meas tran held_4 find v(out) at=37.9n
.meas tran held_5 find v(out) at=45.4n
.meas tran held_6 find v(out) at=52.9n
.meas tran errors_100mv param='(out_0 > vdd/2 ? 1 : 0) + (out_1 < vdd/2 ? 1 : 0) + (out_2 > vdd/2 ? 1 : 0)'
.meas tran errors_30mv  param='(out_3 < vdd/2 ? 1 : 0) + (out_4 > vdd/2 ? 1 : 0)'
.meas tran errors_10mv  param='(out_5 < vdd/2 ? 1 : 0) + (out_6 > vdd/2 ? 1 : 0)'
.meas tran hold_errors  param='(abs(held_0-out_0) > vdd/2 ? 1 : 0) + (abs(held_1-out_1) > vdd/2 ? 1 : 0)
+ + (abs(held_2-out_2) > vdd/2 ? 1 : 0) + (abs(held_3-out_3) > vdd/2 ? 1 : 0) + (abs(held_4-out_4) > vdd/2 ? 1 : 0)
+ + (abs(held_5-out_5) > vdd/2 ? 1 : 0) + (abs(held_6-out_6) > vdd/2 ? 1 : 0)'
* delay saen rise -> out, read 1 (out rises) and read 2 (out falls)
.meas tran saen_1 when v(saen)='vdd/2' rise=1 from=9.9n
.meas tran rise_1 when v(out)='vdd/2' rise=1 from=9.9n
.meas tran saen_2 when v(saen)='vdd/2' rise=1 from=17.4n
.meas tran fall_2 when v(out)='vdd/2' fall=1 from=17.4n
.meas tran delay_rise_ps param='(rise_1-saen_1)*1e12'
.meas tran delay_fall_ps param='(fall_2-saen_2)*1e12'
* kickback on the floating 25 fF lines, read 1 (bl = vdd, blb = vdd - 100 mV)
.meas tran bl_before  find v(bl)  at=9.95n
.meas tran blb_before find v(blb) at=9.95n
.meas tran bl_min  min v(bl)  from=9.95n to=12.4n
.meas tran blb_min min v(blb) from=9.95n to=12.4n
.meas tran bl_end  find v(bl)  at=12.4n
.meas tran blb_end find v(blb) at=12.4n
.meas tran dv_at_saen_mv  param='(bl_before-blb_before)*1e3'
.meas tran kick_bl_mv     param='(bl_before-bl_min)*1e3'
.meas tran kick_blb_mv    param='(blb_before-blb_min)*1e3'
.meas tran kick_diff_mv   param='((bl_end-blb_end)-(bl_before-blb_before))*1e3'
.end
