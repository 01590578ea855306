knotrow_decoder bench: all 16 rows from each port, two-row select, wl_en to wl delay by port, edges
* Wake through the real header (sleep falls at 1 ns) with every input at 0: no wordline may rise.
* Then ops of 7.5 ns from t0 (write timing: address, wl_en up 2.5 ns later for 2.5 ns, low 2.5 ns
* before the next address); addr_a counts the op (mod 16), addr_b = ~addr_a. Ops 0-3: en_b = 0,
* port B's four low-bit lines must hit nothing. Ops 4-19: en_b = 1, two rows; every A and B
* address, and each pair in both orders.
.param vdd=1.2
.param top=7.5n t0=20n tedge=80p
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/knotrow_decoder.spice
.include ../cells/knotrow_header.spice
.options method=gear reltol=1e-4

vddc vddc 0 dc {vdd}
vdd vdd 0 dc {vdd}
* gated supply through the header; 1.5 pF stands in for the rest of the domain (estimate)
vsleep sleep_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
xbuf_sleep sleep sleep_src vddc 0 sg13g2_inv_1
xhdr sleep vdd vddv 0 knotrow_header
cdomain vddv 0 1.5p
.ic v(vddv)=0

* controller outputs: kit buffers on the always-on supply, 80 ps source edges
va0 a0_src 0 pulse(0 {vdd} {t0+1*top} {tedge} {tedge} {1*top-tedge} {2*top})
va1 a1_src 0 pulse(0 {vdd} {t0+2*top} {tedge} {tedge} {2*top-tedge} {4*top})
va2 a2_src 0 pulse(0 {vdd} {t0+4*top} {tedge} {tedge} {4*top-tedge} {8*top})
va3 a3_src 0 pulse(0 {vdd} {t0+8*top} {tedge} {tedge} {8*top-tedge} {16*top})
vb0 b0_src 0 pulse({vdd} 0 {t0+1*top} {tedge} {tedge} {1*top-tedge} {2*top})
vb1 b1_src 0 pulse({vdd} 0 {t0+2*top} {tedge} {tedge} {2*top-tedge} {4*top})
vb2 b2_src 0 pulse({vdd} 0 {t0+4*top} {tedge} {tedge} {4*top-tedge} {8*top})
vb3 b3_src 0 pulse({vdd} 0 {t0+8*top} {tedge} {tedge} {8*top-tedge} {16*top})
venb enb_src 0 pwl(0 0 {t0+4*top} 0 {t0+4*top+tedge} {vdd})
vwlen wlen_src 0 pulse(0 {vdd} {t0+2.5n} {tedge} {tedge} {2.5n-tedge} {top})
xbuf_a0 addr_a_0 a0_src vddc 0 sg13g2_buf_1
xbuf_a1 addr_a_1 a1_src vddc 0 sg13g2_buf_1
xbuf_a2 addr_a_2 a2_src vddc 0 sg13g2_buf_1
xbuf_a3 addr_a_3 a3_src vddc 0 sg13g2_buf_1
xbuf_b0 addr_b_0 b0_src vddc 0 sg13g2_buf_1
xbuf_b1 addr_b_1 b1_src vddc 0 sg13g2_buf_1
xbuf_b2 addr_b_2 b2_src vddc 0 sg13g2_buf_1
xbuf_b3 addr_b_3 b3_src vddc 0 sg13g2_buf_1
xbuf_enb en_b enb_src vddc 0 sg13g2_buf_1
xbuf_wlen wl_en wlen_src vddc 0 sg13g2_buf_1
* the keepers' enable, as the controller makes it: wl_keep = ~wake_done, wake_done rising at the wake count's end
* (15 ns after sleep falls)
vkeep wake_done_src 0 pwl(0 0 16n 0 {16n+tedge} {vdd})
xbuf_keep wl_keep wake_done_src vddc 0 sg13g2_inv_1

xdut addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_en wl_keep
+ wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15
+ vddv 0 knotrow_decoder

* wordline load: 16 cells x 2 access gates (W=0.15u L=0.13u). The 0 side of each cell is taken
* with its channel at 0 V (full gate load), the 1 side at vddv; m=16 is fine, loads need no
* mismatch.
* Wire: 16 x 1.75 fF, the wordline of the drawn column's extraction.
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

.save v(wl_en) v(vddv) i(vdd) v(wl_0) v(wl_1) v(wl_2) v(wl_3) v(wl_4) v(wl_5) v(wl_6) v(wl_7)
+ v(wl_8) v(wl_9) v(wl_10) v(wl_11) v(wl_12) v(wl_13) v(wl_14) v(wl_15)

.tran 50p 170n

