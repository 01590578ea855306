* control_buffers: the core's control buffers (knotrow_core) into the 16 drawn columns (knotrow_array) with the decoder,
* each from the controller's output cell through 6 fF of wire: a write, two reads and their restores at 200 MHz. Each
* buffer's size is a parameter (1, 2, 4, 8, 16: sg13g2_buf_N; wd_size sets the buf_N and inv_N pair of wd and wdb).
.param vdd=1.2
.param pre_size=4 eq_size=1 wen_size=1 wd_size=2 sae_size=8
* the sizes as vectors, for the figures
.csparam preb_buf='pre_size' eqb_buf='eq_size' wen_buf='wen_size' wd_buf='wd_size' saen_buf='sae_size' on_header='header'
* the transient's step limit: the split at saen's edge moves fast (read_split.sp's 20 ps reads it 9 mV high at ff_hot)
.param step=5p
.csparam step_limit='step'
.include ../cells/knotrow_array.spice
.include ../cells/knotrow_sense_timer.spice
.include ../cells/knotrow_header.spice
.include ../cells/knotrow_decoder.spice
vctrl vddc 0 {vdd}
* header = 1: the array, decoder and sense timer on the gated rail through knotrow_header (awake, its decap), to see
* the restore with the rail's dip; header = 0: on a source, for the buffers alone
.param header=0
.if (header == 1)
vhdr vdd 0 {vdd}
vsleep_src sleep_src 0 0
xpin_sleep sleep sleep_src vddc 0 sg13g2_buf_2
xhdr sleep vdd vddv 0 knotrow_header
.else
vsup vddv 0 {vdd}
.endif
* each buffer on its own source at the vddv level (header or not), so that its charge (load and own) is read alone
vbuf_pre vddv_pre 0 {vdd}
vbuf_eq vddv_eq 0 {vdd}
vbuf_wen vddv_wen 0 {vdd}
vbuf_wd vddv_wd 0 {vdd}
vbuf_sae vddv_sae 0 {vdd}

* controller edges at 5 ns cycles, 50 ps source edges (doc/controller_timing.md), as benches/read_split.sp: W0 W1 of
* row 14 <- wd = 0 at 5 ns (even columns' bl, odd columns' blb to 0), wd falling with wen as the controller sets the
* row's data at W0's rising edge; R0 R1 of row 15 at 15 ns, of row 14 at 25 ns; precharge on from W1's falling edge,
* in each R0's first half (the restore from a full read swing) and from 35 ns. wd rises again at 15 ns, wen low.
* preb and eqb: one source, as the controller makes preb from eqb
veqb eqb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 17.5n 0 17.55n {vdd} 25n {vdd} 25.05n 0 27.5n 0 27.55n {vdd} 35n {vdd} 35.05n 0)
vwen wen_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0)
vwd wd_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 15n 0 15.05n {vdd})
vsaen saen_src 0 pwl(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 27.5n 0 27.55n {vdd} 32.5n {vdd} 32.55n 0)
* wl_en high from W0's falling edge to W1's rising, from each R0's falling edge to R1's; port A's address set at each
* operation's rising edge (row 14 = 1110, row 15 = 1111), port B off
vwl_en wl_en_src 0 pwl(0 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 27.5n 0 27.55n {vdd} 32.5n {vdd} 32.55n 0)
va0 a0_src 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0)
vhigh high_src 0 {vdd}
vlow low_src 0 0

* the controller's output cells (build/ctrl/knotrow_ctrl.spice) and about 40 um of wire to the core's inputs
* (knotrow_macro): eqb, wen, saen and wl_en from the always-on part's isolation and2_1 on vddc (wake_done high),
* preb from a buf_1 after eqb's; wd from the gated part, a buf_2 as knotrow_ctrl_logic gives it
xpin_eqb eqb_c vddc eqb_src vddc 0 sg13g2_and2_1
xpin_preb preb_c eqb_c vddc 0 sg13g2_buf_1
xpin_wen wen_c vddc wen_src vddc 0 sg13g2_and2_1
xpin_saen saen_c vddc saen_src vddc 0 sg13g2_and2_1
xpin_wd wd_c wd_src vddc 0 sg13g2_buf_2
xpin_wl_en wl_en vddc wl_en_src vddc 0 sg13g2_and2_1
* the gated part's address pins (buf_2, as knotrow_ctrl_logic), and wl_keep from the always-on inv_1, low once awake
xpin_a0 addr_a_0 a0_src vddc 0 sg13g2_buf_2
xpin_a1 addr_a_1 high_src vddc 0 sg13g2_buf_2
xpin_a2 addr_a_2 high_src vddc 0 sg13g2_buf_2
xpin_a3 addr_a_3 high_src vddc 0 sg13g2_buf_2
xpin_b0 addr_b_0 low_src vddc 0 sg13g2_buf_2
xpin_b1 addr_b_1 low_src vddc 0 sg13g2_buf_2
xpin_b2 addr_b_2 low_src vddc 0 sg13g2_buf_2
xpin_b3 addr_b_3 low_src vddc 0 sg13g2_buf_2
xpin_en_b en_b low_src vddc 0 sg13g2_buf_2
xpin_wl_keep wl_keep high_src vddc 0 sg13g2_inv_1
cw_preb preb_c 0 6f
cw_eqb eqb_c 0 6f
cw_wen wen_c 0 6f
cw_wd wd_c 0 6f
cw_saen saen_c 0 6f
cw_wl_en wl_en 0 6f
cw_a0 addr_a_0 0 6f
cw_wl_keep wl_keep 0 9f

