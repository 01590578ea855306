* macro_sleep: the drawn whole macro asleep (pd high, the clock stopped low) on its flat extraction
* (layout/knotrow_macro.tcl: core, power switches, domain drivers, clamps and the routed controller), vddv and vddl
* starting at 0 V so the whole supply stands across the header and the logic switch (vdda is held at 0 V by the wake
* switch). sleep_na is the current from vdd (the header and all it feeds), controller_na the current from vddc (the
* wake switch, the logic switch and what they feed), as benches/sleep.sp's first span on the blocks' netlists.
.param vdd=1.2
.include macro_pins.inc
* pd high throughout, rst_n released at 2 ns, every other input low
v_rst_n_src rst_n_src 0 pwl(0 0 2n 0 2.05n {vdd})
v_pd_src pd_src 0 {vdd}
v_clk_src clk_src 0 0
v_start_src start_src 0 0
v_chal_bg_src chal_bg_src 0 0
v_chal_mode_src chal_mode_src 0 0
v_chal_len_0_src chal_len_0_src 0 0
v_chal_len_1_src chal_len_1_src 0 0
v_chal_len_2_src chal_len_2_src 0 0
v_chal_rows_0_src chal_rows_0_src 0 0
v_chal_rows_1_src chal_rows_1_src 0 0
v_chal_rows_2_src chal_rows_2_src 0 0
v_chal_rows_3_src chal_rows_3_src 0 0
v_chal_rows_4_src chal_rows_4_src 0 0
v_chal_rows_5_src chal_rows_5_src 0 0
v_chal_rows_6_src chal_rows_6_src 0 0
v_chal_rows_7_src chal_rows_7_src 0 0
v_chal_rows_8_src chal_rows_8_src 0 0
v_chal_rows_9_src chal_rows_9_src 0 0
v_chal_rows_10_src chal_rows_10_src 0 0
v_chal_rows_11_src chal_rows_11_src 0 0
v_chal_rows_12_src chal_rows_12_src 0 0
v_chal_rows_13_src chal_rows_13_src 0 0
v_chal_rows_14_src chal_rows_14_src 0 0
v_chal_rows_15_src chal_rows_15_src 0 0
v_chal_rows_16_src chal_rows_16_src 0 0
v_chal_rows_17_src chal_rows_17_src 0 0
v_chal_rows_18_src chal_rows_18_src 0 0
v_chal_rows_19_src chal_rows_19_src 0 0
v_selftest_src selftest_src 0 0
* the header and the logic switch off from the operating point on, both domains held empty: each switch's worst case
* (vddv, vddl and vdda are labelled in the macro's top cell)
.ic v(xdut.vddv)=0 v(xdut.vddl)=0
* the step may grow to 1 ns while nothing moves (notes/macro-bench-cpu.md)
.tran 100p 40n 0 1n
.meas tran sleep_a avg i(vvdd) from=20n to=40n
.meas tran ctrl_a avg i(vvddc) from=20n to=40n
.meas tran vddv_end find v(xdut.vddv) at=40n
.meas tran vddl_end find v(xdut.vddl) at=40n
.meas tran vdda_end find v(xdut.vdda) at=40n
* ngspice gives a source's current flowing into its + node: a supply that delivers reads negative
.meas tran sleep_na param='-sleep_a*1e9'
.meas tran controller_na param='-ctrl_a*1e9'
.meas tran macro_asleep_na param='-(sleep_a+ctrl_a)*1e9'
.end
