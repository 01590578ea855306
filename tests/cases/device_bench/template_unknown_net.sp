* device_bench test case: a deck that probes a net the column does not have
.include fixture.inc
.control
save v(xcol.xc9.q)
alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto=0.01
.endc
.end
