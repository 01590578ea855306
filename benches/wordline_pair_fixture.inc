* wordline_pair_fixture: column 0 shorted on rows 3 and 8, each row through its own copy of the decoder's row driver.
* The nominal pair benches include it; they set vdd and move row 8's edges by altering vrow8_src.
.include ../cells/knotrow_column.spice
.include ../cells/knotrow_header.spice
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
* gated supply through the header, awake from the start
vsleep_src sleep_src 0 0
xdrv_sleep sleep sleep_src vbench 0 sg13g2_buf_2
xhdr sleep vdd vddv 0 knotrow_header
* controller phases of a short: preb/eqb released at 0.5 ns (S0 falling), wl_en 3.0 to 10.5 ns (S1 rising to
* S2 falling), 100 ps source edges
vpre_src pre_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 13n {vdd} 13.05n 0)
vrow3_src row3_src 0 pwl(0 0 3n 0 3.1n {vdd} 10.5n {vdd} 10.6n 0)
vrow8_src row8_src 0 pwl(0 0 3n 0 3.1n {vdd} 10.5n {vdd} 10.6n 0)
* preb and eqb as in knotrow_core: the controller's buffer and wire, the core's buffer and its wire across the columns
xbuf_preb preb_c pre_src vbench 0 sg13g2_buf_2
xbuf_eqb eqb_c pre_src vbench 0 sg13g2_buf_2
cw_preb preb_c 0 6f
cw_eqb eqb_c 0 6f
xbpre preb preb_c vddv 0 sg13g2_buf_4
xbeq eqb eqb_c vddv 0 sg13g2_buf_1
* the other 15 columns' preb and eqb wire (1.68 and 1.30 fF a column, the drawn column's extraction)
cw_pre preb 0 25f
cw_eq eqb 0 20f
* Each row through its own copy of the decoder's row (NAND2, driver, keeper)
.include row_driver.inc
xrow3 wl_3 row3_src 0 vddv 0 row_driver
xrow8 wl_8 row8_src 0 vddv 0 row_driver
* the array's other 15 columns as loads: on each wordline their access gates (one device of each cell with its
* channel at 0 V, the other at vddv, as in benches/decoder.sp), on preb and eqb their precharge and equaliser gates;
* and their wordline wire (15 x 1.75 fF, the drawn column's extraction)
.subckt other_columns wl_3 wl_8 preb eqb vddv vss
xacc3_0 vss wl_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc3_1 vddv wl_3 vddv vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc8_0 vss wl_8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc8_1 vddv wl_8 vddv vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpre vddv preb vddv vddv sg13_lv_pmos w=0.4u l=0.13u ng=1 m=30 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xeq vddv eqb vddv vddv sg13_lv_pmos w=0.4u l=0.13u ng=1 m=15 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_wl3 wl_3 vss 26f
cw_wl8 wl_8 vss 26f
.ends other_columns
xothers wl_3 wl_8 preb eqb vddv 0 other_columns
* idle rows held low by their drivers' NMOS; wen, d and saen low (no write, no sense in a short)
xcol 0 0 0 wl_3 0 0 0 0 wl_8 0 0 0 0 0 0 0 preb eqb 0 0 0 sa_out vddv 0 knotrow_column
xiso sa_iso sa_out vbench vbench 0 sg13g2_and2_1
* column 0 under the checkerboard: odd rows hold q = 1, so rows 3 and 8 start complementary
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0 v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0 v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(xcol.xsa.q)=0 v(xcol.xsa.q_n)={vdd}
