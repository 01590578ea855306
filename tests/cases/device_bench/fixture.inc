* device_bench test case: the fixture that template.sp includes
vsup vddv 0 {vdd}
xcol 0 0 0 wl_3 0 0 0 0 0 0 0 0 0 0 0 0 vddv vddv 0 0 0 out vddv 0 knotrow_column
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
