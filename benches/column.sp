* column: each background written into two opposite-parity rows of column 0, the rows shorted and the final row
* read through the sense amplifier, at the controller's timing; the column alone with its core drivers and
* loads; mismatch. Written by benches/make_column_rw.py: edit that, not this.
.param vdd=1.2
.include column_fixture.inc
vsup vddv 0 {vdd}
vctrl vddc 0 {vdd}
* for background 0, then 1, the challenges (0, 15), (8, 7): both rows written (ascending), shorted 3 cycles with
* both wordlines up 1.5 cycles, the second row read in 3 cycles; 2 idle cycles between challenges
vpreb preb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 27.5n 0 27.55n {vdd} 40n {vdd} 40.05n 0 42.5n 0 42.55n {vdd} 52.5n {vdd} 52.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 87.5n 0 87.55n {vdd} 100n {vdd} 100.05n 0 102.5n 0 102.55n {vdd} 112.5n {vdd} 112.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 147.5n 0 147.55n {vdd} 160n {vdd} 160.05n 0 162.5n 0 162.55n {vdd} 172.5n {vdd} 172.55n 0 185n 0 185.05n {vdd} 192.5n {vdd} 192.55n 0 195n 0 195.05n {vdd} 202.5n {vdd} 202.55n 0 207.5n 0 207.55n {vdd} 220n {vdd} 220.05n 0 222.5n 0 222.55n {vdd} 232.5n {vdd} 232.55n 0)
veqb eqb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 27.5n 0 27.55n {vdd} 40n {vdd} 40.05n 0 42.5n 0 42.55n {vdd} 52.5n {vdd} 52.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 87.5n 0 87.55n {vdd} 100n {vdd} 100.05n 0 102.5n 0 102.55n {vdd} 112.5n {vdd} 112.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 147.5n 0 147.55n {vdd} 160n {vdd} 160.05n 0 162.5n 0 162.55n {vdd} 172.5n {vdd} 172.55n 0 185n 0 185.05n {vdd} 192.5n {vdd} 192.55n 0 195n 0 195.05n {vdd} 202.5n {vdd} 202.55n 0 207.5n 0 207.55n {vdd} 220n {vdd} 220.05n 0 222.5n 0 222.55n {vdd} 232.5n {vdd} 232.55n 0)
vwen wen_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 185n 0 185.05n {vdd} 192.5n {vdd} 192.55n 0 195n 0 195.05n {vdd} 202.5n {vdd} 202.55n 0)
vwd wd_src 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 40n 0 40.05n {vdd} 75n {vdd} 75.05n 0 100n 0 100.05n {vdd} 135n {vdd} 135.05n 0 145n 0 145.05n {vdd} 160n {vdd} 160.05n 0 195n 0 195.05n {vdd} 220n {vdd} 220.05n 0)
vsaen saen_src 0 pwl(0 0 47.5n 0 47.55n {vdd} 52.5n {vdd} 52.55n 0 107.5n 0 107.55n {vdd} 112.5n {vdd} 112.55n 0 167.5n 0 167.55n {vdd} 172.5n {vdd} 172.55n 0 227.5n 0 227.55n {vdd} 232.5n {vdd} 232.55n 0)
vwl_0 wl_0_src 0 pwl(0 0 7.73n 0 7.78n {vdd} 10.23n {vdd} 10.28n 0 30.23n 0 30.28n {vdd} 37.73n {vdd} 37.78n 0 127.73n 0 127.78n {vdd} 130.23n {vdd} 130.28n 0 150.23n 0 150.28n {vdd} 157.73n {vdd} 157.78n 0)
vwl_1 wl_1_src 0 0
vwl_2 wl_2_src 0 0
vwl_3 wl_3_src 0 0
vwl_4 wl_4_src 0 0
vwl_5 wl_5_src 0 0
vwl_6 wl_6_src 0 0
vwl_7 wl_7_src 0 pwl(0 0 67.73n 0 67.78n {vdd} 70.23n {vdd} 70.28n 0 90.23n 0 90.28n {vdd} 97.73n {vdd} 97.78n 0 105.23n 0 105.28n {vdd} 110.23n {vdd} 110.28n 0 187.73n 0 187.78n {vdd} 190.23n {vdd} 190.28n 0 210.23n 0 210.28n {vdd} 217.73n {vdd} 217.78n 0 225.23n 0 225.28n {vdd} 230.23n {vdd} 230.28n 0)
vwl_8 wl_8_src 0 pwl(0 0 77.73n 0 77.78n {vdd} 80.23n {vdd} 80.28n 0 90.23n 0 90.28n {vdd} 97.73n {vdd} 97.78n 0 197.73n 0 197.78n {vdd} 200.23n {vdd} 200.28n 0 210.23n 0 210.28n {vdd} 217.73n {vdd} 217.78n 0)
vwl_9 wl_9_src 0 0
vwl_10 wl_10_src 0 0
vwl_11 wl_11_src 0 0
vwl_12 wl_12_src 0 0
vwl_13 wl_13_src 0 0
vwl_14 wl_14_src 0 0
vwl_15 wl_15_src 0 pwl(0 0 17.73n 0 17.78n {vdd} 20.23n {vdd} 20.28n 0 30.23n 0 30.28n {vdd} 37.73n {vdd} 37.78n 0 45.23n 0 45.28n {vdd} 50.23n {vdd} 50.28n 0 137.73n 0 137.78n {vdd} 140.23n {vdd} 140.28n 0 150.23n 0 150.28n {vdd} 157.73n {vdd} 157.78n 0 165.23n 0 165.28n {vdd} 170.23n {vdd} 170.28n 0)
* the challenged rows start opposite to their first write, so that it flips them; the others hold background 0
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd}
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}
.ic v(xcol.xsa.q)=0 v(xcol.xsa.q_n)={vdd}
.control
save v(xcol.xc0.q) v(xcol.xc0.qb) v(xcol.xc7.q) v(xcol.xc7.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(xcol.xc15.q) v(xcol.xc15.qb) v(wl_0) v(wl_7) v(wl_8) v(wl_15) v(xcol.bl) v(xcol.blb) v(saen) v(sa_out) v(vddv)
tran 100p 236n 0 100p
let half = v(vddv)[0] / 2
meas tran vdd_v find v(vddv) at=1n
meas tran w_b0_s0_15_r0_q find v(xcol.xc0.q) at=25n
meas tran w_b0_s0_15_r0_qb find v(xcol.xc0.qb) at=25n
meas tran s_b0_s0_15_r0_rise when v(wl_0)=$&half rise=1 from=25n to=40n
meas tran s_b0_s0_15_r0_fall when v(wl_0)=$&half fall=1 from=25n to=40n
meas tran e_b0_s0_15_r0_q find v(xcol.xc0.q) at=42.5n
meas tran e_b0_s0_15_r0_qb find v(xcol.xc0.qb) at=42.5n
meas tran w_b0_s0_15_r15_q find v(xcol.xc15.q) at=25n
meas tran w_b0_s0_15_r15_qb find v(xcol.xc15.qb) at=25n
meas tran s_b0_s0_15_r15_rise when v(wl_15)=$&half rise=1 from=25n to=40n
meas tran s_b0_s0_15_r15_fall when v(wl_15)=$&half fall=1 from=25n to=40n
meas tran e_b0_s0_15_r15_q find v(xcol.xc15.q) at=42.5n
meas tran e_b0_s0_15_r15_qb find v(xcol.xc15.qb) at=42.5n
meas tran r_b0_s0_15_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=40n to=55n
meas tran r_b0_s0_15_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=40n to=55n
meas tran r_b0_s0_15_out find v(sa_out) at=55n
meas tran h_b0_s0_15_r15_q find v(xcol.xc15.q) at=55n
meas tran h_b0_s0_15_r15_qb find v(xcol.xc15.qb) at=55n
meas tran w_b0_s8_7_r8_q find v(xcol.xc8.q) at=85n
meas tran w_b0_s8_7_r8_qb find v(xcol.xc8.qb) at=85n
meas tran s_b0_s8_7_r8_rise when v(wl_8)=$&half rise=1 from=85n to=100n
meas tran s_b0_s8_7_r8_fall when v(wl_8)=$&half fall=1 from=85n to=100n
meas tran e_b0_s8_7_r8_q find v(xcol.xc8.q) at=102.5n
meas tran e_b0_s8_7_r8_qb find v(xcol.xc8.qb) at=102.5n
meas tran w_b0_s8_7_r7_q find v(xcol.xc7.q) at=85n
meas tran w_b0_s8_7_r7_qb find v(xcol.xc7.qb) at=85n
meas tran s_b0_s8_7_r7_rise when v(wl_7)=$&half rise=1 from=85n to=100n
meas tran s_b0_s8_7_r7_fall when v(wl_7)=$&half fall=1 from=85n to=100n
meas tran e_b0_s8_7_r7_q find v(xcol.xc7.q) at=102.5n
meas tran e_b0_s8_7_r7_qb find v(xcol.xc7.qb) at=102.5n
meas tran r_b0_s8_7_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=100n to=115n
meas tran r_b0_s8_7_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=100n to=115n
meas tran r_b0_s8_7_out find v(sa_out) at=115n
meas tran h_b0_s8_7_r7_q find v(xcol.xc7.q) at=115n
meas tran h_b0_s8_7_r7_qb find v(xcol.xc7.qb) at=115n
meas tran w_b1_s0_15_r0_q find v(xcol.xc0.q) at=145n
meas tran w_b1_s0_15_r0_qb find v(xcol.xc0.qb) at=145n
meas tran s_b1_s0_15_r0_rise when v(wl_0)=$&half rise=1 from=145n to=160n
meas tran s_b1_s0_15_r0_fall when v(wl_0)=$&half fall=1 from=145n to=160n
meas tran e_b1_s0_15_r0_q find v(xcol.xc0.q) at=162.5n
meas tran e_b1_s0_15_r0_qb find v(xcol.xc0.qb) at=162.5n
meas tran w_b1_s0_15_r15_q find v(xcol.xc15.q) at=145n
meas tran w_b1_s0_15_r15_qb find v(xcol.xc15.qb) at=145n
meas tran s_b1_s0_15_r15_rise when v(wl_15)=$&half rise=1 from=145n to=160n
meas tran s_b1_s0_15_r15_fall when v(wl_15)=$&half fall=1 from=145n to=160n
meas tran e_b1_s0_15_r15_q find v(xcol.xc15.q) at=162.5n
meas tran e_b1_s0_15_r15_qb find v(xcol.xc15.qb) at=162.5n
meas tran r_b1_s0_15_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=160n to=175n
meas tran r_b1_s0_15_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=160n to=175n
meas tran r_b1_s0_15_out find v(sa_out) at=175n
meas tran h_b1_s0_15_r15_q find v(xcol.xc15.q) at=175n
meas tran h_b1_s0_15_r15_qb find v(xcol.xc15.qb) at=175n
meas tran w_b1_s8_7_r8_q find v(xcol.xc8.q) at=205n
meas tran w_b1_s8_7_r8_qb find v(xcol.xc8.qb) at=205n
meas tran s_b1_s8_7_r8_rise when v(wl_8)=$&half rise=1 from=205n to=220n
meas tran s_b1_s8_7_r8_fall when v(wl_8)=$&half fall=1 from=205n to=220n
meas tran e_b1_s8_7_r8_q find v(xcol.xc8.q) at=222.5n
meas tran e_b1_s8_7_r8_qb find v(xcol.xc8.qb) at=222.5n
meas tran w_b1_s8_7_r7_q find v(xcol.xc7.q) at=205n
meas tran w_b1_s8_7_r7_qb find v(xcol.xc7.qb) at=205n
meas tran s_b1_s8_7_r7_rise when v(wl_7)=$&half rise=1 from=205n to=220n
meas tran s_b1_s8_7_r7_fall when v(wl_7)=$&half fall=1 from=205n to=220n
meas tran e_b1_s8_7_r7_q find v(xcol.xc7.q) at=222.5n
meas tran e_b1_s8_7_r7_qb find v(xcol.xc7.qb) at=222.5n
meas tran r_b1_s8_7_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=220n to=235n
meas tran r_b1_s8_7_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=220n to=235n
meas tran r_b1_s8_7_out find v(sa_out) at=235n
meas tran h_b1_s8_7_r7_q find v(xcol.xc7.q) at=235n
meas tran h_b1_s8_7_r7_qb find v(xcol.xc7.qb) at=235n
rusage all
.endc
.end
