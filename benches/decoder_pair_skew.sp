* decoder_pair_skew: the rise skew between the two wordlines that wl_en raises, for all 64 opposite-parity row pairs;
* no mismatch, so what is left is the decoder's own: its drivers, its wiring's load on each row and, where the wire's
* resistance is extracted, the wl_en_v spine and the rows' distance from its feed.
* Loads: each wordline carries its row of the array as lumped devices, not the 16 extracted columns (16 x 120 devices
* more a run, six times the decoder): with no mismatch a row's load is the same on every row, so only its size sets
* the edge; the 36 access gates (16 cells and the two end dummy columns' cells, bitcell sizes) and 30.9 fF of Metal3
* (16 abutted columns and a dummy column at each end, extracted together: 30.88 fF); its 20 ohm is left out.
.param vdd=1.2
.include ../cells/knotrow_header.spice
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
* gated supply through the header, awake from the start; 1.5 pF stands in for the rest of the domain (estimate)
vsleep_src sleep_src 0 0
xdrv_sleep sleep sleep_src vbench 0 sg13g2_buf_2
xhdr sleep vdd vddv 0 knotrow_header
cdomain vddv 0 1.5p
* controller outputs: kit buffers on the controller's supply with its wires into the core (as knotrow_macro).
* Addresses and en_b are settled before wl_en (set per pair below, each run from its own operating point); wl_en's
* pulse rises at 20 ps with an 80 ps source edge, and the run ends with it high once both rows are up (0.7 ns: 0.6 ns
* at ss_cold). Its fall is benches/decoder.sp's
va0_src a0_src 0 0
va1_src a1_src 0 0
va2_src a2_src 0 0
va3_src a3_src 0 0
vb0_src b0_src 0 0
vb1_src b1_src 0 0
vb2_src b2_src 0 0
vb3_src b3_src 0 0
venb_src enb_src 0 {vdd}
vwlen_src wlen_src 0 pwl(0 0 20p 0 100p {vdd})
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
* wl_keep as the controller's always-on inv_1 makes it from wake_done, high once awake: the keepers are off
vkeep_src wake_done_src 0 {vdd}
xpin_keep wl_keep wake_done_src vbench 0 sg13g2_inv_1
cw_keep wl_keep 0 9f
xdec addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_en wl_keep
+ wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 vddv 0 knotrow_decoder
* A row of the array: each of its 18 cells' two access gates (16 columns and the two dummies), one with its channel at
* 0 V and one at vddv (the 0 and 1 sides of a cell, as in benches/decoder.sp), and the wordline's Metal3 across them
.subckt row_load wl vddv vss
xacc_0 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=18 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc_1 vddv wl vddv vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=18 ad=0.051p as=0.051p pd=0.98u ps=0.98u
cwire wl vss 30.9f
.ends row_load
xload_0 wl_0 vddv 0 row_load
xload_1 wl_1 vddv 0 row_load
xload_2 wl_2 vddv 0 row_load
xload_3 wl_3 vddv 0 row_load
xload_4 wl_4 vddv 0 row_load
xload_5 wl_5 vddv 0 row_load
xload_6 wl_6 vddv 0 row_load
xload_7 wl_7 vddv 0 row_load
xload_8 wl_8 vddv 0 row_load
xload_9 wl_9 vddv 0 row_load
xload_10 wl_10 vddv 0 row_load
xload_11 wl_11 vddv 0 row_load
xload_12 wl_12 vddv 0 row_load
xload_13 wl_13 vddv 0 row_load
xload_14 wl_14 vddv 0 row_load
xload_15 wl_15 vddv 0 row_load
* every run's operating point failed Newton's first 100 iterations (high-impedance stack nodes) before gmin stepping:
* straight to gmin stepping, 137 iterations in place of 238
.options noopiter
.control
set num_threads=1
* One run a pair: even row 2i against odd row 2j + 1, i and j 0 to 7; port A takes the even row when i + j is even
* and the odd row when it is odd, so each port drives both parities. 10 ps step limit: a 0.5 fF load added to one
* row gave it 0.254 ps at 2 ps and reltol 1e-4, 0.246 ps at 10 ps and 1e-3, at 0.52 times the iterations.
* benches/skew_measure.py reads each run's wordlines from pair_skewN.
set wr_singlescale
set wr_vecnames
save v(wl_en) v(vddv) v(wl_0) v(wl_1) v(wl_2) v(wl_3) v(wl_4) v(wl_5) v(wl_6) v(wl_7) v(wl_8) v(wl_9) v(wl_10)
+ v(wl_11) v(wl_12) v(wl_13) v(wl_14) v(wl_15)
let hi = @vvdd[dc]
let step = 0
let i = 0
while i lt 8
  let j = 0
  while j lt 8
    let row_a = 2 * i
    let row_b = 2 * j + 1
    if (i + j) - 2 * floor((i + j) / 2) eq 1
      let row_a = 2 * j + 1
      let row_b = 2 * i
    end
    let level = hi * (row_a - 2 * floor(row_a / 2))
    alter va0_src dc = $&level
    let level = hi * (row_b - 2 * floor(row_b / 2))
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
    tran 10p 0.7n 0 10p
    * vectors made after tran belong to its plot, which destroy removes: the count moves after it
    let n = step + 1
    echo "decoder_pair $&n: row_a = $&row_a, row_b = $&row_b"
    wrdata pair_skew$&n v(wl_en) v(vddv) v(wl_0) v(wl_1) v(wl_2) v(wl_3) v(wl_4) v(wl_5) v(wl_6) v(wl_7) v(wl_8)
    + v(wl_9) v(wl_10) v(wl_11) v(wl_12) v(wl_13) v(wl_14) v(wl_15)
    destroy all
    let step = step + 1
    let j = j + 1
  end
  let i = i + 1
end
rusage all
.endc
.end
