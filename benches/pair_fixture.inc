* pair_fixture: the shorted pair of one column as pair_balanced and pair_noise run it: the column with its decoder,
* driven by the kit's buffers at the controller's short timing, the other columns' wordline load, column 0 under the
* checkerboard with rows 3 and 8 complementary. The dc values of the precharge and wordline phases are those of the
* decision (precharge released, wordlines up): an operating point takes them, a transient starts from the pwl.
.include ../cells/knotrow_column.spice
vsup vddv 0 {vdd}
vbench vbench 0 {vdd}
* controller phases of a short (2.5 ns half cycles): preb/eqb released at 2.5 ns, wl_en 5.0 to 12.5 ns, restore at 15 ns
vpre_src pre_src 0 dc {vdd} pwl(0 0 2.5n 0 2.55n {vdd} 15n {vdd} 15.05n 0)
vwlen_src wlen_src 0 dc {vdd} pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0)
* addresses settled from the start: port A row 3, port B row 8, en_b high
vhi_src hi_src 0 {vdd}
xdrv_preb preb pre_src vbench 0 sg13g2_buf_1
xdrv_eqb eqb pre_src vbench 0 sg13g2_buf_1
xdrv_wlen wl_en wlen_src vbench 0 sg13g2_buf_1
xdrv_hi hi hi_src vbench 0 sg13g2_buf_2
* the controller's wires into the core (as in knotrow_macro)
cw_preb preb 0 6f
cw_eqb eqb 0 6f
cw_wlen wl_en 0 6f
* row 3 = 0011 on port A, row 8 = 1000 on port B; wen and saen held low (no write, no sense in a short); the
* wordline keepers off (wl_keep low once awake)
xdec hi hi 0 0 0 0 0 hi hi wl_en 0 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14
+ wl_15 vddv 0 knotrow_decoder
xcol wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb 0 0 0 sa_out
+ vddv 0 knotrow_column
* the controller's isolation gate on sa_out
xiso sa_iso sa_out hi vbench 0 sg13g2_and2_1
* each wordline also drives the other 15 columns' 30 access gates (about 0.3 fF each) and their wire (15 x 1.75 fF,
* the drawn column's extraction)
cl_3 wl_3 0 15f
cl_8 wl_8 0 15f
cw_3 wl_3 0 26f
cw_8 wl_8 0 26f
* column 0 under the checkerboard: odd rows hold q = 1; rows 3 and 8 start complementary
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0 v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0 v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(xcol.xsa.q)=0 v(xcol.xsa.q_n)={vdd}
