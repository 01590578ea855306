* column: each background written into two opposite-parity rows of column 0, the rows shorted and the final row
* read through the sense amplifier, at the controller's timing; the column alone with its core drivers and
* loads; mismatch. Written by benches/make_column_rw.py: edit that, not this.
.param vdd=1.2
.include column_fixture.inc
vsup vddv 0 {vdd}
vctrl vddc 0 {vdd}
* awake throughout: the wordline keepers off
vwake wake_done_src 0 {vdd}
* for background 0, then 1, the challenges (0, 15), (8, 7): both rows written (ascending), shorted 3 cycles with
* both wordlines up 1.5 cycles, the second row read in 2 cycles; 2 idle cycles between challenges
vpreb preb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 27.5n 0 27.55n {vdd} 40n {vdd} 40.05n 0 42.5n 0 42.55n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 67.5n {vdd} 67.55n 0 70n 0 70.05n {vdd} 77.5n {vdd} 77.55n 0 82.5n 0 82.55n {vdd} 95n {vdd} 95.05n 0 97.5n 0 97.55n {vdd} 105n {vdd} 105.05n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 137.5n 0 137.55n {vdd} 150n {vdd} 150.05n 0 152.5n 0 152.55n {vdd} 160n {vdd} 160.05n 0 170n 0 170.05n {vdd} 177.5n {vdd} 177.55n 0 180n 0 180.05n {vdd} 187.5n {vdd} 187.55n 0 192.5n 0 192.55n {vdd} 205n {vdd} 205.05n 0 207.5n 0 207.55n {vdd} 215n {vdd} 215.05n 0)
veqb eqb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 27.5n 0 27.55n {vdd} 40n {vdd} 40.05n 0 42.5n 0 42.55n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 67.5n {vdd} 67.55n 0 70n 0 70.05n {vdd} 77.5n {vdd} 77.55n 0 82.5n 0 82.55n {vdd} 95n {vdd} 95.05n 0 97.5n 0 97.55n {vdd} 105n {vdd} 105.05n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 137.5n 0 137.55n {vdd} 150n {vdd} 150.05n 0 152.5n 0 152.55n {vdd} 160n {vdd} 160.05n 0 170n 0 170.05n {vdd} 177.5n {vdd} 177.55n 0 180n 0 180.05n {vdd} 187.5n {vdd} 187.55n 0 192.5n 0 192.55n {vdd} 205n {vdd} 205.05n 0 207.5n 0 207.55n {vdd} 215n {vdd} 215.05n 0)
vwen wen_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 60n 0 60.05n {vdd} 67.5n {vdd} 67.55n 0 70n 0 70.05n {vdd} 77.5n {vdd} 77.55n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 170n 0 170.05n {vdd} 177.5n {vdd} 177.55n 0 180n 0 180.05n {vdd} 187.5n {vdd} 187.55n 0)
vwd wd_src 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 40n 0 40.05n {vdd} 70n {vdd} 70.05n 0 95n 0 95.05n {vdd} 125n {vdd} 125.05n 0 135n 0 135.05n {vdd} 150n {vdd} 150.05n 0 180n 0 180.05n {vdd} 205n {vdd} 205.05n 0)
vsaen saen_src 0 pwl(0 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 97.5n 0 97.55n {vdd} 102.5n {vdd} 102.55n 0 152.5n 0 152.55n {vdd} 157.5n {vdd} 157.55n 0 207.5n 0 207.55n {vdd} 212.5n {vdd} 212.55n 0)
vwl_en wl_en_src 0 pwl(0 0 7.73n 0 7.78n {vdd} 10.23n {vdd} 10.28n 0 17.73n 0 17.78n {vdd} 20.23n {vdd} 20.28n 0 30.23n 0 30.28n {vdd} 37.73n {vdd} 37.78n 0 42.73n 0 42.78n {vdd} 47.73n {vdd} 47.78n 0 62.73n 0 62.78n {vdd} 65.23n {vdd} 65.28n 0 72.73n 0 72.78n {vdd} 75.23n {vdd} 75.28n 0 85.23n 0 85.28n {vdd} 92.73n {vdd} 92.78n 0 97.73n 0 97.78n {vdd} 102.73n {vdd} 102.78n 0 117.73n 0 117.78n {vdd} 120.23n {vdd} 120.28n 0 127.73n 0 127.78n {vdd} 130.23n {vdd} 130.28n 0 140.23n 0 140.28n {vdd} 147.73n {vdd} 147.78n 0 152.73n 0 152.78n {vdd} 157.73n {vdd} 157.78n 0 172.73n 0 172.78n {vdd} 175.23n {vdd} 175.28n 0 182.73n 0 182.78n {vdd} 185.23n {vdd} 185.28n 0 195.23n 0 195.28n {vdd} 202.73n {vdd} 202.78n 0 207.73n 0 207.78n {vdd} 212.73n {vdd} 212.78n 0)
vwl_0 wl_0_src 0 pwl(0 0 7.73n 0 7.78n {vdd} 10.23n {vdd} 10.28n 0 30.23n 0 30.28n {vdd} 37.73n {vdd} 37.78n 0 117.73n 0 117.78n {vdd} 120.23n {vdd} 120.28n 0 140.23n 0 140.28n {vdd} 147.73n {vdd} 147.78n 0)
vwl_1 wl_1_src 0 0
vwl_2 wl_2_src 0 0
vwl_3 wl_3_src 0 0
vwl_4 wl_4_src 0 0
vwl_5 wl_5_src 0 0
vwl_6 wl_6_src 0 0
vwl_7 wl_7_src 0 pwl(0 0 62.73n 0 62.78n {vdd} 65.23n {vdd} 65.28n 0 85.23n 0 85.28n {vdd} 92.73n {vdd} 92.78n 0 97.73n 0 97.78n {vdd} 102.73n {vdd} 102.78n 0 172.73n 0 172.78n {vdd} 175.23n {vdd} 175.28n 0 195.23n 0 195.28n {vdd} 202.73n {vdd} 202.78n 0 207.73n 0 207.78n {vdd} 212.73n {vdd} 212.78n 0)
vwl_8 wl_8_src 0 pwl(0 0 72.73n 0 72.78n {vdd} 75.23n {vdd} 75.28n 0 85.23n 0 85.28n {vdd} 92.73n {vdd} 92.78n 0 182.73n 0 182.78n {vdd} 185.23n {vdd} 185.28n 0 195.23n 0 195.28n {vdd} 202.73n {vdd} 202.78n 0)
vwl_9 wl_9_src 0 0
vwl_10 wl_10_src 0 0
vwl_11 wl_11_src 0 0
vwl_12 wl_12_src 0 0
vwl_13 wl_13_src 0 0
vwl_14 wl_14_src 0 0
vwl_15 wl_15_src 0 pwl(0 0 17.73n 0 17.78n {vdd} 20.23n {vdd} 20.28n 0 30.23n 0 30.28n {vdd} 37.73n {vdd} 37.78n 0 42.73n 0 42.78n {vdd} 47.73n {vdd} 47.78n 0 127.73n 0 127.78n {vdd} 130.23n {vdd} 130.28n 0 140.23n 0 140.28n {vdd} 147.73n {vdd} 147.78n 0 152.73n 0 152.78n {vdd} 157.73n {vdd} 157.78n 0)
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
tran 100p 216n 0 100p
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
meas tran r_b0_s0_15_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=40n to=50n
meas tran r_b0_s0_15_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=40n to=50n
meas tran r_b0_s0_15_out find v(sa_out) at=50n
meas tran h_b0_s0_15_r15_q find v(xcol.xc15.q) at=50n
meas tran h_b0_s0_15_r15_qb find v(xcol.xc15.qb) at=50n
meas tran w_b0_s8_7_r8_q find v(xcol.xc8.q) at=80n
meas tran w_b0_s8_7_r8_qb find v(xcol.xc8.qb) at=80n
meas tran s_b0_s8_7_r8_rise when v(wl_8)=$&half rise=1 from=80n to=95n
meas tran s_b0_s8_7_r8_fall when v(wl_8)=$&half fall=1 from=80n to=95n
meas tran e_b0_s8_7_r8_q find v(xcol.xc8.q) at=97.5n
meas tran e_b0_s8_7_r8_qb find v(xcol.xc8.qb) at=97.5n
meas tran w_b0_s8_7_r7_q find v(xcol.xc7.q) at=80n
meas tran w_b0_s8_7_r7_qb find v(xcol.xc7.qb) at=80n
meas tran s_b0_s8_7_r7_rise when v(wl_7)=$&half rise=1 from=80n to=95n
meas tran s_b0_s8_7_r7_fall when v(wl_7)=$&half fall=1 from=80n to=95n
meas tran e_b0_s8_7_r7_q find v(xcol.xc7.q) at=97.5n
meas tran e_b0_s8_7_r7_qb find v(xcol.xc7.qb) at=97.5n
meas tran r_b0_s8_7_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=95n to=105n
meas tran r_b0_s8_7_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=95n to=105n
meas tran r_b0_s8_7_out find v(sa_out) at=105n
meas tran h_b0_s8_7_r7_q find v(xcol.xc7.q) at=105n
meas tran h_b0_s8_7_r7_qb find v(xcol.xc7.qb) at=105n
meas tran w_b1_s0_15_r0_q find v(xcol.xc0.q) at=135n
meas tran w_b1_s0_15_r0_qb find v(xcol.xc0.qb) at=135n
meas tran s_b1_s0_15_r0_rise when v(wl_0)=$&half rise=1 from=135n to=150n
meas tran s_b1_s0_15_r0_fall when v(wl_0)=$&half fall=1 from=135n to=150n
meas tran e_b1_s0_15_r0_q find v(xcol.xc0.q) at=152.5n
meas tran e_b1_s0_15_r0_qb find v(xcol.xc0.qb) at=152.5n
meas tran w_b1_s0_15_r15_q find v(xcol.xc15.q) at=135n
meas tran w_b1_s0_15_r15_qb find v(xcol.xc15.qb) at=135n
meas tran s_b1_s0_15_r15_rise when v(wl_15)=$&half rise=1 from=135n to=150n
meas tran s_b1_s0_15_r15_fall when v(wl_15)=$&half fall=1 from=135n to=150n
meas tran e_b1_s0_15_r15_q find v(xcol.xc15.q) at=152.5n
meas tran e_b1_s0_15_r15_qb find v(xcol.xc15.qb) at=152.5n
meas tran r_b1_s0_15_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=150n to=160n
meas tran r_b1_s0_15_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=150n to=160n
meas tran r_b1_s0_15_out find v(sa_out) at=160n
meas tran h_b1_s0_15_r15_q find v(xcol.xc15.q) at=160n
meas tran h_b1_s0_15_r15_qb find v(xcol.xc15.qb) at=160n
meas tran w_b1_s8_7_r8_q find v(xcol.xc8.q) at=190n
meas tran w_b1_s8_7_r8_qb find v(xcol.xc8.qb) at=190n
meas tran s_b1_s8_7_r8_rise when v(wl_8)=$&half rise=1 from=190n to=205n
meas tran s_b1_s8_7_r8_fall when v(wl_8)=$&half fall=1 from=190n to=205n
meas tran e_b1_s8_7_r8_q find v(xcol.xc8.q) at=207.5n
meas tran e_b1_s8_7_r8_qb find v(xcol.xc8.qb) at=207.5n
meas tran w_b1_s8_7_r7_q find v(xcol.xc7.q) at=190n
meas tran w_b1_s8_7_r7_qb find v(xcol.xc7.qb) at=190n
meas tran s_b1_s8_7_r7_rise when v(wl_7)=$&half rise=1 from=190n to=205n
meas tran s_b1_s8_7_r7_fall when v(wl_7)=$&half fall=1 from=190n to=205n
meas tran e_b1_s8_7_r7_q find v(xcol.xc7.q) at=207.5n
meas tran e_b1_s8_7_r7_qb find v(xcol.xc7.qb) at=207.5n
meas tran r_b1_s8_7_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=205n to=215n
meas tran r_b1_s8_7_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=205n to=215n
meas tran r_b1_s8_7_out find v(sa_out) at=215n
meas tran h_b1_s8_7_r7_q find v(xcol.xc7.q) at=215n
meas tran h_b1_s8_7_r7_qb find v(xcol.xc7.qb) at=215n
rusage all
.endc
.end
