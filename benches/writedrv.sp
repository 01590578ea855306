knotrow write driver bench: bitline pull-down and cell flip through knotrow_writedrv
* Two writes in the controller's phases (2.5 ns half cycles): q = 1 (blb pulled low), then q = 0 (bl low).
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/knotrow_bitcell.spice
.include ../cells/knotrow_precharge.spice
.include ../cells/knotrow_writedrv.spice
.include ../cells/knotrow_sense.spice
.temp 27
.options method=gear reltol=1e-4

vvdd   vdd   0 {vdd}
vvddv  vddv  0 {vdd}
* the driver's own rail, to see its static current
vvddwd vddwd 0 {vdd}

* controller-side drivers on the always-on supply, 80 ps input edges
* R0 = 1 ns: preb/eqb high, wen high, d set; F1 = 8.5 ns: wen low, preb/eqb low; second write from 11 ns
vpre_in pre_in 0 pwl(0 {vdd} 1n {vdd} 1.08n 0 8.5n 0 8.58n {vdd} 11n {vdd} 11.08n 0 18.5n 0 18.58n {vdd})
xpre_drv preb pre_in vdd 0 sg13g2_inv_1
xeq_drv  eqb  pre_in vdd 0 sg13g2_inv_1
vwen_in wen_in 0 pwl(0 {vdd} 1n {vdd} 1.08n 0 8.5n 0 8.58n {vdd} 11n {vdd} 11.08n 0 18.5n 0 18.58n {vdd})
xwen_drv wen wen_in vdd 0 sg13g2_inv_1
vd_in d_in 0 pwl(0 {vdd} 1n {vdd} 1.08n 0 11n 0 11.08n {vdd})
xd_drv d d_in vdd 0 sg13g2_inv_1
* wordline from a kit inverter on vddv: F0 = 3.5 ns to R1 = 6 ns, then 13.5 ns to 16 ns
vwl_in wl_in 0 pwl(0 {vdd} 3.5n {vdd} 3.58n 0 6n 0 6.08n {vdd} 13.5n {vdd} 13.58n 0 16n 0 16.08n {vdd})
xwl_drv wl wl_in vddv 0 sg13g2_inv_1
* estimated wordline: 32 access gates and the row wire
cwl wl 0 25f

* bitline estimate: 16 access drains and the column wire, 25 fF a side
cbl  bl  0 25f
cblb blb 0 25f
xcell bl blb wl vddv 0 knotrow_bitcell
xpre  bl blb preb eqb vddv knotrow_precharge
xdut  bl blb wen d vddwd 0 knotrow_writedrv
xsa   bl blb 0 sa_out vddv 0 knotrow_sense
xiso  sa_iso sa_out 0 vdd 0 sg13g2_and2_1
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.save v(bl) v(blb) v(wen) v(wl) v(xcell.q) v(xcell.qb) i(vvddwd)
.tran 10p 21n 0 20p

.meas tran wen_1   when v(wen)='vdd/2' rise=1
.meas tran blb_1   when v(blb)='0.1*vdd' fall=1
.meas tran wl_1    when v(wl)='vdd/2' rise=1
.meas tran flip_1  when v(xcell.q)=v(xcell.qb) cross=1 from=3n
.meas tran full_1  when v(xcell.q)='0.9*vdd' rise=1 from=3n
.meas tran wen_0   when v(wen)='vdd/2' rise=2
.meas tran bl_0    when v(bl)='0.1*vdd' fall=1 from=10n
.meas tran wl_0    when v(wl)='vdd/2' rise=2
.meas tran flip_0  when v(xcell.q)=v(xcell.qb) cross=1 from=13n
.meas tran full_0  when v(xcell.qb)='0.9*vdd' rise=1 from=13n
.meas tran q_1     find v(xcell.q) at=10.5n
.meas tran q_0     find v(xcell.q) at=20.5n
.meas tran idd_off avg i(vvddwd) from=20n to=21n
.meas tran blb_low_ns  param='(blb_1-wen_1)*1e9'
.meas tran bl_low_ns   param='(bl_0-wen_0)*1e9'
.meas tran flip_q1_ns  param='(flip_1-wl_1)*1e9'
.meas tran flip_q0_ns  param='(flip_0-wl_0)*1e9'
.meas tran full_q1_ns  param='(full_1-wl_1)*1e9'
.meas tran full_q0_ns  param='(full_0-wl_0)*1e9'
.meas tran q_after_write1_v param='q_1'
.meas tran q_after_write0_v param='q_0'
.meas tran driver_static_na param='abs(idd_off)*1e9'
.end
