* read_split: two reads at 200 MHz on the drawn column (column_fixture.inc), saen through the sense timer and the
* saen buffer: row 15 holding 0, then row 14 holding 1 just written, each after a restore; mismatch.
.param vdd=1.2
.include column_fixture.inc
vsup vddv 0 {vdd}
vctrl vddc 0 {vdd}
* awake throughout: the wordline keepers off
vwake wake_done_src 0 {vdd}
* controller edges at 5 ns cycles, 50 ps source edges (doc/controller_timing.md): W0 W1 of row 14 <- 1 at 5 ns
* (blb to 0), R0 R1 of row 15 at 15 ns (bl falls), of row 14 at 25 ns (blb falls); wordline and saen from each R0's
* falling edge to R1's, captures at 25 and 35 ns. Precharge and equaliser on (preb = eqb = 0) before the write, from
* W1's falling edge, in each R0's first half (restore) and from 35 ns.
vpreb preb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 17.5n 0 17.55n {vdd} 25n {vdd} 25.05n 0 27.5n 0 27.55n {vdd} 35n {vdd} 35.05n 0)
veqb eqb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 17.5n 0 17.55n {vdd} 25n {vdd} 25.05n 0 27.5n 0 27.55n {vdd} 35n {vdd} 35.05n 0)
vwen wen_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0)
vwd wd_src 0 pwl(0 0 5n 0 5.05n {vdd})
vsaen saen_src 0 pwl(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 27.5n 0 27.55n {vdd} 32.5n {vdd} 32.55n 0)
* wordline sources 0.23 ns behind the controls: the decoder's path that the fixture's row driver leaves out (its
* ss_cold difference, benches/make_column_rw.py)
vwl_14 wl_14_src 0 pwl(0 0 7.73n 0 7.78n {vdd} 10.23n {vdd} 10.28n 0 27.73n 0 27.78n {vdd} 32.73n {vdd} 32.78n 0)
vwl_15 wl_15_src 0 pwl(0 0 17.73n 0 17.78n {vdd} 22.73n {vdd} 22.78n 0)
vwl_0 wl_0_src 0 0
vwl_1 wl_1_src 0 0
vwl_2 wl_2_src 0 0
vwl_3 wl_3_src 0 0
vwl_4 wl_4_src 0 0
vwl_5 wl_5_src 0 0
vwl_6 wl_6_src 0 0
vwl_7 wl_7_src 0 0
vwl_8 wl_8_src 0 0
vwl_9 wl_9_src 0 0
vwl_10 wl_10_src 0 0
vwl_11 wl_11_src 0 0
vwl_12 wl_12_src 0 0
vwl_13 wl_13_src 0 0
* background 1 ((r + 1) mod 2), but row 14 starts at 0 so that its write flips it; sa_out starts at 1 so that both
* reads move it
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
.ic v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd}
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}
.ic v(xcol.xsa.q)={vdd} v(xcol.xsa.q_n)=0
.control
save v(xcol.xc14.q) v(xcol.bl) v(xcol.blb) v(saen) v(sa_out) v(vddv) v(wl_14) v(wl_15)
* 20 ps step limit: the split grows by up to 3 mV/ps as saen crosses
tran 20p 36n 0 20p
let half = v(vddv)[0] / 2
let settled_low = v(vddv)[0] / 10
let settled_high = v(vddv)[0] * 9 / 10
meas tran write_q find v(xcol.xc14.q) at=12n
* the split where the StrongARM's saen (after the buffer) crosses half the supply
meas tran read0_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=17.5n to=22.5n
meas tran read0_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=17.5n to=22.5n
meas tran read1_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=27.5n to=32.5n
meas tran read1_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=27.5n to=32.5n
meas tran read0_saen when v(saen)=$&half rise=1 from=17.5n to=22.5n
meas tran read1_saen when v(saen)=$&half rise=1 from=27.5n to=32.5n
meas tran read0_saen_fall when v(saen)=$&half fall=1 from=22.5n to=25n
meas tran read0_wl when v(wl_15)=$&half rise=1 from=17.5n to=22.5n
meas tran read1_wl when v(wl_14)=$&half rise=1 from=27.5n to=32.5n
* sa_out settled: its last crossing of 10 % (read of 0) or 90 % (read of 1) before the capture edge
meas tran read0_settle when v(sa_out)=$&settled_low fall=last from=17.5n to=25n
meas tran read1_settle when v(sa_out)=$&settled_high rise=last from=27.5n to=35n
meas tran read0_out find v(sa_out) at=25n
meas tran read1_out find v(sa_out) at=35n
* min and max of two as (x + y -/+ |x - y|) / 2: a '>' on a let line is a redirection
let read0_split_mv = 1000 * abs(read0_bl - read0_blb)
let read1_split_mv = 1000 * abs(read1_bl - read1_blb)
let read_split_min_mv = (read0_split_mv + read1_split_mv - abs(read0_split_mv - read1_split_mv)) / 2
* from the falling edge that raised saen; the capture edge comes 7.5 ns after it (the rising edge after R1)
let read0_settle_ns = 1e9 * (read0_settle - 17.5n)
let read1_settle_ns = 1e9 * (read1_settle - 27.5n)
let read_settle_ns = (read0_settle_ns + read1_settle_ns + abs(read0_settle_ns - read1_settle_ns)) / 2
let read_settle_margin_ns = 7.5 - read_settle_ns
let read_errors = (read0_out gt half) + (read1_out lt half)
let write_errors = write_q lt half
* saen's delays from the controller's edge (source mid-edge) to half supply after the buffer, and from the wordline
let read0_saen_ns = 1e9 * (read0_saen - 17.525n)
let read1_saen_ns = 1e9 * (read1_saen - 27.525n)
let saen_delay_ns = (read0_saen_ns + read1_saen_ns + abs(read0_saen_ns - read1_saen_ns)) / 2
let read0_wl_saen_ns = 1e9 * (read0_saen - read0_wl)
let read1_wl_saen_ns = 1e9 * (read1_saen - read1_wl)
let wordline_to_saen_ns = (read0_wl_saen_ns + read1_wl_saen_ns - abs(read0_wl_saen_ns - read1_wl_saen_ns)) / 2
let saen_release_ns = 1e9 * (read0_saen_fall - 22.525n)
print read_split_min_mv read_settle_ns read_settle_margin_ns read_errors write_errors read0_split_mv read1_split_mv
print saen_delay_ns wordline_to_saen_ns saen_release_ns
rusage all
.endc
.end
