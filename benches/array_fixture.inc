* array_fixture: knotrow_array as it sits in the core: the core's buffers on its controls and data (knotrow_core's
* sizes), the sense timer and buf_8 on saen, a decoder-sized driver on every wordline, the controller's isolation AND
* on each sense output. The array's own extraction carries every wordline's and control's wire and gates.
* The deck sets vddv and vddc and drives preb_src, eqb_src, wen_src, wd_src, saen_src, wl_en_src, wl_0_src to 15
* and wake_done_src.
.include ../cells/knotrow_array.spice
.include ../cells/knotrow_sense_timer.spice
.include row_driver.inc

xrow_0 wl_0 wl_0_src wl_keep vddv 0 row_driver
xrow_1 wl_1 wl_1_src wl_keep vddv 0 row_driver
xrow_2 wl_2 wl_2_src wl_keep vddv 0 row_driver
xrow_3 wl_3 wl_3_src wl_keep vddv 0 row_driver
xrow_4 wl_4 wl_4_src wl_keep vddv 0 row_driver
xrow_5 wl_5 wl_5_src wl_keep vddv 0 row_driver
xrow_6 wl_6 wl_6_src wl_keep vddv 0 row_driver
xrow_7 wl_7 wl_7_src wl_keep vddv 0 row_driver
xrow_8 wl_8 wl_8_src wl_keep vddv 0 row_driver
xrow_9 wl_9 wl_9_src wl_keep vddv 0 row_driver
xrow_10 wl_10 wl_10_src wl_keep vddv 0 row_driver
xrow_11 wl_11 wl_11_src wl_keep vddv 0 row_driver
xrow_12 wl_12 wl_12_src wl_keep vddv 0 row_driver
xrow_13 wl_13 wl_13_src wl_keep vddv 0 row_driver
xrow_14 wl_14 wl_14_src wl_keep vddv 0 row_driver
xrow_15 wl_15 wl_15_src wl_keep vddv 0 row_driver

* the keepers' enable as the controller's always-on inv_1 makes it from wake_done, on vddc
xpin_keep wl_keep wake_done_src vddc 0 sg13g2_inv_1
cw_keep wl_keep 0 9f

* controls and data through the core's buffers (knotrow_core); wdb made from wd in the core, as there
xbpre preb preb_src vddv 0 sg13g2_buf_4
xbeq eqb eqb_src vddv 0 sg13g2_buf_1
xbwen wen wen_src vddv 0 sg13g2_buf_1
xbwd wd wd_src vddv 0 sg13g2_buf_2
xbwdb wdb wd_src vddv 0 sg13g2_inv_2
xtsaen saen_src wl_en_src preb_src eqb_src saen_timed vddv 0 knotrow_sense_timer
xbsaen saen saen_timed vddv 0 sg13g2_buf_8

xarr wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd wdb saen
+ sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11
+ sa_out_12 sa_out_13 sa_out_14 sa_out_15 vddv 0 knotrow_array

* each sense output: the wire to the controller (knotrow_macro's estimate) and its isolation AND, enabled
cw_sa_0 sa_out_0 0 6f
xiso_0 sa_iso_0 sa_out_0 vddc vddc 0 sg13g2_and2_1
cw_sa_1 sa_out_1 0 6f
xiso_1 sa_iso_1 sa_out_1 vddc vddc 0 sg13g2_and2_1
cw_sa_2 sa_out_2 0 6f
xiso_2 sa_iso_2 sa_out_2 vddc vddc 0 sg13g2_and2_1
cw_sa_3 sa_out_3 0 6f
xiso_3 sa_iso_3 sa_out_3 vddc vddc 0 sg13g2_and2_1
cw_sa_4 sa_out_4 0 6f
xiso_4 sa_iso_4 sa_out_4 vddc vddc 0 sg13g2_and2_1
cw_sa_5 sa_out_5 0 6f
xiso_5 sa_iso_5 sa_out_5 vddc vddc 0 sg13g2_and2_1
cw_sa_6 sa_out_6 0 6f
xiso_6 sa_iso_6 sa_out_6 vddc vddc 0 sg13g2_and2_1
cw_sa_7 sa_out_7 0 6f
xiso_7 sa_iso_7 sa_out_7 vddc vddc 0 sg13g2_and2_1
cw_sa_8 sa_out_8 0 6f
xiso_8 sa_iso_8 sa_out_8 vddc vddc 0 sg13g2_and2_1
cw_sa_9 sa_out_9 0 6f
xiso_9 sa_iso_9 sa_out_9 vddc vddc 0 sg13g2_and2_1
cw_sa_10 sa_out_10 0 6f
xiso_10 sa_iso_10 sa_out_10 vddc vddc 0 sg13g2_and2_1
cw_sa_11 sa_out_11 0 6f
xiso_11 sa_iso_11 sa_out_11 vddc vddc 0 sg13g2_and2_1
cw_sa_12 sa_out_12 0 6f
xiso_12 sa_iso_12 sa_out_12 vddc vddc 0 sg13g2_and2_1
cw_sa_13 sa_out_13 0 6f
xiso_13 sa_iso_13 sa_out_13 vddc vddc 0 sg13g2_and2_1
cw_sa_14 sa_out_14 0 6f
xiso_14 sa_iso_14 sa_out_14 vddc vddc 0 sg13g2_and2_1
cw_sa_15 sa_out_15 0 6f
xiso_15 sa_iso_15 sa_out_15 vddc vddc 0 sg13g2_and2_1
