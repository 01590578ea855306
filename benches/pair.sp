* pair: rows 3 and 8 of one column written complementary and shorted through floating bitlines, at the controller's timing.
* The real column and its drivers (column_fixture.inc), vddv from the header woken by sleep; mismatch decides the pair.
.param vdd=1.2
.include column_fixture.inc
vvdd vdd 0 {vdd}
vctrl vddc 0 {vdd}
* the controller's wake count: wake_done rises 3 cycles after sleep falls, turning the wordline keepers off
vwake wake_done_src 0 pwl(0 0 20n 0 20.05n {vdd})
* the header and its decap as in knotrow_macro; 1.4 pF stands for the rest of the gated domain (15 columns, decoder),
* from the 1.5 pF the header is sized with
vsleep sleep_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xdrv_sleep sleep sleep_src vddc 0 sg13g2_buf_2
xhdr sleep vdd vddv 0 knotrow_header
cdomain vddv 0 1.4p
* rtl/knotrow_ctrl.sv at 5 ns cycles with start held (tests/test_column_timing.py checks these sources against it):
* sleep falls at 5 ns and the challenge (3, 8) on background 0 begins 25 ns later: W0 W1 of row 3 at 30 ns (q = 1),
* of row 8 at 40 ns (q = 0), then the short S0 S1 S2 from 50 ns: precharge released at S0 falling (52.5 ns), both
* wordlines S1 rising to S2 falling (55 to 62.5 ns), precharge back at R0 (65 ns). Writes: preb/eqb and wen W0 rising
* to W1 falling, wordline W0 falling to W1 rising; wd = background xor addr_a[0] from each operation's first edge.
vpreb preb_src 0 pwl(0 0 30n 0 30.05n {vdd} 37.5n {vdd} 37.55n 0 40n 0 40.05n {vdd} 47.5n {vdd} 47.55n 0
+ 52.5n 0 52.55n {vdd} 65n {vdd} 65.05n 0)
veqb eqb_src 0 pwl(0 0 30n 0 30.05n {vdd} 37.5n {vdd} 37.55n 0 40n 0 40.05n {vdd} 47.5n {vdd} 47.55n 0
+ 52.5n 0 52.55n {vdd} 65n {vdd} 65.05n 0)
vwen wen_src 0 pwl(0 0 30n 0 30.05n {vdd} 37.5n {vdd} 37.55n 0 40n 0 40.05n {vdd} 47.5n {vdd} 47.55n 0)
vwd wd_src 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 65n {vdd} 65.05n 0)
vsaen saen_src 0 0
* no read: the sense timer's wl_en input held low with saen
vwl_en wl_en_src 0 0
* each row its own source and driver; 0.23 ns later than the controls for the decoder's wl_en buffer (as in
* benches/make_column_rw.py)
vwl_3 wl_3_src 0 pwl(0 0 32.73n 0 32.78n {vdd} 35.23n {vdd} 35.28n 0 55.23n 0 55.28n {vdd} 62.73n {vdd} 62.78n 0)
vwl_8 wl_8_src 0 pwl(0 0 42.73n 0 42.78n {vdd} 45.23n {vdd} 45.28n 0 55.23n 0 55.28n {vdd} 62.73n {vdd} 62.78n 0)
vwl_0 wl_0_src 0 0
vwl_1 wl_1_src 0 0
vwl_2 wl_2_src 0 0
vwl_4 wl_4_src 0 0
vwl_5 wl_5_src 0 0
vwl_6 wl_6_src 0 0
vwl_7 wl_7_src 0 0
vwl_9 wl_9_src 0 0
vwl_10 wl_10_src 0 0
vwl_11 wl_11_src 0 0
vwl_12 wl_12_src 0 0
vwl_13 wl_13_src 0 0
vwl_14 wl_14_src 0 0
vwl_15 wl_15_src 0 0
* asleep at the operating point: vddv held at 0 V; the cells power up into the state their mismatch gives
.ic v(vddv)=0
.control
save v(wl_3) v(wl_8) v(preb) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(vddv) v(vdd)
tran 100p 68n 0 100p
* levels for benches/column_measure.py pair: wordlines at half of vddv; each cell's |q - qb| through the short: its last
* rise through 80 % of vddv, its least, and its level at the restore; the cells after the restore
meas tran vdd_v find v(vdd) at=1n
meas tran p_vddv find v(vddv) at=52.5n
let half = p_vddv / 2
let level = 0.8 * p_vddv
let split_3 = abs(v(xcol.xc3.q) - v(xcol.xc3.qb))
let split_8 = abs(v(xcol.xc8.q) - v(xcol.xc8.qb))
meas tran p_w3_q find v(xcol.xc3.q) at=50n
meas tran p_w3_qb find v(xcol.xc3.qb) at=50n
meas tran p_w8_q find v(xcol.xc8.q) at=50n
meas tran p_w8_qb find v(xcol.xc8.qb) at=50n
meas tran p_rise_3 when v(wl_3)=$&half rise=1 from=52.5n
meas tran p_rise_8 when v(wl_8)=$&half rise=1 from=52.5n
meas tran p_fall_3 when v(wl_3)=$&half fall=1 from=52.5n
meas tran p_fall_8 when v(wl_8)=$&half fall=1 from=52.5n
meas tran p_restore when v(preb)=$&half fall=1 from=55n
meas tran p_resolved_3 when split_3=$&level rise=last from=55n to=65n
meas tran p_resolved_8 when split_8=$&level rise=last from=55n to=65n
meas tran p_dip_3 min split_3 from=55n to=65n
meas tran p_dip_8 min split_8 from=55n to=65n
meas tran p_split_3 find split_3 when v(preb)=$&half fall=1 from=55n
meas tran p_split_8 find split_8 when v(preb)=$&half fall=1 from=55n
meas tran p_end_q3 find v(xcol.xc3.q) at=67.5n
meas tran p_end_qb3 find v(xcol.xc3.qb) at=67.5n
meas tran p_end_q8 find v(xcol.xc8.q) at=67.5n
meas tran p_end_qb8 find v(xcol.xc8.qb) at=67.5n
meas tran p_vddv_min min v(vddv) from=52.5n to=65n
rusage all
.endc
.end
