* device_bench test case: a deck that never names the marked device
.include fixture.inc
.control
alter n.xcol.xc4.xpg_q.nsg13_lv_nmos delvto=0.01
.endc
.end
