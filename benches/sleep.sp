* sleep: the whole macro asleep (pd high), all transistors, vddv and vddl starting at 0 V so the whole supply stands
* across the header and the logic switch (vdda is held at 0 V by the wake switch). Three spans: the clock stopped low,
* running at 200 MHz (8 whole cycles), stopped high. sleep_na is the current from vdd (the header and all it feeds),
* controller_na the current from vddc (the controller's hand-drawn edge, the wake switch and the logic switch, which
* carry the wake and gated parts'), macro_asleep_na their sum, with the clock stopped and running.
.param vdd=1.2
.include macro_fixture.inc
* pd high throughout, rst_n released at 2 ns; the clock low to 40 ns, 8 cycles from 40 ns (rising at 40 + 5k ns),
* then high from 82.5 ns
v_rst_n_src rst_n_src 0 pwl(0 0 2n 0 2.05n {vdd})
v_pd_src pd_src 0 {vdd}
v_clk_src clk_src 0 pwl(0 0 40.00n 0 40.05n {vdd} 42.50n {vdd} 42.55n 0 45.00n 0 45.05n {vdd} 47.50n {vdd} 47.55n 0 50.00n 0 50.05n {vdd} 52.50n {vdd} 52.55n 0 55.00n 0 55.05n {vdd} 57.50n {vdd} 57.55n 0 60.00n 0 60.05n {vdd} 62.50n {vdd} 62.55n 0 65.00n 0 65.05n {vdd} 67.50n {vdd} 67.55n 0 70.00n 0 70.05n {vdd} 72.50n {vdd} 72.55n 0 75.00n 0 75.05n {vdd} 77.50n {vdd} 77.55n 0 82.50n 0 82.55n {vdd})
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
* the header and the logic switch are off from the operating point on; both domains are then held empty, the worst
* case for each switch
.ic v(xdut.vddv)=0 v(xdut.vddl)=0
* the step may grow to 1 ns while nothing moves (notes/macro-bench-cpu.md); the clock's edges set breakpoints
.tran 100p 120n 0 1n
.meas tran sleep_a avg i(vvdd) from=20n to=40n
.meas tran ctrl_a avg i(vvddc) from=20n to=40n
.meas tran sleep_run_a avg i(vvdd) from=40n to=80n
.meas tran ctrl_run_a avg i(vvddc) from=40n to=80n
.meas tran sleep_high_a avg i(vvdd) from=90n to=120n
.meas tran ctrl_high_a avg i(vvddc) from=90n to=120n
.meas tran vddv_end find v(xdut.vddv) at=120n
.meas tran vddl_end find v(xdut.vddl) at=120n
.meas tran vdda_end find v(xdut.vdda) at=120n
.meas tran sleep_out find v(xdut.sleep) at=120n
.meas tran keep_out find v(xdut.wl_keep) at=120n
* ngspice gives a source's current flowing into its + node: a supply that delivers reads negative
.meas tran sleep_na param='-sleep_a*1e9'
.meas tran controller_na param='-ctrl_a*1e9'
.meas tran macro_asleep_na param='-(sleep_a+ctrl_a)*1e9'
.meas tran macro_asleep_clocked_na param='-(sleep_run_a+ctrl_run_a)*1e9'
.meas tran macro_asleep_clock_high_na param='-(sleep_high_a+ctrl_high_a)*1e9'
.meas tran clock_cost_na param='-(sleep_run_a+ctrl_run_a-sleep_a-ctrl_a)*1e9'
.end
