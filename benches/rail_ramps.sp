rail_ramps: both gated rails' ramps at wake-up against the wake count, each rail with its real load
* The whole macro as transistors (macro_fixture.inc): vddv through knotrow_header into the core, its controls held by
* the controller (isolated and clamped at 0 V, wl_keep high until wake_done); vdda through the wake switch into the
* wake part; vddl through knotrow_logic_switch into the controller's gated part, clocked at 200 MHz. The rails start
* at 0 V; pd falls at 10 ns with a 2-row challenge. vdda and vddl ramp from pd (logic_sleep), vddv from sleep.
.param vdd=1.2
.include macro_fixture.inc

* rising clock edges at 2.5 ns + 5k ns; rst_n released before pd falls
* pd falls mid-cycle: the wake part's clear releases once vdda is up, sleep falls at the second rising edge after it
* (17.5 ns), wake_done at the third after that (32.5 ns); the run stops 30 ns after pd, 7.5 ns past wake_done
v_clk_src clk_src 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
v_rst_n_src rst_n_src 0 pwl(0 0 1n 0 1.05n {vdd})
v_pd_src pd_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
* the wakeup bench's challenge (length 2), set with pd so the accepting edge after wake_done finds it
v_start_src start_src 0 pwl(0 0 10n 0 10.05n {vdd})
v_chal_len_1_src chal_len_1_src 0 pwl(0 0 10n 0 10.05n {vdd})
v_chal_rows_0_src chal_rows_0_src 0 pwl(0 0 10n 0 10.05n {vdd})
v_chal_rows_1_src chal_rows_1_src 0 pwl(0 0 10n 0 10.05n {vdd})
v_chal_rows_7_src chal_rows_7_src 0 pwl(0 0 10n 0 10.05n {vdd})
v_chal_bg_src chal_bg_src 0 0
v_chal_mode_src chal_mode_src 0 0
v_selftest_src selftest_src 0 0
v_chal_len_0_src chal_len_0_src 0 0
v_chal_len_2_src chal_len_2_src 0 0
v_chal_rows_2_src chal_rows_2_src 0 0
v_chal_rows_3_src chal_rows_3_src 0 0
v_chal_rows_4_src chal_rows_4_src 0 0
v_chal_rows_5_src chal_rows_5_src 0 0
v_chal_rows_6_src chal_rows_6_src 0 0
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

* asleep at the operating point: both gated domains empty
.ic v(xdut.vddv)=0 v(xdut.vddl)=0
.control
save v(vdd) v(vddc) v(pd) v(xdut.sleep) v(xdut.logic_sleep) v(xdut.vddv) v(xdut.vddl) v(xdut.vdda) v(xdut.xctrl.wake_done)
+ v(xdut.xctrl.wake_clr_n) v(xdut.wl_keep)
* the wakeup deck's 100 ps step limit: with 300 ps to 1 ns the run stops on 'timestep too small' 3 to 6 ns after
* sleep falls, as the array's cells resolve their power-up state (notes/rail-ramps.md, notes/macro-bench-cpu.md)
tran 100p 40n 0 100p
rusage all
let half = v(vddc)[0] / 2
let vddv_level = 0.95 * v(vdd)[0]
let vddl_level = 0.95 * v(vddc)[0]
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_sleep when v(xdut.sleep)=$&half fall=1
meas tran t_wake when v(xdut.xctrl.wake_done)=$&half rise=1
meas tran t_lsleep when v(xdut.logic_sleep)=$&half fall=1
meas tran t_clear when v(xdut.xctrl.wake_clr_n)=$&half rise=1
meas tran t_vdda when v(xdut.vdda)=$&vddl_level rise=1
meas tran t_vddv when v(xdut.vddv)=$&vddv_level rise=1
meas tran t_vddl when v(xdut.vddl)=$&vddl_level rise=1
* the keepers must stay on through the count: wl_keep's lowest level from sleep falling to wake_done
meas tran keep_min min v(xdut.wl_keep) from=$&t_sleep to=$&t_wake
* vdda's lowest once up, through the gated part's clear at wake_done
meas tran vdda_min min v(xdut.vdda) from=$&t_vdda to=40n
let sleep_after_pd_ns = (t_sleep - t_pd) * 1e9
let wake_done_ns = (t_wake - t_sleep) * 1e9
let vddv_ramp_ns = (t_vddv - t_sleep) * 1e9
let vddl_ramp_ns = (t_vddl - t_lsleep) * 1e9
let vdda_ramp_ns = (t_vdda - t_lsleep) * 1e9
let pd_to_clear_ns = (t_clear - t_pd) * 1e9
let vdda_min_v = vdda_min
let vddv_count_margin_ns = (t_wake - t_vddv) * 1e9
let vddl_count_margin_ns = (t_wake - t_vddl) * 1e9
let wl_keep_min_v = keep_min
echo "sleep_after_pd_ns = $&sleep_after_pd_ns"
echo "wake_done_ns = $&wake_done_ns"
echo "vddv_ramp_ns = $&vddv_ramp_ns"
echo "vddl_ramp_ns = $&vddl_ramp_ns"
echo "vdda_ramp_ns = $&vdda_ramp_ns"
echo "pd_to_clear_ns = $&pd_to_clear_ns"
echo "vdda_min_v = $&vdda_min_v"
echo "vddv_count_margin_ns = $&vddv_count_margin_ns"
echo "vddl_count_margin_ns = $&vddl_count_margin_ns"
echo "wl_keep_min_v = $&wl_keep_min_v"
.endc
.end
