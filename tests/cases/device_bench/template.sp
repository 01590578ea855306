* device_bench test case: a deck that alters row 3's bl-side access device and probes two nets of the column
.param vdd=1.2
.include ../../../cells/knotrow_column.spice
.include fixture.inc
.control
save v(xcol.xc3.q) v(xcol.bl)
alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto=0.01
tran 10p 1n
.endc
.end
