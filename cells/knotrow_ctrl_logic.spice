* knotrow_ctrl_logic: the controller with its kit-cell part (knotrow_ctrl_std) run in Icarus through d_cosim, with
* kit cells as that part's pins, and its hand-drawn wake switch as transistors. Same ports as knotrow_ctrl. Each input
* of the kit-cell part drives a kit buffer (the pin's load and edge) before the digital model sees it, on the rail of
* the part it enters; each output comes from a kit buffer on its part's rail, so the core and the wake switch are
* driven with real impedance and edges: the wake part's awake and wake_done on vdda (the wake switch's rail), the gated
* part's outputs on vddl. The domain drivers (cells/knotrow_domain_drivers.spice) are modelled in the wrapper
* (rtl/knotrow_ctrl_cosim.sv): clk is a digital net straight into the model, since as an analog net through a driver
* and a pin cell its edges cost as much CPU as all the macro's other activity (notes/macro-bench-cpu.md);
* knotrow_ctrl, all transistors, keeps its clock input. Needs the model knotrow_ctrl_netlist (d_cosim) from the
* deck: benches/macro_fixture_mixed.inc.
.subckt knotrow_ctrl_logic clk rst_n pd start chal_bg chal_mode chal_len_0 chal_len_1 chal_len_2 chal_rows_0
+ chal_rows_1 chal_rows_2 chal_rows_3 chal_rows_4 chal_rows_5 chal_rows_6 chal_rows_7 chal_rows_8 chal_rows_9
+ chal_rows_10 chal_rows_11 chal_rows_12 chal_rows_13 chal_rows_14 chal_rows_15 chal_rows_16 chal_rows_17
+ chal_rows_18 chal_rows_19 selftest sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7
+ sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 response_0 response_1
+ response_2 response_3 response_4 response_5 response_6 response_7 response_8 response_9 response_10
+ response_11 response_12 response_13 response_14 response_15 valid ready sleep logic_sleep preb eqb wl_en wen
+ wd saen addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep clamp vddc vdda vddl
+ vss
* the wake switch, hand-drawn, on vddc (cells/knotrow_wake_switch.spice): sleep, logic_sleep, wl_keep, clamp,
* iso_n and the wake part's clear, from pd, rst_n and the wake part's awake and wake_done
XWS pd rst_n awake wake_done sleep logic_sleep wl_keep clamp iso_n wake_clr_n vddc vdda vss knotrow_wake_switch
* input pins: one kit gate each, on the supply of the part it enters
XIN_wake_clr_n wake_clr_n_in wake_clr_n vdda vss sg13g2_buf_1
XIN_iso_n iso_n_in iso_n vddl vss sg13g2_buf_1
* estimated loads of the nets the model stands in for: wake_clr_n into 5 RESET_B pins and about 10 um of wire;
* iso_n into 23 and2 inputs spread over the gated part and about 150 um of wire
CW_WAKE_CLR wake_clr_n vss 8f
CW_ISO iso_n vss 40f
XIN_start start_in start vddl vss sg13g2_buf_1
XIN_chal_bg chal_bg_in chal_bg vddl vss sg13g2_buf_1
XIN_chal_len_2 chal_len_2_in chal_len_2 vddl vss sg13g2_buf_1
XIN_chal_len_1 chal_len_1_in chal_len_1 vddl vss sg13g2_buf_1
XIN_chal_len_0 chal_len_0_in chal_len_0 vddl vss sg13g2_buf_1
XIN_chal_rows_19 chal_rows_19_in chal_rows_19 vddl vss sg13g2_buf_1
XIN_chal_rows_18 chal_rows_18_in chal_rows_18 vddl vss sg13g2_buf_1
XIN_chal_rows_17 chal_rows_17_in chal_rows_17 vddl vss sg13g2_buf_1
XIN_chal_rows_16 chal_rows_16_in chal_rows_16 vddl vss sg13g2_buf_1
XIN_chal_rows_15 chal_rows_15_in chal_rows_15 vddl vss sg13g2_buf_1
XIN_chal_rows_14 chal_rows_14_in chal_rows_14 vddl vss sg13g2_buf_1
XIN_chal_rows_13 chal_rows_13_in chal_rows_13 vddl vss sg13g2_buf_1
XIN_chal_rows_12 chal_rows_12_in chal_rows_12 vddl vss sg13g2_buf_1
XIN_chal_rows_11 chal_rows_11_in chal_rows_11 vddl vss sg13g2_buf_1
XIN_chal_rows_10 chal_rows_10_in chal_rows_10 vddl vss sg13g2_buf_1
XIN_chal_rows_9 chal_rows_9_in chal_rows_9 vddl vss sg13g2_buf_1
XIN_chal_rows_8 chal_rows_8_in chal_rows_8 vddl vss sg13g2_buf_1
XIN_chal_rows_7 chal_rows_7_in chal_rows_7 vddl vss sg13g2_buf_1
XIN_chal_rows_6 chal_rows_6_in chal_rows_6 vddl vss sg13g2_buf_1
XIN_chal_rows_5 chal_rows_5_in chal_rows_5 vddl vss sg13g2_buf_1
XIN_chal_rows_4 chal_rows_4_in chal_rows_4 vddl vss sg13g2_buf_1
XIN_chal_rows_3 chal_rows_3_in chal_rows_3 vddl vss sg13g2_buf_1
XIN_chal_rows_2 chal_rows_2_in chal_rows_2 vddl vss sg13g2_buf_1
XIN_chal_rows_1 chal_rows_1_in chal_rows_1 vddl vss sg13g2_buf_1
XIN_chal_rows_0 chal_rows_0_in chal_rows_0 vddl vss sg13g2_buf_1
XIN_selftest selftest_in selftest vddl vss sg13g2_buf_1
XIN_sa_out_15 sa_out_15_in sa_out_15 vddl vss sg13g2_buf_1
XIN_sa_out_14 sa_out_14_in sa_out_14 vddl vss sg13g2_buf_1
XIN_sa_out_13 sa_out_13_in sa_out_13 vddl vss sg13g2_buf_1
XIN_sa_out_12 sa_out_12_in sa_out_12 vddl vss sg13g2_buf_1
XIN_sa_out_11 sa_out_11_in sa_out_11 vddl vss sg13g2_buf_1
XIN_sa_out_10 sa_out_10_in sa_out_10 vddl vss sg13g2_buf_1
XIN_sa_out_9 sa_out_9_in sa_out_9 vddl vss sg13g2_buf_1
XIN_sa_out_8 sa_out_8_in sa_out_8 vddl vss sg13g2_buf_1
XIN_sa_out_7 sa_out_7_in sa_out_7 vddl vss sg13g2_buf_1
XIN_sa_out_6 sa_out_6_in sa_out_6 vddl vss sg13g2_buf_1
XIN_sa_out_5 sa_out_5_in sa_out_5 vddl vss sg13g2_buf_1
XIN_sa_out_4 sa_out_4_in sa_out_4 vddl vss sg13g2_buf_1
XIN_sa_out_3 sa_out_3_in sa_out_3 vddl vss sg13g2_buf_1
XIN_sa_out_2 sa_out_2_in sa_out_2 vddl vss sg13g2_buf_1
XIN_sa_out_1 sa_out_1_in sa_out_1 vddl vss sg13g2_buf_1
XIN_sa_out_0 sa_out_0_in sa_out_0 vddl vss sg13g2_buf_1
* threshold at mid-supply; 10 ps is the bridge's own delay
.model pin_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
AIN [ wake_clr_n_in iso_n_in start_in chal_bg_in chal_len_2_in chal_len_1_in chal_len_0_in chal_rows_19_in
+ chal_rows_18_in chal_rows_17_in chal_rows_16_in chal_rows_15_in chal_rows_14_in chal_rows_13_in
+ chal_rows_12_in chal_rows_11_in chal_rows_10_in chal_rows_9_in chal_rows_8_in chal_rows_7_in chal_rows_6_in
+ chal_rows_5_in chal_rows_4_in chal_rows_3_in chal_rows_2_in chal_rows_1_in chal_rows_0_in selftest_in
+ sa_out_15_in sa_out_14_in sa_out_13_in sa_out_12_in sa_out_11_in sa_out_10_in sa_out_9_in sa_out_8_in
+ sa_out_7_in sa_out_6_in sa_out_5_in sa_out_4_in sa_out_3_in sa_out_2_in sa_out_1_in sa_out_0_in chal_mode_in
+ ]
+ [ wake_clr_n_d iso_n_d start_d chal_bg_d chal_len_2_d chal_len_1_d chal_len_0_d chal_rows_19_d
+ chal_rows_18_d chal_rows_17_d chal_rows_16_d chal_rows_15_d chal_rows_14_d chal_rows_13_d chal_rows_12_d
+ chal_rows_11_d chal_rows_10_d chal_rows_9_d chal_rows_8_d chal_rows_7_d chal_rows_6_d chal_rows_5_d
+ chal_rows_4_d chal_rows_3_d chal_rows_2_d chal_rows_1_d chal_rows_0_d selftest_d sa_out_15_d sa_out_14_d
+ sa_out_13_d sa_out_12_d sa_out_11_d sa_out_10_d sa_out_9_d sa_out_8_d sa_out_7_d sa_out_6_d sa_out_5_d
+ sa_out_4_d sa_out_3_d sa_out_2_d sa_out_1_d sa_out_0_d chal_mode_d ] pin_to_logic
* the netlist's clock-to-output delay stands in d_cosim's delay (knotrow_ctrl_netlist, 100 ps)
ALOGIC [ clk wake_clr_n_d iso_n_d start_d chal_bg_d chal_len_2_d chal_len_1_d chal_len_0_d chal_rows_19_d
+ chal_rows_18_d chal_rows_17_d chal_rows_16_d chal_rows_15_d chal_rows_14_d chal_rows_13_d chal_rows_12_d
+ chal_rows_11_d chal_rows_10_d chal_rows_9_d chal_rows_8_d chal_rows_7_d chal_rows_6_d chal_rows_5_d
+ chal_rows_4_d chal_rows_3_d chal_rows_2_d chal_rows_1_d chal_rows_0_d selftest_d sa_out_15_d sa_out_14_d
+ sa_out_13_d sa_out_12_d sa_out_11_d sa_out_10_d sa_out_9_d sa_out_8_d sa_out_7_d sa_out_6_d sa_out_5_d
+ sa_out_4_d sa_out_3_d sa_out_2_d sa_out_1_d sa_out_0_d chal_mode_d ]
+ [ response_15_q response_14_q response_13_q response_12_q response_11_q response_10_q response_9_q
+ response_8_q response_7_q response_6_q response_5_q response_4_q response_3_q response_2_q response_1_q
+ response_0_q valid_q ready_q awake_q preb_q eqb_q wl_en_q wen_q wd_q saen_q addr_a_3_q addr_a_2_q addr_a_1_q
+ addr_a_0_q addr_b_3_q addr_b_2_q addr_b_1_q addr_b_0_q en_b_q wake_done_q ] null knotrow_ctrl_netlist
.model logic_to_pin dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
AOUT [ response_15_q response_14_q response_13_q response_12_q response_11_q response_10_q response_9_q
+ response_8_q response_7_q response_6_q response_5_q response_4_q response_3_q response_2_q response_1_q
+ response_0_q valid_q ready_q awake_q preb_q eqb_q wl_en_q wen_q wd_q saen_q addr_a_3_q addr_a_2_q addr_a_1_q
+ addr_a_0_q addr_b_3_q addr_b_2_q addr_b_1_q addr_b_0_q en_b_q wake_done_q ]
+ [ response_15_m response_14_m response_13_m response_12_m response_11_m response_10_m response_9_m
+ response_8_m response_7_m response_6_m response_5_m response_4_m response_3_m response_2_m response_1_m
+ response_0_m valid_m ready_m awake_m preb_m eqb_m wl_en_m wen_m wd_m saen_m addr_a_3_m addr_a_2_m addr_a_1_m
+ addr_a_0_m addr_b_3_m addr_b_2_m addr_b_1_m addr_b_0_m en_b_m wake_done_m ] logic_to_pin
* output pins: kit buffers on their part's rail with the drive of the cell behind them: the gated part's
* isolation and2_1 (response, valid, ready and the array's controls), its buf_2 (wd, addresses, en_b), and the
* wake part's flops (awake, wake_done into the wake switch's gates)
XOUT_response_15 response_15 response_15_m vddl vss sg13g2_buf_1
XOUT_response_14 response_14 response_14_m vddl vss sg13g2_buf_1
XOUT_response_13 response_13 response_13_m vddl vss sg13g2_buf_1
XOUT_response_12 response_12 response_12_m vddl vss sg13g2_buf_1
XOUT_response_11 response_11 response_11_m vddl vss sg13g2_buf_1
XOUT_response_10 response_10 response_10_m vddl vss sg13g2_buf_1
XOUT_response_9 response_9 response_9_m vddl vss sg13g2_buf_1
XOUT_response_8 response_8 response_8_m vddl vss sg13g2_buf_1
XOUT_response_7 response_7 response_7_m vddl vss sg13g2_buf_1
XOUT_response_6 response_6 response_6_m vddl vss sg13g2_buf_1
XOUT_response_5 response_5 response_5_m vddl vss sg13g2_buf_1
XOUT_response_4 response_4 response_4_m vddl vss sg13g2_buf_1
XOUT_response_3 response_3 response_3_m vddl vss sg13g2_buf_1
XOUT_response_2 response_2 response_2_m vddl vss sg13g2_buf_1
XOUT_response_1 response_1 response_1_m vddl vss sg13g2_buf_1
XOUT_response_0 response_0 response_0_m vddl vss sg13g2_buf_1
XOUT_valid valid valid_m vddl vss sg13g2_buf_1
XOUT_ready ready ready_m vddl vss sg13g2_buf_1
XOUT_preb preb preb_m vddl vss sg13g2_buf_1
XOUT_eqb eqb eqb_m vddl vss sg13g2_buf_1
XOUT_wl_en wl_en wl_en_m vddl vss sg13g2_buf_1
XOUT_wen wen wen_m vddl vss sg13g2_buf_1
XOUT_saen saen saen_m vddl vss sg13g2_buf_1
XOUT_wd wd wd_m vddl vss sg13g2_buf_2
XOUT_addr_a_3 addr_a_3 addr_a_3_m vddl vss sg13g2_buf_2
XOUT_addr_a_2 addr_a_2 addr_a_2_m vddl vss sg13g2_buf_2
XOUT_addr_a_1 addr_a_1 addr_a_1_m vddl vss sg13g2_buf_2
XOUT_addr_a_0 addr_a_0 addr_a_0_m vddl vss sg13g2_buf_2
XOUT_addr_b_3 addr_b_3 addr_b_3_m vddl vss sg13g2_buf_2
XOUT_addr_b_2 addr_b_2 addr_b_2_m vddl vss sg13g2_buf_2
XOUT_addr_b_1 addr_b_1 addr_b_1_m vddl vss sg13g2_buf_2
XOUT_addr_b_0 addr_b_0 addr_b_0_m vddl vss sg13g2_buf_2
XOUT_en_b en_b en_b_m vddl vss sg13g2_buf_2
XOUT_awake awake awake_m vdda vss sg13g2_buf_1
XOUT_wake_done wake_done wake_done_m vdda vss sg13g2_buf_1
* chal_mode's input pin, as the other challenge inputs' but last
XIN_chal_mode chal_mode_in chal_mode vddl vss sg13g2_buf_1
.ends knotrow_ctrl_logic
