power: the header's and the logic switch's wake-up ramps, each switch into what it feeds as transistors
* vddv: sleep from a wake switch (NAND2 of pd_b and awake on vddc, awake rising from a kit cell on vdda as the wake
* part's flop gives it, 3 fF of wire) into knotrow_header, vddv from 0 V into the core. The core's controls sit at
* their asleep levels, as the macro holds them until wake_done, 15 ns after sleep falls and after this ramp: preb,
* eqb, wl_en, wen and saen clamped (knotrow_iso_clamps on clamp), every control from an isolation AND whose iso_n is
* low, wl_keep high. So the core switches nothing but its own power-up, which is the load the wake-up sees.
* vddl: the controller as transistors (build/ctrl/knotrow_ctrl.spice, `make ctrl`) from pd falling at 1 ns with a
* challenge, the chip's 200 MHz clock running: its own wake switch lowers logic_sleep into knotrow_logic_switch, and
* the gated part is clocked while held cleared, as in the macro (with the clock stopped the ramp was 1.8 ns shorter
* at tt: a still load would not stand for it). vddl from 0 V.
* Each ramp: the switch's input falling through half its supply to the rail's first rise through 95 %. The run stops
* 15.5 ns or more after either input falls: a rail short of 95 % then prints the window, a lower bound, with done = 0.
* About 2 core-minutes a run, nearly all of it the controller's gated part (notes/power-switches-drawn.md).
.param vdd=1.2
.include ../cells/knotrow_column.spice
.include ../cells/knotrow_array.spice
.include ../cells/knotrow_decoder.spice
.include ../cells/knotrow_sense_timer.spice
.include ../cells/knotrow_core.spice
.include ../cells/knotrow_iso_clamps.spice
.include ../cells/knotrow_domain_drivers.spice
.include ../build/ctrl/knotrow_ctrl.spice
.include ../cells/knotrow_header.spice
.include ../cells/knotrow_logic_switch.spice
.include ../cells/knotrow_wake_switch.spice

* vdd feeds the headers alone; vddc the always-on edges, the controller and the logic switches; vbench the chip's drivers
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vbench vbench 0 {vdd}

**** vddv: wake switch, header, core
v_pd_v_src pd_v_src 0 0
v_rst_v_src rst_v_src 0 {vdd}
v_awake_src awake_src 0 pwl(0 0 1n 0 1.05n {vdd})
xdrv_pd_v pd_v pd_v_src vbench 0 sg13g2_buf_2
xdrv_rst_v rst_n_v rst_v_src vbench 0 sg13g2_buf_2
* the wake part's awake and wake_done flops on vdda (dfrbpq_1's output stage is about a buf_1's)
xawake awake_v awake_src vdda_v 0 sg13g2_buf_1
xwake_done wake_done_v 0 vdda_v 0 sg13g2_buf_1
xws_v pd_v rst_n_v awake_v wake_done_v sleep_v logic_sleep_v wl_keep_v clamp_v iso_n_v wake_clr_n_v vddc vdda_v 0
+ knotrow_wake_switch
cw_sleep_v sleep_v 0 3f
xhdr sleep_v vdd vddv 0 knotrow_header
* logic_sleep's own load, the logic switch beside it (on, vddl_v unloaded)
xlsw_v logic_sleep_v vddc vddl_v 0 knotrow_logic_switch
cw_lsleep_v logic_sleep_v 0 3f
* the isolation ANDs of the controller's outputs into the core (on vddl in the macro, which is up when sleep falls)
xiso_preb preb_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_eqb eqb_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_wl_en wl_en_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_wen wen_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_wd wd_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_saen saen_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_en_b en_b_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_a0 addr_a_0_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_a1 addr_a_1_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_a2 addr_a_2_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_a3 addr_a_3_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_b0 addr_b_0_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_b1 addr_b_1_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_b2 addr_b_2_i iso_n_v 0 vddc 0 sg13g2_and2_1
xiso_b3 addr_b_3_i iso_n_v 0 vddc 0 sg13g2_and2_1
xclamps_v clamp_v rv_0 rv_1 rv_2 rv_3 rv_4 rv_5 rv_6 rv_7 rv_8 rv_9 rv_10 rv_11 rv_12 rv_13 rv_14 rv_15 valid_v ready_v
+ preb_i eqb_i wl_en_i wen_i saen_i 0 knotrow_iso_clamps
cw_clamp_v clamp_v 0 12f
xcore preb_i eqb_i wen_i wd_i saen_i wl_en_i addr_a_0_i addr_a_1_i addr_a_2_i addr_a_3_i addr_b_0_i addr_b_1_i
+ addr_b_2_i addr_b_3_i en_b_i wl_keep_v sa_0 sa_1 sa_2 sa_3 sa_4 sa_5 sa_6 sa_7 sa_8 sa_9 sa_10 sa_11 sa_12 sa_13
+ sa_14 sa_15 vddv 0 knotrow_core
* the macro's estimated wires between the controller and the core (cells/knotrow_macro.spice)
cw_preb preb_i 0 6f
cw_eqb eqb_i 0 6f
cw_wen wen_i 0 6f
cw_wd wd_i 0 6f
cw_saen saen_i 0 6f
cw_wl_en wl_en_i 0 6f
cw_en_b en_b_i 0 6f
cw_wl_keep wl_keep_v 0 9f
* each sense output into the controller's input pin (a kit buf_1) over about 40 um
xsa_0 sa_0_l sa_0 vddc 0 sg13g2_buf_1
xsa_1 sa_1_l sa_1 vddc 0 sg13g2_buf_1
xsa_2 sa_2_l sa_2 vddc 0 sg13g2_buf_1
xsa_3 sa_3_l sa_3 vddc 0 sg13g2_buf_1
xsa_4 sa_4_l sa_4 vddc 0 sg13g2_buf_1
xsa_5 sa_5_l sa_5 vddc 0 sg13g2_buf_1
xsa_6 sa_6_l sa_6 vddc 0 sg13g2_buf_1
xsa_7 sa_7_l sa_7 vddc 0 sg13g2_buf_1
xsa_8 sa_8_l sa_8 vddc 0 sg13g2_buf_1
xsa_9 sa_9_l sa_9 vddc 0 sg13g2_buf_1
xsa_10 sa_10_l sa_10 vddc 0 sg13g2_buf_1
xsa_11 sa_11_l sa_11 vddc 0 sg13g2_buf_1
xsa_12 sa_12_l sa_12 vddc 0 sg13g2_buf_1
xsa_13 sa_13_l sa_13 vddc 0 sg13g2_buf_1
xsa_14 sa_14_l sa_14 vddc 0 sg13g2_buf_1
xsa_15 sa_15_l sa_15 vddc 0 sg13g2_buf_1

**** vddl: controller, logic switch
* rising clock edges at 2.5 ns + 5k ns; rst_n released; pd falls mid-cycle at 1 ns
v_clk_src clk_src 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
v_rst_l_src rst_l_src 0 {vdd}
v_pd_l_src pd_l_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrv_clk clk clk_src vbench 0 sg13g2_buf_8
xdrv_rst_l rst_n_l rst_l_src vbench 0 sg13g2_buf_2
xdrv_pd_l pd_l pd_l_src vbench 0 sg13g2_buf_2
* the wakeup bench's challenge (length 2, rows 0, 1 and 7, start high) set with pd, as benches/rail_ramps.sp: the
* gated part's input pins on vddl rise with it; the other inputs held low, and the core's sense outputs, unpowered,
* at 0 V, each from one chip-side driver
v_high_src high_src 0 pwl(0 0 1n 0 1.05n {vdd})
v_low_src low_src 0 0
xdrv_high chal_high high_src vbench 0 sg13g2_buf_4
xdrv_low chal_low low_src vbench 0 sg13g2_buf_4
xdrv_sa_low sa_low low_src vbench 0 sg13g2_buf_4
* start, chal_bg, chal_mode, chal_len_0..2, chal_rows_0..19, selftest; then sa_out_0..15
xctrl clk rst_n_l pd_l chal_high chal_low chal_low chal_low chal_high chal_low
+ chal_high chal_high chal_low chal_low chal_low chal_low chal_low chal_high chal_low chal_low
+ chal_low chal_low chal_low chal_low chal_low chal_low chal_low chal_low chal_low chal_low chal_low
+ sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low sa_low
+ response_0 response_1 response_2 response_3 response_4 response_5 response_6 response_7 response_8 response_9
+ response_10 response_11 response_12 response_13 response_14 response_15 valid ready sleep logic_sleep
+ preb eqb wl_en wen wd saen addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep
+ clamp vddc vdda vddl 0 knotrow_ctrl
xlsw logic_sleep vddc vddl 0 knotrow_logic_switch
cw_lsleep logic_sleep 0 3f
* sleep's own load, a header beside the controller (vddv_l unloaded)
xhdr_l sleep vdd vddv_l 0 knotrow_header
cw_sleep_l sleep 0 3f
xclamps clamp response_0 response_1 response_2 response_3 response_4 response_5 response_6 response_7 response_8
+ response_9 response_10 response_11 response_12 response_13 response_14 response_15 valid ready preb eqb wl_en wen
+ saen 0 knotrow_iso_clamps
cw_clamp clamp 0 12f
* each output's next stage: the core's control buffers, the decoder's address inverters and keepers (their vddv_l
* off, as in the macro here), the chip's gates on the flags and responses
xl_preb preb_l preb vddv_l 0 sg13g2_buf_4
xl_eqb eqb_l eqb vddv_l 0 sg13g2_buf_1
xl_wen wen_l wen vddv_l 0 sg13g2_buf_1
xl_wd wd_l wd vddv_l 0 sg13g2_buf_2
xl_saen saen_l saen vddv_l 0 sg13g2_buf_1
xl_wl_en wl_en_l wl_en vddv_l 0 sg13g2_buf_1
xl_en_b en_b_l en_b vddv_l 0 sg13g2_inv_1
xl_a0 a0_l addr_a_0 vddv_l 0 sg13g2_inv_1
xl_a1 a1_l addr_a_1 vddv_l 0 sg13g2_inv_1
xl_a2 a2_l addr_a_2 vddv_l 0 sg13g2_inv_1
xl_a3 a3_l addr_a_3 vddv_l 0 sg13g2_inv_1
xl_b0 b0_l addr_b_0 vddv_l 0 sg13g2_inv_1
xl_b1 b1_l addr_b_1 vddv_l 0 sg13g2_inv_1
xl_b2 b2_l addr_b_2 vddv_l 0 sg13g2_inv_1
xl_b3 b3_l addr_b_3 vddv_l 0 sg13g2_inv_1
xl_keep 0 wl_keep 0 0 sg13_lv_nmos w=0.15u l=1u ng=1 m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
cw_wl_keep_l wl_keep 0 9f
xl_valid valid_l valid vbench 0 sg13g2_buf_1
xl_ready ready_l ready vbench 0 sg13g2_buf_1

