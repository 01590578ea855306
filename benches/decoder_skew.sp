* decoder_skew: rise skew between the two rows that wl_en raises, for the row pairs of the shorts; decoder with mismatch.
.param vdd=1.2
.include ../cells/knotrow_header.spice
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
* gated supply through the header, awake from the start; 1.5 pF stands in for the rest of the domain (estimate)
vsleep_src sleep_src 0 0
xdrv_sleep sleep sleep_src vbench 0 sg13g2_buf_2
xhdr sleep vdd vddv 0 knotrow_header
cdomain vddv 0 1.5p
* controller outputs: kit buffers on the always-on supply. Addresses and en_b are settled before wl_en (set per
* pair below); wl_en rises at 0.1 ns with an 80 ps source edge
va0_src a0_src 0 0
va1_src a1_src 0 0
va2_src a2_src 0 0
va3_src a3_src 0 0
vb0_src b0_src 0 0
vb1_src b1_src 0 0
vb2_src b2_src 0 0
vb3_src b3_src 0 0
venb_src enb_src 0 {vdd}
vwlen_src wlen_src 0 pwl(0 0 0.1n 0 0.18n {vdd})
xbuf_a0 addr_a_0 a0_src vbench 0 sg13g2_buf_1
xbuf_a1 addr_a_1 a1_src vbench 0 sg13g2_buf_1
xbuf_a2 addr_a_2 a2_src vbench 0 sg13g2_buf_1
xbuf_a3 addr_a_3 a3_src vbench 0 sg13g2_buf_1
xbuf_b0 addr_b_0 b0_src vbench 0 sg13g2_buf_1
xbuf_b1 addr_b_1 b1_src vbench 0 sg13g2_buf_1
xbuf_b2 addr_b_2 b2_src vbench 0 sg13g2_buf_1
xbuf_b3 addr_b_3 b3_src vbench 0 sg13g2_buf_1
xbuf_enb en_b enb_src vbench 0 sg13g2_buf_1
xbuf_wlen wl_en wlen_src vbench 0 sg13g2_buf_1
* the controller's wires into the core (as in knotrow_macro_mixed)
cw_a0 addr_a_0 0 6f
cw_a1 addr_a_1 0 6f
cw_a2 addr_a_2 0 6f
cw_a3 addr_a_3 0 6f
cw_b0 addr_b_0 0 6f
cw_b1 addr_b_1 0 6f
cw_b2 addr_b_2 0 6f
cw_b3 addr_b_3 0 6f
cw_enb en_b 0 6f
cw_wlen wl_en 0 6f
* wl_keep low: the keepers are off once awake
xdec addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_en 0
+ wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 vddv 0 knotrow_decoder
* A wordline in the array: 16 cells' two access gates, one with its channel at 0 V and one at vddv (the 0 and
* 1 sides of each cell, as in benches/decoder.sp), and the array's wordline wire (16 x 1.75 fF,
* the drawn column's extraction). m=16 draws one mismatch
* of 1/4 the single device's sigma, that of the 16 gates' mean.
.subckt wl_load wl vddv vss
xacc_0 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc_1 vddv wl vddv vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
cwire wl vss 28f
.ends wl_load
xload_0 wl_0 vddv 0 wl_load
xload_1 wl_1 vddv 0 wl_load
xload_2 wl_2 vddv 0 wl_load
xload_3 wl_3 vddv 0 wl_load
xload_4 wl_4 vddv 0 wl_load
xload_5 wl_5 vddv 0 wl_load
xload_6 wl_6 vddv 0 wl_load
xload_7 wl_7 vddv 0 wl_load
xload_8 wl_8 vddv 0 wl_load
xload_9 wl_9 vddv 0 wl_load
xload_10 wl_10 vddv 0 wl_load
xload_11 wl_11 vddv 0 wl_load
xload_12 wl_12 vddv 0 wl_load
xload_13 wl_13 vddv 0 wl_load
xload_14 wl_14 vddv 0 wl_load
xload_15 wl_15 vddv 0 wl_load
.control
* One step a pair (row on port A, row on port B): the shorts of the statistics benches, (2i, 2i + 1), and (3, 8).
* 5 ps step limit: the skews moved by up to 0.7 ps between 2 and 50 ps, by under 0.01 ps between 1 and 5 ps.
* benches/skew_measure.py reads each step's wordlines from decoder_pairN.
set wr_singlescale
set wr_vecnames
save v(wl_en) v(vddv) v(wl_0) v(wl_1) v(wl_2) v(wl_3) v(wl_4) v(wl_5) v(wl_6) v(wl_7) v(wl_8) v(wl_9) v(wl_10)
+ v(wl_11) v(wl_12) v(wl_13) v(wl_14) v(wl_15)
compose rows_a values 0 2 4 6 8 10 12 14 3
compose rows_b values 1 3 5 7 9 11 13 15 8
let hi = @vvdd[dc]
let k = 0
while k lt length(rows_a)
  let row_a = rows_a[k]
  let row_b = rows_b[k]
  let level = hi * (floor(row_a / 1) - 2 * floor(row_a / 2))
  alter va0_src dc = $&level
  let level = hi * (floor(row_b / 1) - 2 * floor(row_b / 2))
  alter vb0_src dc = $&level
  let level = hi * (floor(row_a / 2) - 2 * floor(row_a / 4))
  alter va1_src dc = $&level
  let level = hi * (floor(row_b / 2) - 2 * floor(row_b / 4))
  alter vb1_src dc = $&level
  let level = hi * (floor(row_a / 4) - 2 * floor(row_a / 8))
  alter va2_src dc = $&level
  let level = hi * (floor(row_b / 4) - 2 * floor(row_b / 8))
  alter vb2_src dc = $&level
  let level = hi * (floor(row_a / 8) - 2 * floor(row_a / 16))
  alter va3_src dc = $&level
  let level = hi * (floor(row_b / 8) - 2 * floor(row_b / 16))
  alter vb3_src dc = $&level
  tran 5p 0.7n 0 5p
  let step = k + 1
  echo "decoder_pair $&step: row_a = $&row_a, row_b = $&row_b"
  wrdata decoder_pair$&step v(wl_en) v(vddv) v(wl_0) v(wl_1) v(wl_2) v(wl_3) v(wl_4) v(wl_5) v(wl_6) v(wl_7) v(wl_8)
  + v(wl_9) v(wl_10) v(wl_11) v(wl_12) v(wl_13) v(wl_14) v(wl_15)
  destroy all
  let k = k + 1
end
rusage all
.endc
.end