* the buffers under test, as knotrow_core wires them
.if (pre_size == 1)
xbpre preb preb_c vddv_pre 0 sg13g2_buf_1
.elseif (pre_size == 2)
xbpre preb preb_c vddv_pre 0 sg13g2_buf_2
.elseif (pre_size == 4)
xbpre preb preb_c vddv_pre 0 sg13g2_buf_4
.elseif (pre_size == 8)
xbpre preb preb_c vddv_pre 0 sg13g2_buf_8
.elseif (pre_size == 16)
xbpre preb preb_c vddv_pre 0 sg13g2_buf_16
.endif
.if (eq_size == 1)
xbeq eqb eqb_c vddv_eq 0 sg13g2_buf_1
.elseif (eq_size == 2)
xbeq eqb eqb_c vddv_eq 0 sg13g2_buf_2
.elseif (eq_size == 4)
xbeq eqb eqb_c vddv_eq 0 sg13g2_buf_4
.elseif (eq_size == 8)
xbeq eqb eqb_c vddv_eq 0 sg13g2_buf_8
.elseif (eq_size == 16)
xbeq eqb eqb_c vddv_eq 0 sg13g2_buf_16
.endif
.if (wen_size == 1)
xbwen wen wen_c vddv_wen 0 sg13g2_buf_1
.elseif (wen_size == 2)
xbwen wen wen_c vddv_wen 0 sg13g2_buf_2
.elseif (wen_size == 4)
xbwen wen wen_c vddv_wen 0 sg13g2_buf_4
.elseif (wen_size == 8)
xbwen wen wen_c vddv_wen 0 sg13g2_buf_8
.elseif (wen_size == 16)
xbwen wen wen_c vddv_wen 0 sg13g2_buf_16
.endif
.if (wd_size == 1)
xbwd wd wd_c vddv_wd 0 sg13g2_buf_1
.elseif (wd_size == 2)
xbwd wd wd_c vddv_wd 0 sg13g2_buf_2
.elseif (wd_size == 4)
xbwd wd wd_c vddv_wd 0 sg13g2_buf_4
.elseif (wd_size == 8)
xbwd wd wd_c vddv_wd 0 sg13g2_buf_8
.elseif (wd_size == 16)
xbwd wd wd_c vddv_wd 0 sg13g2_buf_16
.endif
.if (wd_size == 1)
xbwdb wdb wd_c vddv_wd 0 sg13g2_inv_1
.elseif (wd_size == 2)
xbwdb wdb wd_c vddv_wd 0 sg13g2_inv_2
.elseif (wd_size == 4)
xbwdb wdb wd_c vddv_wd 0 sg13g2_inv_4
.elseif (wd_size == 8)
xbwdb wdb wd_c vddv_wd 0 sg13g2_inv_8
.elseif (wd_size == 16)
xbwdb wdb wd_c vddv_wd 0 sg13g2_inv_16
.endif
xtsaen saen_c wl_en preb_c eqb_c saen_timed vddv 0 knotrow_sense_timer
.if (sae_size == 1)
xbsaen saen saen_timed vddv_sae 0 sg13g2_buf_1
.elseif (sae_size == 2)
xbsaen saen saen_timed vddv_sae 0 sg13g2_buf_2
.elseif (sae_size == 4)
xbsaen saen saen_timed vddv_sae 0 sg13g2_buf_4
.elseif (sae_size == 8)
xbsaen saen saen_timed vddv_sae 0 sg13g2_buf_8
.elseif (sae_size == 16)
xbsaen saen saen_timed vddv_sae 0 sg13g2_buf_16
.endif
* wd and wdb reach eight columns' d pins each by wire not drawn yet (knotrow_core's estimate)
cw_wd_d wd 0 10f
cw_wdb_d wdb 0 10f

* the wordlines from the decoder, as in knotrow_core
xdec addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_en wl_keep wl_0 wl_1 wl_2 wl_3
+ wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 vddv 0 knotrow_decoder
xarr wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd wdb saen sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4
+ sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 vddv 0 knotrow_array
* each sense output: the wire to the controller and its isolation AND, enabled (knotrow_macro)
.subckt sense_load out vddc vss
cw out vss 6f
xiso iso out vddc vddc vss sg13g2_and2_1
.ends sense_load
xsa_load_0 sa_out_0 vddc 0 sense_load
xsa_load_1 sa_out_1 vddc 0 sense_load
xsa_load_2 sa_out_2 vddc 0 sense_load
xsa_load_3 sa_out_3 vddc 0 sense_load
xsa_load_4 sa_out_4 vddc 0 sense_load
xsa_load_5 sa_out_5 vddc 0 sense_load
xsa_load_6 sa_out_6 vddc 0 sense_load
xsa_load_7 sa_out_7 vddc 0 sense_load
xsa_load_8 sa_out_8 vddc 0 sense_load
xsa_load_9 sa_out_9 vddc 0 sense_load
xsa_load_10 sa_out_10 vddc 0 sense_load
xsa_load_11 sa_out_11 vddc 0 sense_load
xsa_load_12 sa_out_12 vddc 0 sense_load
xsa_load_13 sa_out_13 vddc 0 sense_load
xsa_load_14 sa_out_14 vddc 0 sense_load
xsa_load_15 sa_out_15 vddc 0 sense_load