* asleep: the gated domains empty, held at 0 V for the operating point
.ic v(vddv)=0 v(vddl)=0 v(vddv_l)=0
.control
set num_threads=1
save v(vdd) v(vddc) v(sleep_v) v(vddv) v(logic_sleep) v(vddl)
tran 100p 17n 0 100p
rusage all
let half = v(vddc)[0] / 2
let vddv_level = 0.95 * v(vdd)[0]
let vddl_level = 0.95 * v(vddc)[0]
let t_end = time[length(time) - 1]
meas tran t_sleep when v(sleep_v)=$&half fall=1
meas tran t_lsleep when v(logic_sleep)=$&half fall=1
meas tran vddv_top max v(vddv)
meas tran vddl_top max v(vddl)
* a rail short of 95 % at the run's end prints the window, a lower bound over its limit, and done = 0
let vddv_ramp_done = 0
let vddl_ramp_done = 0
let vddv_ramp_ns = (t_end - t_sleep) * 1e9
let vddl_ramp_ns = (t_end - t_lsleep) * 1e9
if vddv_top > vddv_level
  meas tran t_vddv when v(vddv)=$&vddv_level rise=1
  let vddv_ramp_ns = (t_vddv - t_sleep) * 1e9
  let vddv_ramp_done = 1
end
if vddl_top > vddl_level
  meas tran t_vddl when v(vddl)=$&vddl_level rise=1
  let vddl_ramp_ns = (t_vddl - t_lsleep) * 1e9
  let vddl_ramp_done = 1
end
echo "vddv_ramp_ns = $&vddv_ramp_ns"
echo "vddl_ramp_ns = $&vddl_ramp_ns"
echo "vddv_ramp_done = $&vddv_ramp_done"
echo "vddl_ramp_done = $&vddl_ramp_done"
.endc
.end