.control
* times below follow top = 7.5 ns and t0 = 20 ns
run
let vref = vecmax(v(vddv))
let v_half = 0.5*vref
let v_10 = 0.1*vref
let v_90 = 0.9*vref
* Row 5 and row 10: op 5 is (a, b) = (5, 10), op 10 is (10, 5); wl_en rise N is op N-1.
meas tran t_en_5 when v(wl_en)=$&v_half rise=6
meas tran t_en_10 when v(wl_en)=$&v_half rise=11
meas tran t_en_fall_5 when v(wl_en)=$&v_half fall=6
meas tran t_en_fall_10 when v(wl_en)=$&v_half fall=11
meas tran t_r5_5 when v(wl_5)=$&v_half rise=1
meas tran t_r5_10 when v(wl_5)=$&v_half rise=2
meas tran t_r10_5 when v(wl_10)=$&v_half rise=1
meas tran t_r10_10 when v(wl_10)=$&v_half rise=2
meas tran t_f5_5 when v(wl_5)=$&v_half fall=1
meas tran t_f5_10 when v(wl_5)=$&v_half fall=2
meas tran t_f10_5 when v(wl_10)=$&v_half fall=1
meas tran t_f10_10 when v(wl_10)=$&v_half fall=2
* edges of wl_5 with two rows up (op 5), 10-90 %; after t0, past the wake blip
meas tran t_wl_rise trig v(wl_5) val=$&v_10 td=20n rise=1 targ v(wl_5) val=$&v_90 td=20n rise=1
meas tran t_wl_fall trig v(wl_5) val=$&v_90 td=20n fall=1 targ v(wl_5) val=$&v_10 td=20n fall=1
* charge from vdd for the two-row op 5: predecode, wl_en buffer, two drivers and wordlines
meas tran q_op5 integ i(vdd) from=57.5n to=65n
let row5_port_a_rise_ps = (t_r5_5 - t_en_5)*1e12
let row5_port_b_rise_ps = (t_r5_10 - t_en_10)*1e12
let row10_port_a_rise_ps = (t_r10_10 - t_en_10)*1e12
let row10_port_b_rise_ps = (t_r10_5 - t_en_5)*1e12
let row5_port_a_fall_ps = (t_f5_5 - t_en_fall_5)*1e12
let row5_port_b_fall_ps = (t_f5_10 - t_en_fall_10)*1e12
let row10_port_a_fall_ps = (t_f10_10 - t_en_fall_10)*1e12
let row10_port_b_fall_ps = (t_f10_5 - t_en_fall_5)*1e12
* port skew: the same row's delay through port B less through port A; it also holds any shift
* common to both rows between op 5 and op 10, which pair_skew_order cancels
let row5_port_skew_ps = row5_port_b_rise_ps - row5_port_a_rise_ps
let row10_port_skew_ps = row10_port_b_rise_ps - row10_port_a_rise_ps
let row5_port_skew_fall_ps = row5_port_b_fall_ps - row5_port_a_fall_ps
let row10_port_skew_fall_ps = row10_port_b_fall_ps - row10_port_a_fall_ps
* pair skew wl_10 - wl_5 in (5, 10) and in (10, 5): mismatch sets it, the order must not move it
let pair_skew_ab_ps = (t_r10_5 - t_r5_5)*1e12
let pair_skew_ba_ps = (t_r10_10 - t_r5_10)*1e12
let pair_skew_order_ps = pair_skew_ba_ps - pair_skew_ab_ps
let wl_rise_ps = t_wl_rise*1e12
let wl_fall_ps = t_wl_fall*1e12
let two_row_op_fj = -q_op5*vref*1e15
print row5_port_a_rise_ps row5_port_b_rise_ps row10_port_a_rise_ps row10_port_b_rise_ps
print row5_port_a_fall_ps row5_port_b_fall_ps row10_port_a_fall_ps row10_port_b_fall_ps
print row5_port_skew_ps row10_port_skew_ps row5_port_skew_fall_ps row10_port_skew_fall_ps
print pair_skew_ab_ps pair_skew_ba_ps pair_skew_order_ps
print wl_rise_ps wl_fall_ps two_row_op_fj

* decode and glitch check on a uniform grid: for each op and row, the window while wl_en is low
* before it (address change), while it is high, and low after it
linearize v(vddv) v(wl_0) v(wl_1) v(wl_2) v(wl_3) v(wl_4) v(wl_5) v(wl_6) v(wl_7) v(wl_8) v(wl_9) v(wl_10) v(wl_11) v(wl_12) v(wl_13) v(wl_14) v(wl_15)
* linearize opens a new plot: thresholds and grid step are taken again from it
let vref = vecmax(v(vddv))
let v_10 = 0.1*vref
let v_90 = 0.9*vref
let dt = time[1] - time[0]
let errors = 0
let checks = 0
let op = 0
while op lt 20
  let row_a = op - 16*floor(op/16)
  let row_b = 15 - row_a
  let t_start = 20e-9 + op*7.5e-9
  let i_addr = floor((t_start + 0.05e-9)/dt)
  let i_en = floor((t_start + 2.4e-9)/dt)
  let i_high = floor((t_start + 2.7e-9)/dt)
  let i_low = floor((t_start + 6.0e-9)/dt)
  let i_end = floor((t_start + 7.4e-9)/dt)
  let row = 0
  while row lt 16
    let wl = v(wl_$&row)
    let expect = (row eq row_a) | ((op ge 4) & (row eq row_b))
    let v_addr = vecmax(wl[i_addr,i_en])
    let v_high = vecmax(wl[i_high,i_low])
    let v_after = vecmax(wl[i_low,i_end])
    if v_addr gt v_10
      let errors = errors + 1
    end
    if v_after gt v_10
      let errors = errors + 1
    end
    if expect
      if v_high lt v_90
        let errors = errors + 1
      end
    else
      if v_high gt v_10
        let errors = errors + 1
      end
    end
    let checks = checks + 3
    let row = row + 1
  end
  let op = op + 1
end
* highest wordline while vddv ramps (0 to 19.5 ns)
let i_wake = floor(19.5e-9/dt)
let wake_wl_max = 0
let row = 0
while row lt 16
  let wl = v(wl_$&row)
  let wl_peak = vecmax(wl[0,i_wake])
  if wl_peak gt wake_wl_max
    let wake_wl_max = wl_peak
  end
  let row = row + 1
end
print wake_wl_max
* 20 ops x 16 rows x 3 windows = 960 checks; fewer means the loop broke
let decode_errors = errors
let decode_checks = checks
print decode_errors decode_checks
.endc
.end