* background 0, cell (r, c) = (r + c) mod 2, but row 14 starts opposite so that its write flips it; each sense latch
* starts opposite to its first read (cells named as in the extracted column, which the array's level leaves unchanged)
.ic v(xarr.xcol0_xc0_q)=0 v(xarr.xcol0_xc0_qb)={vdd} v(xarr.xcol0_xc1_q)={vdd} v(xarr.xcol0_xc1_qb)=0 v(xarr.xcol0_xc2_q)=0 v(xarr.xcol0_xc2_qb)={vdd} v(xarr.xcol0_xc3_q)={vdd} v(xarr.xcol0_xc3_qb)=0 v(xarr.xcol0_xc4_q)=0 v(xarr.xcol0_xc4_qb)={vdd} v(xarr.xcol0_xc5_q)={vdd} v(xarr.xcol0_xc5_qb)=0 v(xarr.xcol0_xc6_q)=0 v(xarr.xcol0_xc6_qb)={vdd} v(xarr.xcol0_xc7_q)={vdd} v(xarr.xcol0_xc7_qb)=0
.ic v(xarr.xcol0_xc8_q)=0 v(xarr.xcol0_xc8_qb)={vdd} v(xarr.xcol0_xc9_q)={vdd} v(xarr.xcol0_xc9_qb)=0 v(xarr.xcol0_xc10_q)=0 v(xarr.xcol0_xc10_qb)={vdd} v(xarr.xcol0_xc11_q)={vdd} v(xarr.xcol0_xc11_qb)=0 v(xarr.xcol0_xc12_q)=0 v(xarr.xcol0_xc12_qb)={vdd} v(xarr.xcol0_xc13_q)={vdd} v(xarr.xcol0_xc13_qb)=0 v(xarr.xcol0_xc14_q)={vdd} v(xarr.xcol0_xc14_qb)=0 v(xarr.xcol0_xc15_q)={vdd} v(xarr.xcol0_xc15_qb)=0 v(xarr.xcol0_xsa_q)=0 v(xarr.xcol0_xsa_q_n)={vdd}
.ic v(xarr.xcol1_xc0_q)={vdd} v(xarr.xcol1_xc0_qb)=0 v(xarr.xcol1_xc1_q)=0 v(xarr.xcol1_xc1_qb)={vdd} v(xarr.xcol1_xc2_q)={vdd} v(xarr.xcol1_xc2_qb)=0 v(xarr.xcol1_xc3_q)=0 v(xarr.xcol1_xc3_qb)={vdd} v(xarr.xcol1_xc4_q)={vdd} v(xarr.xcol1_xc4_qb)=0 v(xarr.xcol1_xc5_q)=0 v(xarr.xcol1_xc5_qb)={vdd} v(xarr.xcol1_xc6_q)={vdd} v(xarr.xcol1_xc6_qb)=0 v(xarr.xcol1_xc7_q)=0 v(xarr.xcol1_xc7_qb)={vdd}
.ic v(xarr.xcol1_xc8_q)={vdd} v(xarr.xcol1_xc8_qb)=0 v(xarr.xcol1_xc9_q)=0 v(xarr.xcol1_xc9_qb)={vdd} v(xarr.xcol1_xc10_q)={vdd} v(xarr.xcol1_xc10_qb)=0 v(xarr.xcol1_xc11_q)=0 v(xarr.xcol1_xc11_qb)={vdd} v(xarr.xcol1_xc12_q)={vdd} v(xarr.xcol1_xc12_qb)=0 v(xarr.xcol1_xc13_q)=0 v(xarr.xcol1_xc13_qb)={vdd} v(xarr.xcol1_xc14_q)=0 v(xarr.xcol1_xc14_qb)={vdd} v(xarr.xcol1_xc15_q)=0 v(xarr.xcol1_xc15_qb)={vdd} v(xarr.xcol1_xsa_q)={vdd} v(xarr.xcol1_xsa_q_n)=0
.ic v(xarr.xcol2_xc0_q)=0 v(xarr.xcol2_xc0_qb)={vdd} v(xarr.xcol2_xc1_q)={vdd} v(xarr.xcol2_xc1_qb)=0 v(xarr.xcol2_xc2_q)=0 v(xarr.xcol2_xc2_qb)={vdd} v(xarr.xcol2_xc3_q)={vdd} v(xarr.xcol2_xc3_qb)=0 v(xarr.xcol2_xc4_q)=0 v(xarr.xcol2_xc4_qb)={vdd} v(xarr.xcol2_xc5_q)={vdd} v(xarr.xcol2_xc5_qb)=0 v(xarr.xcol2_xc6_q)=0 v(xarr.xcol2_xc6_qb)={vdd} v(xarr.xcol2_xc7_q)={vdd} v(xarr.xcol2_xc7_qb)=0
.ic v(xarr.xcol2_xc8_q)=0 v(xarr.xcol2_xc8_qb)={vdd} v(xarr.xcol2_xc9_q)={vdd} v(xarr.xcol2_xc9_qb)=0 v(xarr.xcol2_xc10_q)=0 v(xarr.xcol2_xc10_qb)={vdd} v(xarr.xcol2_xc11_q)={vdd} v(xarr.xcol2_xc11_qb)=0 v(xarr.xcol2_xc12_q)=0 v(xarr.xcol2_xc12_qb)={vdd} v(xarr.xcol2_xc13_q)={vdd} v(xarr.xcol2_xc13_qb)=0 v(xarr.xcol2_xc14_q)={vdd} v(xarr.xcol2_xc14_qb)=0 v(xarr.xcol2_xc15_q)={vdd} v(xarr.xcol2_xc15_qb)=0 v(xarr.xcol2_xsa_q)=0 v(xarr.xcol2_xsa_q_n)={vdd}
.ic v(xarr.xcol3_xc0_q)={vdd} v(xarr.xcol3_xc0_qb)=0 v(xarr.xcol3_xc1_q)=0 v(xarr.xcol3_xc1_qb)={vdd} v(xarr.xcol3_xc2_q)={vdd} v(xarr.xcol3_xc2_qb)=0 v(xarr.xcol3_xc3_q)=0 v(xarr.xcol3_xc3_qb)={vdd} v(xarr.xcol3_xc4_q)={vdd} v(xarr.xcol3_xc4_qb)=0 v(xarr.xcol3_xc5_q)=0 v(xarr.xcol3_xc5_qb)={vdd} v(xarr.xcol3_xc6_q)={vdd} v(xarr.xcol3_xc6_qb)=0 v(xarr.xcol3_xc7_q)=0 v(xarr.xcol3_xc7_qb)={vdd}
.ic v(xarr.xcol3_xc8_q)={vdd} v(xarr.xcol3_xc8_qb)=0 v(xarr.xcol3_xc9_q)=0 v(xarr.xcol3_xc9_qb)={vdd} v(xarr.xcol3_xc10_q)={vdd} v(xarr.xcol3_xc10_qb)=0 v(xarr.xcol3_xc11_q)=0 v(xarr.xcol3_xc11_qb)={vdd} v(xarr.xcol3_xc12_q)={vdd} v(xarr.xcol3_xc12_qb)=0 v(xarr.xcol3_xc13_q)=0 v(xarr.xcol3_xc13_qb)={vdd} v(xarr.xcol3_xc14_q)=0 v(xarr.xcol3_xc14_qb)={vdd} v(xarr.xcol3_xc15_q)=0 v(xarr.xcol3_xc15_qb)={vdd} v(xarr.xcol3_xsa_q)={vdd} v(xarr.xcol3_xsa_q_n)=0
.ic v(xarr.xcol4_xc0_q)=0 v(xarr.xcol4_xc0_qb)={vdd} v(xarr.xcol4_xc1_q)={vdd} v(xarr.xcol4_xc1_qb)=0 v(xarr.xcol4_xc2_q)=0 v(xarr.xcol4_xc2_qb)={vdd} v(xarr.xcol4_xc3_q)={vdd} v(xarr.xcol4_xc3_qb)=0 v(xarr.xcol4_xc4_q)=0 v(xarr.xcol4_xc4_qb)={vdd} v(xarr.xcol4_xc5_q)={vdd} v(xarr.xcol4_xc5_qb)=0 v(xarr.xcol4_xc6_q)=0 v(xarr.xcol4_xc6_qb)={vdd} v(xarr.xcol4_xc7_q)={vdd} v(xarr.xcol4_xc7_qb)=0
.ic v(xarr.xcol4_xc8_q)=0 v(xarr.xcol4_xc8_qb)={vdd} v(xarr.xcol4_xc9_q)={vdd} v(xarr.xcol4_xc9_qb)=0 v(xarr.xcol4_xc10_q)=0 v(xarr.xcol4_xc10_qb)={vdd} v(xarr.xcol4_xc11_q)={vdd} v(xarr.xcol4_xc11_qb)=0 v(xarr.xcol4_xc12_q)=0 v(xarr.xcol4_xc12_qb)={vdd} v(xarr.xcol4_xc13_q)={vdd} v(xarr.xcol4_xc13_qb)=0 v(xarr.xcol4_xc14_q)={vdd} v(xarr.xcol4_xc14_qb)=0 v(xarr.xcol4_xc15_q)={vdd} v(xarr.xcol4_xc15_qb)=0 v(xarr.xcol4_xsa_q)=0 v(xarr.xcol4_xsa_q_n)={vdd}
.ic v(xarr.xcol5_xc0_q)={vdd} v(xarr.xcol5_xc0_qb)=0 v(xarr.xcol5_xc1_q)=0 v(xarr.xcol5_xc1_qb)={vdd} v(xarr.xcol5_xc2_q)={vdd} v(xarr.xcol5_xc2_qb)=0 v(xarr.xcol5_xc3_q)=0 v(xarr.xcol5_xc3_qb)={vdd} v(xarr.xcol5_xc4_q)={vdd} v(xarr.xcol5_xc4_qb)=0 v(xarr.xcol5_xc5_q)=0 v(xarr.xcol5_xc5_qb)={vdd} v(xarr.xcol5_xc6_q)={vdd} v(xarr.xcol5_xc6_qb)=0 v(xarr.xcol5_xc7_q)=0 v(xarr.xcol5_xc7_qb)={vdd}
.ic v(xarr.xcol5_xc8_q)={vdd} v(xarr.xcol5_xc8_qb)=0 v(xarr.xcol5_xc9_q)=0 v(xarr.xcol5_xc9_qb)={vdd} v(xarr.xcol5_xc10_q)={vdd} v(xarr.xcol5_xc10_qb)=0 v(xarr.xcol5_xc11_q)=0 v(xarr.xcol5_xc11_qb)={vdd} v(xarr.xcol5_xc12_q)={vdd} v(xarr.xcol5_xc12_qb)=0 v(xarr.xcol5_xc13_q)=0 v(xarr.xcol5_xc13_qb)={vdd} v(xarr.xcol5_xc14_q)=0 v(xarr.xcol5_xc14_qb)={vdd} v(xarr.xcol5_xc15_q)=0 v(xarr.xcol5_xc15_qb)={vdd} v(xarr.xcol5_xsa_q)={vdd} v(xarr.xcol5_xsa_q_n)=0
.ic v(xarr.xcol6_xc0_q)=0 v(xarr.xcol6_xc0_qb)={vdd} v(xarr.xcol6_xc1_q)={vdd} v(xarr.xcol6_xc1_qb)=0 v(xarr.xcol6_xc2_q)=0 v(xarr.xcol6_xc2_qb)={vdd} v(xarr.xcol6_xc3_q)={vdd} v(xarr.xcol6_xc3_qb)=0 v(xarr.xcol6_xc4_q)=0 v(xarr.xcol6_xc4_qb)={vdd} v(xarr.xcol6_xc5_q)={vdd} v(xarr.xcol6_xc5_qb)=0 v(xarr.xcol6_xc6_q)=0 v(xarr.xcol6_xc6_qb)={vdd} v(xarr.xcol6_xc7_q)={vdd} v(xarr.xcol6_xc7_qb)=0
.ic v(xarr.xcol6_xc8_q)=0 v(xarr.xcol6_xc8_qb)={vdd} v(xarr.xcol6_xc9_q)={vdd} v(xarr.xcol6_xc9_qb)=0 v(xarr.xcol6_xc10_q)=0 v(xarr.xcol6_xc10_qb)={vdd} v(xarr.xcol6_xc11_q)={vdd} v(xarr.xcol6_xc11_qb)=0 v(xarr.xcol6_xc12_q)=0 v(xarr.xcol6_xc12_qb)={vdd} v(xarr.xcol6_xc13_q)={vdd} v(xarr.xcol6_xc13_qb)=0 v(xarr.xcol6_xc14_q)={vdd} v(xarr.xcol6_xc14_qb)=0 v(xarr.xcol6_xc15_q)={vdd} v(xarr.xcol6_xc15_qb)=0 v(xarr.xcol6_xsa_q)=0 v(xarr.xcol6_xsa_q_n)={vdd}
.ic v(xarr.xcol7_xc0_q)={vdd} v(xarr.xcol7_xc0_qb)=0 v(xarr.xcol7_xc1_q)=0 v(xarr.xcol7_xc1_qb)={vdd} v(xarr.xcol7_xc2_q)={vdd} v(xarr.xcol7_xc2_qb)=0 v(xarr.xcol7_xc3_q)=0 v(xarr.xcol7_xc3_qb)={vdd} v(xarr.xcol7_xc4_q)={vdd} v(xarr.xcol7_xc4_qb)=0 v(xarr.xcol7_xc5_q)=0 v(xarr.xcol7_xc5_qb)={vdd} v(xarr.xcol7_xc6_q)={vdd} v(xarr.xcol7_xc6_qb)=0 v(xarr.xcol7_xc7_q)=0 v(xarr.xcol7_xc7_qb)={vdd}
.ic v(xarr.xcol7_xc8_q)={vdd} v(xarr.xcol7_xc8_qb)=0 v(xarr.xcol7_xc9_q)=0 v(xarr.xcol7_xc9_qb)={vdd} v(xarr.xcol7_xc10_q)={vdd} v(xarr.xcol7_xc10_qb)=0 v(xarr.xcol7_xc11_q)=0 v(xarr.xcol7_xc11_qb)={vdd} v(xarr.xcol7_xc12_q)={vdd} v(xarr.xcol7_xc12_qb)=0 v(xarr.xcol7_xc13_q)=0 v(xarr.xcol7_xc13_qb)={vdd} v(xarr.xcol7_xc14_q)=0 v(xarr.xcol7_xc14_qb)={vdd} v(xarr.xcol7_xc15_q)=0 v(xarr.xcol7_xc15_qb)={vdd} v(xarr.xcol7_xsa_q)={vdd} v(xarr.xcol7_xsa_q_n)=0
.ic v(xarr.xcol8_xc0_q)=0 v(xarr.xcol8_xc0_qb)={vdd} v(xarr.xcol8_xc1_q)={vdd} v(xarr.xcol8_xc1_qb)=0 v(xarr.xcol8_xc2_q)=0 v(xarr.xcol8_xc2_qb)={vdd} v(xarr.xcol8_xc3_q)={vdd} v(xarr.xcol8_xc3_qb)=0 v(xarr.xcol8_xc4_q)=0 v(xarr.xcol8_xc4_qb)={vdd} v(xarr.xcol8_xc5_q)={vdd} v(xarr.xcol8_xc5_qb)=0 v(xarr.xcol8_xc6_q)=0 v(xarr.xcol8_xc6_qb)={vdd} v(xarr.xcol8_xc7_q)={vdd} v(xarr.xcol8_xc7_qb)=0
.ic v(xarr.xcol8_xc8_q)=0 v(xarr.xcol8_xc8_qb)={vdd} v(xarr.xcol8_xc9_q)={vdd} v(xarr.xcol8_xc9_qb)=0 v(xarr.xcol8_xc10_q)=0 v(xarr.xcol8_xc10_qb)={vdd} v(xarr.xcol8_xc11_q)={vdd} v(xarr.xcol8_xc11_qb)=0 v(xarr.xcol8_xc12_q)=0 v(xarr.xcol8_xc12_qb)={vdd} v(xarr.xcol8_xc13_q)={vdd} v(xarr.xcol8_xc13_qb)=0 v(xarr.xcol8_xc14_q)={vdd} v(xarr.xcol8_xc14_qb)=0 v(xarr.xcol8_xc15_q)={vdd} v(xarr.xcol8_xc15_qb)=0 v(xarr.xcol8_xsa_q)=0 v(xarr.xcol8_xsa_q_n)={vdd}
.ic v(xarr.xcol9_xc0_q)={vdd} v(xarr.xcol9_xc0_qb)=0 v(xarr.xcol9_xc1_q)=0 v(xarr.xcol9_xc1_qb)={vdd} v(xarr.xcol9_xc2_q)={vdd} v(xarr.xcol9_xc2_qb)=0 v(xarr.xcol9_xc3_q)=0 v(xarr.xcol9_xc3_qb)={vdd} v(xarr.xcol9_xc4_q)={vdd} v(xarr.xcol9_xc4_qb)=0 v(xarr.xcol9_xc5_q)=0 v(xarr.xcol9_xc5_qb)={vdd} v(xarr.xcol9_xc6_q)={vdd} v(xarr.xcol9_xc6_qb)=0 v(xarr.xcol9_xc7_q)=0 v(xarr.xcol9_xc7_qb)={vdd}
.ic v(xarr.xcol9_xc8_q)={vdd} v(xarr.xcol9_xc8_qb)=0 v(xarr.xcol9_xc9_q)=0 v(xarr.xcol9_xc9_qb)={vdd} v(xarr.xcol9_xc10_q)={vdd} v(xarr.xcol9_xc10_qb)=0 v(xarr.xcol9_xc11_q)=0 v(xarr.xcol9_xc11_qb)={vdd} v(xarr.xcol9_xc12_q)={vdd} v(xarr.xcol9_xc12_qb)=0 v(xarr.xcol9_xc13_q)=0 v(xarr.xcol9_xc13_qb)={vdd} v(xarr.xcol9_xc14_q)=0 v(xarr.xcol9_xc14_qb)={vdd} v(xarr.xcol9_xc15_q)=0 v(xarr.xcol9_xc15_qb)={vdd} v(xarr.xcol9_xsa_q)={vdd} v(xarr.xcol9_xsa_q_n)=0
.ic v(xarr.xcol10_xc0_q)=0 v(xarr.xcol10_xc0_qb)={vdd} v(xarr.xcol10_xc1_q)={vdd} v(xarr.xcol10_xc1_qb)=0 v(xarr.xcol10_xc2_q)=0 v(xarr.xcol10_xc2_qb)={vdd} v(xarr.xcol10_xc3_q)={vdd} v(xarr.xcol10_xc3_qb)=0 v(xarr.xcol10_xc4_q)=0 v(xarr.xcol10_xc4_qb)={vdd} v(xarr.xcol10_xc5_q)={vdd} v(xarr.xcol10_xc5_qb)=0 v(xarr.xcol10_xc6_q)=0 v(xarr.xcol10_xc6_qb)={vdd} v(xarr.xcol10_xc7_q)={vdd} v(xarr.xcol10_xc7_qb)=0
.ic v(xarr.xcol10_xc8_q)=0 v(xarr.xcol10_xc8_qb)={vdd} v(xarr.xcol10_xc9_q)={vdd} v(xarr.xcol10_xc9_qb)=0 v(xarr.xcol10_xc10_q)=0 v(xarr.xcol10_xc10_qb)={vdd} v(xarr.xcol10_xc11_q)={vdd} v(xarr.xcol10_xc11_qb)=0 v(xarr.xcol10_xc12_q)=0 v(xarr.xcol10_xc12_qb)={vdd} v(xarr.xcol10_xc13_q)={vdd} v(xarr.xcol10_xc13_qb)=0 v(xarr.xcol10_xc14_q)={vdd} v(xarr.xcol10_xc14_qb)=0 v(xarr.xcol10_xc15_q)={vdd} v(xarr.xcol10_xc15_qb)=0 v(xarr.xcol10_xsa_q)=0 v(xarr.xcol10_xsa_q_n)={vdd}
.ic v(xarr.xcol11_xc0_q)={vdd} v(xarr.xcol11_xc0_qb)=0 v(xarr.xcol11_xc1_q)=0 v(xarr.xcol11_xc1_qb)={vdd} v(xarr.xcol11_xc2_q)={vdd} v(xarr.xcol11_xc2_qb)=0 v(xarr.xcol11_xc3_q)=0 v(xarr.xcol11_xc3_qb)={vdd} v(xarr.xcol11_xc4_q)={vdd} v(xarr.xcol11_xc4_qb)=0 v(xarr.xcol11_xc5_q)=0 v(xarr.xcol11_xc5_qb)={vdd} v(xarr.xcol11_xc6_q)={vdd} v(xarr.xcol11_xc6_qb)=0 v(xarr.xcol11_xc7_q)=0 v(xarr.xcol11_xc7_qb)={vdd}
.ic v(xarr.xcol11_xc8_q)={vdd} v(xarr.xcol11_xc8_qb)=0 v(xarr.xcol11_xc9_q)=0 v(xarr.xcol11_xc9_qb)={vdd} v(xarr.xcol11_xc10_q)={vdd} v(xarr.xcol11_xc10_qb)=0 v(xarr.xcol11_xc11_q)=0 v(xarr.xcol11_xc11_qb)={vdd} v(xarr.xcol11_xc12_q)={vdd} v(xarr.xcol11_xc12_qb)=0 v(xarr.xcol11_xc13_q)=0 v(xarr.xcol11_xc13_qb)={vdd} v(xarr.xcol11_xc14_q)=0 v(xarr.xcol11_xc14_qb)={vdd} v(xarr.xcol11_xc15_q)=0 v(xarr.xcol11_xc15_qb)={vdd} v(xarr.xcol11_xsa_q)={vdd} v(xarr.xcol11_xsa_q_n)=0
.ic v(xarr.xcol12_xc0_q)=0 v(xarr.xcol12_xc0_qb)={vdd} v(xarr.xcol12_xc1_q)={vdd} v(xarr.xcol12_xc1_qb)=0 v(xarr.xcol12_xc2_q)=0 v(xarr.xcol12_xc2_qb)={vdd} v(xarr.xcol12_xc3_q)={vdd} v(xarr.xcol12_xc3_qb)=0 v(xarr.xcol12_xc4_q)=0 v(xarr.xcol12_xc4_qb)={vdd} v(xarr.xcol12_xc5_q)={vdd} v(xarr.xcol12_xc5_qb)=0 v(xarr.xcol12_xc6_q)=0 v(xarr.xcol12_xc6_qb)={vdd} v(xarr.xcol12_xc7_q)={vdd} v(xarr.xcol12_xc7_qb)=0
.ic v(xarr.xcol12_xc8_q)=0 v(xarr.xcol12_xc8_qb)={vdd} v(xarr.xcol12_xc9_q)={vdd} v(xarr.xcol12_xc9_qb)=0 v(xarr.xcol12_xc10_q)=0 v(xarr.xcol12_xc10_qb)={vdd} v(xarr.xcol12_xc11_q)={vdd} v(xarr.xcol12_xc11_qb)=0 v(xarr.xcol12_xc12_q)=0 v(xarr.xcol12_xc12_qb)={vdd} v(xarr.xcol12_xc13_q)={vdd} v(xarr.xcol12_xc13_qb)=0 v(xarr.xcol12_xc14_q)={vdd} v(xarr.xcol12_xc14_qb)=0 v(xarr.xcol12_xc15_q)={vdd} v(xarr.xcol12_xc15_qb)=0 v(xarr.xcol12_xsa_q)=0 v(xarr.xcol12_xsa_q_n)={vdd}
.ic v(xarr.xcol13_xc0_q)={vdd} v(xarr.xcol13_xc0_qb)=0 v(xarr.xcol13_xc1_q)=0 v(xarr.xcol13_xc1_qb)={vdd} v(xarr.xcol13_xc2_q)={vdd} v(xarr.xcol13_xc2_qb)=0 v(xarr.xcol13_xc3_q)=0 v(xarr.xcol13_xc3_qb)={vdd} v(xarr.xcol13_xc4_q)={vdd} v(xarr.xcol13_xc4_qb)=0 v(xarr.xcol13_xc5_q)=0 v(xarr.xcol13_xc5_qb)={vdd} v(xarr.xcol13_xc6_q)={vdd} v(xarr.xcol13_xc6_qb)=0 v(xarr.xcol13_xc7_q)=0 v(xarr.xcol13_xc7_qb)={vdd}
.ic v(xarr.xcol13_xc8_q)={vdd} v(xarr.xcol13_xc8_qb)=0 v(xarr.xcol13_xc9_q)=0 v(xarr.xcol13_xc9_qb)={vdd} v(xarr.xcol13_xc10_q)={vdd} v(xarr.xcol13_xc10_qb)=0 v(xarr.xcol13_xc11_q)=0 v(xarr.xcol13_xc11_qb)={vdd} v(xarr.xcol13_xc12_q)={vdd} v(xarr.xcol13_xc12_qb)=0 v(xarr.xcol13_xc13_q)=0 v(xarr.xcol13_xc13_qb)={vdd} v(xarr.xcol13_xc14_q)=0 v(xarr.xcol13_xc14_qb)={vdd} v(xarr.xcol13_xc15_q)=0 v(xarr.xcol13_xc15_qb)={vdd} v(xarr.xcol13_xsa_q)={vdd} v(xarr.xcol13_xsa_q_n)=0
.ic v(xarr.xcol14_xc0_q)=0 v(xarr.xcol14_xc0_qb)={vdd} v(xarr.xcol14_xc1_q)={vdd} v(xarr.xcol14_xc1_qb)=0 v(xarr.xcol14_xc2_q)=0 v(xarr.xcol14_xc2_qb)={vdd} v(xarr.xcol14_xc3_q)={vdd} v(xarr.xcol14_xc3_qb)=0 v(xarr.xcol14_xc4_q)=0 v(xarr.xcol14_xc4_qb)={vdd} v(xarr.xcol14_xc5_q)={vdd} v(xarr.xcol14_xc5_qb)=0 v(xarr.xcol14_xc6_q)=0 v(xarr.xcol14_xc6_qb)={vdd} v(xarr.xcol14_xc7_q)={vdd} v(xarr.xcol14_xc7_qb)=0
.ic v(xarr.xcol14_xc8_q)=0 v(xarr.xcol14_xc8_qb)={vdd} v(xarr.xcol14_xc9_q)={vdd} v(xarr.xcol14_xc9_qb)=0 v(xarr.xcol14_xc10_q)=0 v(xarr.xcol14_xc10_qb)={vdd} v(xarr.xcol14_xc11_q)={vdd} v(xarr.xcol14_xc11_qb)=0 v(xarr.xcol14_xc12_q)=0 v(xarr.xcol14_xc12_qb)={vdd} v(xarr.xcol14_xc13_q)={vdd} v(xarr.xcol14_xc13_qb)=0 v(xarr.xcol14_xc14_q)={vdd} v(xarr.xcol14_xc14_qb)=0 v(xarr.xcol14_xc15_q)={vdd} v(xarr.xcol14_xc15_qb)=0 v(xarr.xcol14_xsa_q)=0 v(xarr.xcol14_xsa_q_n)={vdd}
.ic v(xarr.xcol15_xc0_q)={vdd} v(xarr.xcol15_xc0_qb)=0 v(xarr.xcol15_xc1_q)=0 v(xarr.xcol15_xc1_qb)={vdd} v(xarr.xcol15_xc2_q)={vdd} v(xarr.xcol15_xc2_qb)=0 v(xarr.xcol15_xc3_q)=0 v(xarr.xcol15_xc3_qb)={vdd} v(xarr.xcol15_xc4_q)={vdd} v(xarr.xcol15_xc4_qb)=0 v(xarr.xcol15_xc5_q)=0 v(xarr.xcol15_xc5_qb)={vdd} v(xarr.xcol15_xc6_q)={vdd} v(xarr.xcol15_xc6_qb)=0 v(xarr.xcol15_xc7_q)=0 v(xarr.xcol15_xc7_qb)={vdd}
.ic v(xarr.xcol15_xc8_q)={vdd} v(xarr.xcol15_xc8_qb)=0 v(xarr.xcol15_xc9_q)=0 v(xarr.xcol15_xc9_qb)={vdd} v(xarr.xcol15_xc10_q)={vdd} v(xarr.xcol15_xc10_qb)=0 v(xarr.xcol15_xc11_q)=0 v(xarr.xcol15_xc11_qb)={vdd} v(xarr.xcol15_xc12_q)={vdd} v(xarr.xcol15_xc12_qb)=0 v(xarr.xcol15_xc13_q)=0 v(xarr.xcol15_xc13_qb)={vdd} v(xarr.xcol15_xc14_q)=0 v(xarr.xcol15_xc14_qb)={vdd} v(xarr.xcol15_xc15_q)=0 v(xarr.xcol15_xc15_qb)={vdd} v(xarr.xcol15_xsa_q)={vdd} v(xarr.xcol15_xsa_q_n)=0
.control
save v(preb) v(eqb) v(wen) v(wd) v(wdb) v(saen) v(wl_14) v(wl_15) v(vddv) v(sa_out_14) v(sa_out_15)
+ v(xarr.xcol14_bl) v(xarr.xcol14_blb) v(xarr.xcol15_bl) v(xarr.xcol15_blb) v(xarr.xcol14_xc14_q) v(xarr.xcol15_xc14_q)
+ i(vbuf_pre) i(vbuf_eq) i(vbuf_wen) i(vbuf_wd) i(vbuf_sae)
tran $&step_limit 38n 0 $&step_limit
let v_dd = v(vddv)[0]
let half = v_dd / 2
let v_10 = v_dd / 10
let v_90 = v_dd * 9 / 10
let v_95 = v_dd * 0.95
let v_near = v_dd - 0.01
* controller source edges at their mid-points
let t_w0 = 5.025n
let t_w1f = 12.525n
let t_r0 = 15.025n
let t_r0f = 17.525n
let t_r2 = 25.025n
let t_r2f = 27.525n
let t_end = 35.025n

* edges at the columns, 10-90 %: preb and eqb as they switch the precharge on (25 ns) and off (27.5 ns); wen at the
* write; saen at the second read; wd and wdb at 15 ns. The extraction has no resistance, so every column sees one net.
meas tran pre_fall trig v(preb) val=$&v_90 fall=1 td=25n targ v(preb) val=$&v_10 fall=1 td=25n
meas tran pre_rise trig v(preb) val=$&v_10 rise=1 td=27.5n targ v(preb) val=$&v_90 rise=1 td=27.5n
meas tran eq_fall trig v(eqb) val=$&v_90 fall=1 td=25n targ v(eqb) val=$&v_10 fall=1 td=25n
meas tran eq_rise trig v(eqb) val=$&v_10 rise=1 td=27.5n targ v(eqb) val=$&v_90 rise=1 td=27.5n
meas tran wen_rise trig v(wen) val=$&v_10 rise=1 td=5n targ v(wen) val=$&v_90 rise=1 td=5n
meas tran wen_fall trig v(wen) val=$&v_90 fall=1 td=12.5n targ v(wen) val=$&v_10 fall=1 td=12.5n
meas tran sae_rise trig v(saen) val=$&v_10 rise=1 td=27.5n targ v(saen) val=$&v_90 rise=1 td=27.5n
meas tran sae_fall trig v(saen) val=$&v_90 fall=1 td=32.5n targ v(saen) val=$&v_10 fall=1 td=32.5n
meas tran wd_rise trig v(wd) val=$&v_10 rise=1 td=15n targ v(wd) val=$&v_90 rise=1 td=15n
meas tran wdb_fall trig v(wdb) val=$&v_90 fall=1 td=15n targ v(wdb) val=$&v_10 fall=1 td=15n
* delays from the controller's edge to half supply at the columns
meas tran pre_fall_at when v(preb)=$&half fall=1 from=25n
meas tran pre_rise_at when v(preb)=$&half rise=1 from=27.5n
meas tran eq_fall_at when v(eqb)=$&half fall=1 from=25n
meas tran eq_rise_at when v(eqb)=$&half rise=1 from=27.5n
meas tran wen_rise_at when v(wen)=$&half rise=1 from=5n
meas tran sae_rise_at when v(saen)=$&half rise=1 from=27.5n
meas tran sae_fall_at when v(saen)=$&half fall=1 from=32.5n
meas tran wd_rise_at when v(wd)=$&half rise=1 from=15n
meas tran wdb_fall_at when v(wdb)=$&half fall=1 from=15n

* restores: from the controller's edge to the line that was pulled down back within 10 mV of vddv (and at 95 %),
* in columns 14 and 15 (opposite data); after the write (12.5 ns), from the first read's full swing (25 ns), from
* the second's (35 ns)
meas tran rw_14 when v(xarr.xcol14_bl)=$&v_near rise=1 from=12.5n
meas tran rw_15 when v(xarr.xcol15_blb)=$&v_near rise=1 from=12.5n
meas tran rr_14 when v(xarr.xcol14_blb)=$&v_near rise=1 from=25n
meas tran rr_15 when v(xarr.xcol15_bl)=$&v_near rise=1 from=25n
meas tran re_14 when v(xarr.xcol14_bl)=$&v_near rise=1 from=35n
meas tran re_15 when v(xarr.xcol15_blb)=$&v_near rise=1 from=35n
* on the header the rail itself dips and recovers: the same restore against the rail at each moment
let gap_14 = v(vddv) - v(xarr.xcol14_blb)
let gap_15 = v(vddv) - v(xarr.xcol15_bl)
meas tran rg_14 when gap_14=0.01 fall=1 from=25n
meas tran rg_15 when gap_15=0.01 fall=1 from=25n
meas tran r95_14 when v(xarr.xcol14_blb)=$&v_95 rise=1 from=25n
meas tran r95_15 when v(xarr.xcol15_bl)=$&v_95 rise=1 from=25n
* the swing the restore starts from, and the lines at the edge that releases the precharge for the second read
meas tran swing_14 find v(xarr.xcol14_blb) at=25n
meas tran swing_15 find v(xarr.xcol15_bl) at=25n
meas tran rel_bl_14 find v(xarr.xcol14_bl) at=27.5n
meas tran rel_blb_14 find v(xarr.xcol14_blb) at=27.5n
meas tran rel_bl_15 find v(xarr.xcol15_bl) at=27.5n
meas tran rel_blb_15 find v(xarr.xcol15_blb) at=27.5n
* the rail's deepest dip in the restore from the first read's swing (0 on a source)
meas tran vddv_min min v(vddv) from=25n to=27.5n
* release against the read's wordline: precharge and equaliser at 90 % before row 14's wordline is at 10 %
meas tran pre_off when v(preb)=$&v_90 rise=1 from=27.5n
meas tran eq_off when v(eqb)=$&v_90 rise=1 from=27.5n
meas tran wl_on when v(wl_14)=$&v_10 rise=1 from=27.5n
meas tran wl_half when v(wl_14)=$&half rise=1 from=27.5n

* write: wen's and wd's edge to the driven line below 10 % (columns 14 and 15), the cells flipped
meas tran wb_14 when v(xarr.xcol14_bl)=$&v_10 fall=1 from=5n
meas tran wb_15 when v(xarr.xcol15_blb)=$&v_10 fall=1 from=5n
meas tran wq_14 find v(xarr.xcol14_xc14_q) at=12n
meas tran wq_15 find v(xarr.xcol15_xc14_q) at=12n
meas tran wl_write when v(wl_14)=$&half rise=1 from=5n

* reads: the split where saen crosses half the supply, and the sense output settled (10 or 90 %) from the falling
* edge that raised saen; the capture edges are at 25 and 35 ns
meas tran s1_bl_14 find v(xarr.xcol14_bl) when v(saen)=$&half rise=1 from=17.5n
meas tran s1_blb_14 find v(xarr.xcol14_blb) when v(saen)=$&half rise=1 from=17.5n
meas tran s1_bl_15 find v(xarr.xcol15_bl) when v(saen)=$&half rise=1 from=17.5n
meas tran s1_blb_15 find v(xarr.xcol15_blb) when v(saen)=$&half rise=1 from=17.5n
meas tran s2_bl_14 find v(xarr.xcol14_bl) when v(saen)=$&half rise=1 from=27.5n
meas tran s2_blb_14 find v(xarr.xcol14_blb) when v(saen)=$&half rise=1 from=27.5n
meas tran s2_bl_15 find v(xarr.xcol15_bl) when v(saen)=$&half rise=1 from=27.5n
meas tran s2_blb_15 find v(xarr.xcol15_blb) when v(saen)=$&half rise=1 from=27.5n
* expected: first read 1 in column 14, 0 in 15; second read 0 and 1
meas tran st1_14 when v(sa_out_14)=$&v_90 rise=last from=17.5n to=25n
meas tran st1_15 when v(sa_out_15)=$&v_10 fall=last from=17.5n to=25n
meas tran st2_14 when v(sa_out_14)=$&v_10 fall=last from=27.5n to=35n
meas tran st2_15 when v(sa_out_15)=$&v_90 rise=last from=27.5n to=35n
meas tran o1_14 find v(sa_out_14) at=25n
meas tran o1_15 find v(sa_out_15) at=25n
meas tran o2_14 find v(sa_out_14) at=35n
meas tran o2_15 find v(sa_out_15) at=35n

* charge from each buffer's supply over one cycle of its control (a rise and a fall): preb, eqb and wen 5 to
* 12.5 ns, wd 5 to 15 ns, saen 17.5 to 22.5 ns
meas tran q_pre integ i(vbuf_pre) from=4.5n to=15n
meas tran q_eq integ i(vbuf_eq) from=4.5n to=15n
meas tran q_wen integ i(vbuf_wen) from=4.5n to=15n
meas tran q_wd integ i(vbuf_wd) from=4.5n to=17n
meas tran q_sae integ i(vbuf_sae) from=17n to=25n

let ps = 1e12
let pre_fall_ps = pre_fall * ps
let pre_rise_ps = pre_rise * ps
let eq_fall_ps = eq_fall * ps
let eq_rise_ps = eq_rise * ps
let wen_rise_ps = wen_rise * ps
let wen_fall_ps = wen_fall * ps
let sae_rise_ps = sae_rise * ps
let sae_fall_ps = sae_fall * ps
let wd_rise_ps = wd_rise * ps
let wdb_fall_ps = wdb_fall * ps
let pre_on_delay_ps = (pre_fall_at - t_r2) * ps
let pre_off_delay_ps = (pre_rise_at - t_r2f) * ps
let eq_on_delay_ps = (eq_fall_at - t_r2) * ps
let eq_off_delay_ps = (eq_rise_at - t_r2f) * ps
let wen_delay_ps = (wen_rise_at - t_w0) * ps
let sae_delay_ps = (sae_rise_at - t_r2f) * ps
let sae_release_ps = (sae_fall_at - 32.525n) * ps
let wd_delay_ps = (wd_rise_at - t_r0) * ps
let wdb_delay_ps = (wdb_fall_at - t_r0) * ps
* max of two as (x + y + |x - y|) / 2, min with the minus: a '>' on a let line is a redirection
let rw_ns = 1e9 * ((rw_14 + rw_15 + abs(rw_14 - rw_15)) / 2 - t_w1f)
let rr_ns = 1e9 * ((rr_14 + rr_15 + abs(rr_14 - rr_15)) / 2 - t_r2)
let re_ns = 1e9 * ((re_14 + re_15 + abs(re_14 - re_15)) / 2 - t_end)
let restore_ns = (rr_ns + re_ns + abs(rr_ns - re_ns)) / 2
let restore_write_ns = rw_ns
let restore_rail_ns = 1e9 * ((rg_14 + rg_15 + abs(rg_14 - rg_15)) / 2 - t_r2)
let restore_dip_mv = 1000 * (v_dd - vddv_min)
let restore_95_ns = 1e9 * ((r95_14 + r95_15 + abs(r95_14 - r95_15)) / 2 - t_r2)
let swing_mv = 1000 * (swing_14 + swing_15 + abs(swing_14 - swing_15)) / 2
let rel_low_14 = (rel_bl_14 + rel_blb_14 - abs(rel_bl_14 - rel_blb_14)) / 2
let rel_low_15 = (rel_bl_15 + rel_blb_15 - abs(rel_bl_15 - rel_blb_15)) / 2
let release_low_mv = 1000 * (v_dd - (rel_low_14 + rel_low_15 - abs(rel_low_14 - rel_low_15)) / 2)
let rel_split_14 = abs(rel_bl_14 - rel_blb_14)
let rel_split_15 = abs(rel_bl_15 - rel_blb_15)
let release_split_mv = 1000 * (rel_split_14 + rel_split_15 + abs(rel_split_14 - rel_split_15)) / 2
let off_last = (pre_off + eq_off + abs(pre_off - eq_off)) / 2
let release_lead_ps = (wl_on - off_last) * ps
let half_last = (pre_rise_at + eq_rise_at + abs(pre_rise_at - eq_rise_at)) / 2
let release_lead_half_ps = (wl_half - half_last) * ps
let write_low_ns = 1e9 * ((wb_14 + wb_15 + abs(wb_14 - wb_15)) / 2 - t_w0)
let write_lead_ns = 1e9 * (wl_write - (wb_14 + wb_15 + abs(wb_14 - wb_15)) / 2)
let write_errors = (wq_14 gt half) + (wq_15 lt half)
let sp1_14 = abs(s1_bl_14 - s1_blb_14)
let sp1_15 = abs(s1_bl_15 - s1_blb_15)
let sp2_14 = abs(s2_bl_14 - s2_blb_14)
let sp2_15 = abs(s2_bl_15 - s2_blb_15)
let sp1 = (sp1_14 + sp1_15 - abs(sp1_14 - sp1_15)) / 2
let sp2 = (sp2_14 + sp2_15 - abs(sp2_14 - sp2_15)) / 2
let read_split_mv = 1000 * (sp1 + sp2 - abs(sp1 - sp2)) / 2
let st1 = (st1_14 + st1_15 + abs(st1_14 - st1_15)) / 2 - 17.5n
let st2 = (st2_14 + st2_15 + abs(st2_14 - st2_15)) / 2 - 27.5n
let read_settle_ns = 1e9 * (st1 + st2 + abs(st1 - st2)) / 2
let read_errors = (o1_14 lt half) + (o1_15 gt half) + (o2_14 gt half) + (o2_15 lt half)
* energy a cycle from vddv, fJ
let pre_fj = -q_pre * v_dd * 1e15
let eq_fj = -q_eq * v_dd * 1e15
let wen_fj = -q_wen * v_dd * 1e15
let wd_fj = -q_wd * v_dd * 1e15
let sae_fj = -q_sae * v_dd * 1e15
* a 2-row challenge (the energy row's): two writes, a short and a read, so 4 precharge cycles, 2 of wen, 1 of saen
* and about 1 of wd (rtl/knotrow_ctrl_gated.sv)
let challenge_fj = 4 * (pre_fj + eq_fj) + 2 * wen_fj + sae_fj + wd_fj
print preb_buf eqb_buf wen_buf wd_buf saen_buf on_header
print pre_fall_ps pre_rise_ps eq_fall_ps eq_rise_ps wen_rise_ps wen_fall_ps sae_rise_ps sae_fall_ps wd_rise_ps wdb_fall_ps
print pre_on_delay_ps pre_off_delay_ps eq_on_delay_ps eq_off_delay_ps wen_delay_ps sae_delay_ps sae_release_ps wd_delay_ps wdb_delay_ps
print restore_ns restore_write_ns restore_rail_ns restore_95_ns restore_dip_mv swing_mv release_low_mv release_split_mv release_lead_ps release_lead_half_ps
print write_low_ns write_lead_ns write_errors read_split_mv read_settle_ns read_errors
print pre_fj eq_fj wen_fj wd_fj sae_fj challenge_fj
rusage all
.endc
.end
