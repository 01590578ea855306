knotrow precharge bench: restore of 25 fF bitlines from 0 V through knotrow_precharge
* Lines are pulled to 0 V by bench NMOS, then preb/eqb fall: bl alone, blb alone, both.
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/knotrow_precharge.spice
.include ../cells/knotrow_writedrv.spice
.include ../cells/knotrow_sense.spice
.temp 27
.options method=gear reltol=1e-4

vvdd  vdd  0 {vdd}
vvddv vddv 0 {vdd}

* controller-side drivers: kit inverters on the always-on supply, 80 ps input edges
vpre_in pre_in 0 pwl(0 {vdd} 1n {vdd} 1.08n 0 3n 0 3.08n {vdd} 7n {vdd} 7.08n 0 9n 0 9.08n {vdd}
+ 13n {vdd} 13.08n 0 15n 0 15.08n {vdd})
xpre_drv preb pre_in vdd 0 sg13g2_inv_1
xeq_drv  eqb  pre_in vdd 0 sg13g2_inv_1
vdis_bl_in  dis_bl_in  0 pwl(0 {vdd} 1.2n {vdd} 1.28n 0 2.7n 0 2.78n {vdd} 13.2n {vdd} 13.28n 0 14.7n 0 14.78n {vdd})
vdis_blb_in dis_blb_in 0 pwl(0 {vdd} 7.2n {vdd} 7.28n 0 8.7n 0 8.78n {vdd} 13.2n {vdd} 13.28n 0 14.7n 0 14.78n {vdd})
xdis_bl_drv  dis_bl  dis_bl_in  vdd 0 sg13g2_inv_1
xdis_blb_drv dis_blb dis_blb_in vdd 0 sg13g2_inv_1
* bench discharge devices, strong enough to reach 0 V in 1.5 ns
xdis_bl  bl  dis_bl  0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdis_blb blb dis_blb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bitline estimate: 16 access drains and the column wire, 25 fF a side
cbl  bl  0 25f
cblb blb 0 25f
xdut bl blb preb eqb vddv knotrow_precharge
* the rest of the column periphery on the lines, idle
xwd bl blb 0 0 vddv 0 knotrow_writedrv
xsa bl blb 0 sa_out vddv 0 knotrow_sense
xiso sa_iso sa_out 0 vdd 0 sg13g2_and2_1

.save v(bl) v(blb) v(preb) i(vvddv)
.tran 10p 19n 0 20p

.meas tran pre_a when v(preb)='vdd/2' fall=1 from=2.5n
.meas tran bl_a  when v(bl)='0.95*vdd' rise=1 from=2.5n
.meas tran pre_b when v(preb)='vdd/2' fall=1 from=8.5n
.meas tran blb_b when v(blb)='0.95*vdd' rise=1 from=8.5n
.meas tran pre_c when v(preb)='vdd/2' fall=1 from=14.5n
.meas tran bl_c  when v(bl)='0.95*vdd' rise=1 from=14.5n
.meas tran blb_c when v(blb)='0.95*vdd' rise=1 from=14.5n
.meas tran low_c find v(bl) when v(preb)='vdd/2' fall=1 from=14.5n
.meas tran t95_bl_alone_ns  param='(bl_a-pre_a)*1e9'
.meas tran t95_blb_alone_ns param='(blb_b-pre_b)*1e9'
.meas tran t95_both_bl_ns   param='(bl_c-pre_c)*1e9'
.meas tran t95_both_blb_ns  param='(blb_c-pre_c)*1e9'
.meas tran asym_alone_ps    param='abs(bl_a-pre_a-blb_b+pre_b)*1e12'
.meas tran start_level_mv   param='low_c*1e3'
.meas tran supply_min min i(vvddv) from=14.5n to=17n
.meas tran peak_supply_ua   param='-supply_min*1e6'
.end
