* wordline_skew_flips: four columns with mismatch, shorted on rows 3 and 8 at set skews of row 8's wordline; resolved values.
.param vdd=1.2
.include ../cells/knotrow_column.spice
.include ../cells/knotrow_header.spice
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
* gated supply through the header, awake from the start
vsleep_src sleep_src 0 0
xdrv_sleep sleep sleep_src vbench 0 sg13g2_buf_2
xhdr sleep vdd vddv 0 knotrow_header
* controller phases of a short: preb/eqb released at 0.5 ns (S0 falling), wl_en 3.0 to 10.5 ns (S1 rising to
* S2 falling); the deck moves row 8's edges by the set skew
vpre_src pre_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 13n {vdd} 13.05n 0)
vrow3_src row3_src 0 pwl(0 0 3n 0 3.1n {vdd} 10.5n {vdd} 10.6n 0)
vrow8_src row8_src 0 pwl(0 0 3n 0 3.1n {vdd} 10.5n {vdd} 10.6n 0)
* preb and eqb as in knotrow_core: the controller's buffer, its wire, the core's buffer and the wire across the columns
xbuf_preb preb_c pre_src vbench 0 sg13g2_buf_2
xbuf_eqb eqb_c pre_src vbench 0 sg13g2_buf_2
cw_preb preb_c 0 6f
cw_eqb eqb_c 0 6f
xbpre preb preb_c vddv 0 sg13g2_buf_4
xbeq eqb eqb_c vddv 0 sg13g2_buf_1
* the other 12 columns' preb and eqb wire (1.68 and 1.30 fF a column, the drawn column's extraction)
cw_pre preb 0 20f
cw_eq eqb 0 16f
* Each row as in knotrow_decoder: its NAND2 (4u NMOS stack and 3.2u PMOS, sel tied high) into its 8u / 4u
* driver and keeper, at the decoder's sizes; the keeper off (wl_keep low once awake).
.subckt row_driver wl wl_en vddv vss
xnand_p1 wl_b wl_en vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
xnand_p2 wl_b vddv vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
xnand_n1 wl_b wl_en nand_s vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnand_n2 nand_s vddv vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdrv_p wl wl_b vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xdrv_n wl wl_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xkeep wl vss vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends row_driver
xrow3 wl_3 row3_src vddv 0 row_driver
xrow8 wl_8 row8_src vddv 0 row_driver
* the array's other 12 columns as loads: on each wordline their access gates (one device of each cell with its
* channel at 0 V, the other at vddv, as in benches/decoder.sp), on preb and eqb their precharge and equaliser
* gates; and their wordline wire (12 x 1.75 fF, the drawn column's extraction)
.subckt other_columns wl_3 wl_8 preb eqb vddv vss
xacc3_0 vss wl_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=12 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc3_1 vddv wl_3 vddv vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=12 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc8_0 vss wl_8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=12 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc8_1 vddv wl_8 vddv vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=12 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpre vddv preb vddv vddv sg13_lv_pmos w=0.4u l=0.13u ng=1 m=24 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xeq vddv eqb vddv vddv sg13_lv_pmos w=0.4u l=0.13u ng=1 m=12 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_wl3 wl_3 vss 21f
cw_wl8 wl_8 vss 21f
.ends other_columns
xothers wl_3 wl_8 preb eqb vddv 0 other_columns
* 4 columns, each its own mismatch draw; idle rows held low by their drivers' NMOS; wen, d and saen low
xcol0 0 0 0 wl_3 0 0 0 0 wl_8 0 0 0 0 0 0 0 preb eqb 0 0 0 sa_out_0 vddv 0 knotrow_column
xiso0 sa_iso_0 sa_out_0 vbench vbench 0 sg13g2_and2_1
xcol1 0 0 0 wl_3 0 0 0 0 wl_8 0 0 0 0 0 0 0 preb eqb 0 0 0 sa_out_1 vddv 0 knotrow_column
xiso1 sa_iso_1 sa_out_1 vbench vbench 0 sg13g2_and2_1
xcol2 0 0 0 wl_3 0 0 0 0 wl_8 0 0 0 0 0 0 0 preb eqb 0 0 0 sa_out_2 vddv 0 knotrow_column
xiso2 sa_iso_2 sa_out_2 vbench vbench 0 sg13g2_and2_1
xcol3 0 0 0 wl_3 0 0 0 0 wl_8 0 0 0 0 0 0 0 preb eqb 0 0 0 sa_out_3 vddv 0 knotrow_column
xiso3 sa_iso_3 sa_out_3 vbench vbench 0 sg13g2_and2_1
* the checkerboard: cell (r, c) holds q = (r + c) mod 2, so rows 3 and 8 are complementary in every column. One
* node a latch is set low; the operating point puts its other node high
.ic v(xcol0.xc0.q)=0 v(xcol0.xc1.qb)=0 v(xcol0.xc2.q)=0 v(xcol0.xc3.qb)=0 v(xcol0.xc4.q)=0 v(xcol0.xc5.qb)=0 v(xcol0.xc6.q)=0 v(xcol0.xc7.qb)=0 v(xcol0.xc8.q)=0
.ic v(xcol0.xc9.qb)=0 v(xcol0.xc10.q)=0 v(xcol0.xc11.qb)=0 v(xcol0.xc12.q)=0 v(xcol0.xc13.qb)=0 v(xcol0.xc14.q)=0 v(xcol0.xc15.qb)=0 v(xcol0.xsa.q)=0
.ic v(xcol1.xc0.qb)=0 v(xcol1.xc1.q)=0 v(xcol1.xc2.qb)=0 v(xcol1.xc3.q)=0 v(xcol1.xc4.qb)=0 v(xcol1.xc5.q)=0 v(xcol1.xc6.qb)=0 v(xcol1.xc7.q)=0 v(xcol1.xc8.qb)=0
.ic v(xcol1.xc9.q)=0 v(xcol1.xc10.qb)=0 v(xcol1.xc11.q)=0 v(xcol1.xc12.qb)=0 v(xcol1.xc13.q)=0 v(xcol1.xc14.qb)=0 v(xcol1.xc15.q)=0 v(xcol1.xsa.q)=0
.ic v(xcol2.xc0.q)=0 v(xcol2.xc1.qb)=0 v(xcol2.xc2.q)=0 v(xcol2.xc3.qb)=0 v(xcol2.xc4.q)=0 v(xcol2.xc5.qb)=0 v(xcol2.xc6.q)=0 v(xcol2.xc7.qb)=0 v(xcol2.xc8.q)=0
.ic v(xcol2.xc9.qb)=0 v(xcol2.xc10.q)=0 v(xcol2.xc11.qb)=0 v(xcol2.xc12.q)=0 v(xcol2.xc13.qb)=0 v(xcol2.xc14.q)=0 v(xcol2.xc15.qb)=0 v(xcol2.xsa.q)=0
.ic v(xcol3.xc0.qb)=0 v(xcol3.xc1.q)=0 v(xcol3.xc2.qb)=0 v(xcol3.xc3.q)=0 v(xcol3.xc4.qb)=0 v(xcol3.xc5.q)=0 v(xcol3.xc6.qb)=0 v(xcol3.xc7.q)=0 v(xcol3.xc8.qb)=0
.ic v(xcol3.xc9.q)=0 v(xcol3.xc10.qb)=0 v(xcol3.xc11.q)=0 v(xcol3.xc12.qb)=0 v(xcol3.xc13.q)=0 v(xcol3.xc14.qb)=0 v(xcol3.xc15.q)=0 v(xcol3.xsa.q)=0
.control
* One short at each set skew with a 50 ps step limit, then at zero skew again with 10 ps: the numerical floor of a
* flip count (shared/notes/measured-here.md). Each column's row splits are read 2.5 ns into the pulse, as
* benches/wordline_skew.sp reads its pair; benches/skew_measure.py counts the values that move from the first run.
save v(wl_3) v(wl_8) v(vddv) v(xcol0.xc3.q) v(xcol0.xc3.qb) v(xcol0.xc8.q) v(xcol0.xc8.qb)
+ v(xcol1.xc3.q) v(xcol1.xc3.qb) v(xcol1.xc8.q) v(xcol1.xc8.qb) v(xcol2.xc3.q) v(xcol2.xc3.qb) v(xcol2.xc8.q)
+ v(xcol2.xc8.qb) v(xcol3.xc3.q) v(xcol3.xc3.qb) v(xcol3.xc8.q) v(xcol3.xc8.qb)
set wr_singlescale
set wr_vecnames
let hi = @vvdd[dc]
echo "flips columns = 4"
set skews = ( 0 -10 -5 -2 2 5 10 0 )
set limits = ( 50 50 50 50 50 50 50 10 )
let run = 1
while run le 8
  set skew = $skews[$&run]
  set limit = $limits[$&run]
  let t_rise = 3e-9 + $skew * 1e-12
  let t_top = t_rise + 100e-12
  let t_fall = t_rise + 7.5e-9
  let t_low = t_fall + 100e-12
  alter @vrow8_src[pwl] = [ 0 0 $&t_rise 0 $&t_top $&hi $&t_fall $&hi $&t_low 0 ]
  let tmax = $limit * 1e-12
  tran 50p 5.5n 0 $&tmax
  let split3 = v(xcol0.xc3.q) - v(xcol0.xc3.qb)
  let split8 = v(xcol0.xc8.q) - v(xcol0.xc8.qb)
  let end3 = split3[length(split3) - 1]
  let end8 = split8[length(split8) - 1]
  echo "resolved skew_ps = $skew limit_ps = $limit column = 0 split3_v = $&end3 split8_v = $&end8"
  let split3 = v(xcol1.xc3.q) - v(xcol1.xc3.qb)
  let split8 = v(xcol1.xc8.q) - v(xcol1.xc8.qb)
  let end3 = split3[length(split3) - 1]
  let end8 = split8[length(split8) - 1]
  echo "resolved skew_ps = $skew limit_ps = $limit column = 1 split3_v = $&end3 split8_v = $&end8"
  let split3 = v(xcol2.xc3.q) - v(xcol2.xc3.qb)
  let split8 = v(xcol2.xc8.q) - v(xcol2.xc8.qb)
  let end3 = split3[length(split3) - 1]
  let end8 = split8[length(split8) - 1]
  echo "resolved skew_ps = $skew limit_ps = $limit column = 2 split3_v = $&end3 split8_v = $&end8"
  let split3 = v(xcol3.xc3.q) - v(xcol3.xc3.qb)
  let split8 = v(xcol3.xc8.q) - v(xcol3.xc8.qb)
  let end3 = split3[length(split3) - 1]
  let end8 = split8[length(split8) - 1]
  echo "resolved skew_ps = $skew limit_ps = $limit column = 3 split3_v = $&end3 split8_v = $&end8"
  echo "edges skew_ps = $skew limit_ps = $limit file = flips_edges$&run"
  wrdata flips_edges$&run v(wl_3) v(wl_8) v(vddv)
  destroy all
  let run = run + 1
end
rusage all
.endc
.end
