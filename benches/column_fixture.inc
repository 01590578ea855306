* column_fixture: knotrow_column as it sits in the core: the core's drivers on its controls, a decoder-sized driver on
* every wordline, the other 15 columns' loads, the controller's isolation gate on its output.
* The deck sets vddv and vddc and drives the sources preb_src, eqb_src, wen_src, wd_src, saen_src, wl_en_src,
* wl_0_src to 15 and wake_done_src (the controller's wake_done: low asleep and through the ramp, high once awake).
.include ../cells/knotrow_column.spice
.include ../cells/knotrow_sense_timer.spice

.include row_driver.inc
* A row as the decoder drives it (row_driver.inc: the decoder's NAND2, driver and keeper); src stands for wl_en & sel.
* On each wordline the other 15 columns' 30 access gates (about 0.3 fF each, benches/decoder.sp) and their wordline
* wire (15 x 1.75 fF, the drawn column's extraction).
.subckt column_row_driver wl src keep vddv vss
xrow wl src keep vddv vss row_driver
cgates wl vss 9f
cwire wl vss 26f
.ends column_row_driver

xrow_0 wl_0 wl_0_src wl_keep vddv 0 column_row_driver
xrow_1 wl_1 wl_1_src wl_keep vddv 0 column_row_driver
xrow_2 wl_2 wl_2_src wl_keep vddv 0 column_row_driver
xrow_3 wl_3 wl_3_src wl_keep vddv 0 column_row_driver
xrow_4 wl_4 wl_4_src wl_keep vddv 0 column_row_driver
xrow_5 wl_5 wl_5_src wl_keep vddv 0 column_row_driver
xrow_6 wl_6 wl_6_src wl_keep vddv 0 column_row_driver
xrow_7 wl_7 wl_7_src wl_keep vddv 0 column_row_driver
xrow_8 wl_8 wl_8_src wl_keep vddv 0 column_row_driver
xrow_9 wl_9 wl_9_src wl_keep vddv 0 column_row_driver
xrow_10 wl_10 wl_10_src wl_keep vddv 0 column_row_driver
xrow_11 wl_11 wl_11_src wl_keep vddv 0 column_row_driver
xrow_12 wl_12 wl_12_src wl_keep vddv 0 column_row_driver
xrow_13 wl_13 wl_13_src wl_keep vddv 0 column_row_driver
xrow_14 wl_14 wl_14_src wl_keep vddv 0 column_row_driver
xrow_15 wl_15 wl_15_src wl_keep vddv 0 column_row_driver

* the keepers' enable as the controller's always-on inv_1 makes it from wake_done, on vddc
xpin_keep wl_keep wake_done_src vddc 0 sg13g2_inv_1
cw_keep wl_keep 0 9f

* column controls through the core's buffers (knotrow_core: sizes, wire); column 0 takes wd
xbpre preb preb_src vddv 0 sg13g2_buf_4
xbeq eqb eqb_src vddv 0 sg13g2_buf_1
xbwen wen wen_src vddv 0 sg13g2_buf_1
xbwd wd wd_src vddv 0 sg13g2_buf_2
* the sense timer's inputs as the core's: wl_en_src carries every operation's wordline span with the rows' lag for
* the decoder (the deck's source), preb_src and eqb_src the controller's preb and eqb
xtsaen saen_src wl_en_src preb_src eqb_src saen_timed vddv 0 knotrow_sense_timer
xbsaen saen saen_timed vddv 0 sg13g2_buf_8
* the other 15 columns' control wire from the drawn column's extraction (preb 1.68, eqb 1.30, wen 1.63, saen 3.90 fF
* a column); wd: 7 more even columns' d (3.10 fF each) and the array's wire to their pins (knotrow_core)
cw_pre preb 0 25f
cw_eq eqb 0 20f
cw_wen wen 0 24f
cw_wd wd 0 32f
cw_saen saen 0 59f
* the other columns' gates on each control, one device of their summed width; source, drain and body tied, so
* only the gate loads the line. preb: 30 precharge PMOS 0.4u; eqb: 15 equalisers 0.4u; wen: 30 stack NMOS 0.6u;
* wd: 7 more even columns' inverter (0.3u / 0.15u) and data NMOS 0.6u; saen: 15 tails 0.3u / 0.5u, 60 reset PMOS 0.3u
xload_pre vddv preb vddv vddv sg13_lv_pmos w=12u l=0.13u ng=1
xload_eq vddv eqb vddv vddv sg13_lv_pmos w=6u l=0.13u ng=1
xload_wen 0 wen 0 0 sg13_lv_nmos w=18u l=0.13u ng=1
xload_wd_p vddv wd vddv vddv sg13_lv_pmos w=2.1u l=0.13u ng=1
xload_wd_n 0 wd 0 0 sg13_lv_nmos w=5.25u l=0.13u ng=1
xload_saen_n 0 saen 0 0 sg13_lv_nmos w=4.5u l=0.5u ng=1
xload_saen_p vddv saen vddv vddv sg13_lv_pmos w=18u l=0.13u ng=1

xcol wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out
+ vddv 0 knotrow_column
* sense output: the wire to the controller (knotrow_macro) and its isolation AND, enabled
cw_sa sa_out 0 6f
xiso sa_iso sa_out vddc vddc 0 sg13g2_and2_1
