* pair_balanced: the shorted pair of one column with the smallest imbalance that a column may have, from the target
* miss rate; nominal devices, decoder and full column, the controller's short timing. It must resolve inside the pulse.
*
* Target: at most 1e-6 of column shorts left unresolved when the wordlines fall. A column's imbalance, referred to the
* threshold of one device, is Gaussian with sigma at least that device's own (the other eleven only add) about a fixed
* bias (write-driver state, wordline skew), so P(|imbalance| < x) <= 0.8 x / sigma. The access device XPG_Q of row 3
* (0.15/0.13 um) has sigma = 3.9 mV um / sqrt(0.0195 um2) = 27.9 mV (kit mismatch model): x = 1e-6 * 27.9 mV / 0.8
* = 35 nV. A search on that device's threshold finds the balance point d0 of this column at this corner; the pair is
* then run at d0 + x and d0 - x.
* Altered device: n.xcol.xc3.xpg_q.nsg13_lv_nmos (row 3's bl-side access device, as the schematic names it). The bench
* runs through benches/device_bench.py, which puts the netlist's own path of that device in its place.
.param vdd=1.2
* the column, above the leaf cells that signoff/knotrow.toml lists
.include ../cells/knotrow_column.spice
vsup vddv 0 {vdd}
vbench vbench 0 {vdd}
* controller phases of a short (2.5 ns half cycles): preb/eqb released at 2.5 ns, wl_en 5.0 to 12.5 ns, restore at 15 ns
vpre_src pre_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 15n {vdd} 15.05n 0)
vwlen_src wlen_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0)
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
.control
save v(wl_3) v(preb) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(vddv)
* Balance point: the sign of s = (q3 - qb3) + (q8 - qb8) at 7.5 ns, 2.5 ns into the pulse, says which way the pair
* goes. False position (Illinois) with a bisection whenever a step leaves over half the bracket; bracket +-100 mV
* (3.6 sigma); stop when it is under x / 4. A stop on |s| under 1 uV ended the search at ss_cold on the drawn
* column with the bracket still 61 uV wide (notes/pair-balanced-precision.md).
* The bracket and the step live in the constants plot: a vector there keeps its full precision across the
* transients, where a variable set from $& keeps 6 digits (10 nV at a balance point near 4 mV, over the 8.75 nV stop).
setplot const
let lo = -0.1
let hi = 0.1
let s_lo = 0
let s_hi = 0
let x = 0
set kept = 0
set bisect = 0
set step = 0
set found = 0
repeat 60
  let imbalance = 35e-9
  let step = $step
  if step eq 0
    let const.x = const.lo
  else
    if step eq 1
      let const.x = const.hi
    else
      if abs(const.hi - const.lo) lt imbalance / 4
        set found = 1
        break
      end
      if $bisect eq 1
        let const.x = (const.lo + const.hi) / 2
      else
        let const.x = const.hi - const.s_hi * (const.hi - const.lo) / (const.s_hi - const.s_lo)
      end
    end
  end
  alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto = const.x
  tran 50p 7.5n
  meas tran qa find v(xcol.xc3.q) at=7.5n
  meas tran qba find v(xcol.xc3.qb) at=7.5n
  meas tran qb find v(xcol.xc8.q) at=7.5n
  meas tran qbb find v(xcol.xc8.qb) at=7.5n
  let s = qa - qba + qb - qbb
  let d_now = const.x
  echo "search $&step: d = $&d_now V, s = $&s V"
  if step eq 0
    let const.s_lo = s
  else
    if step eq 1
      let const.s_hi = s
      if const.s_lo * s ge 0
        break
      end
    else
      let width = const.hi - const.lo
      if s * const.s_hi gt 0
        let const.hi = const.x
        let const.s_hi = s
        if $kept eq 1
          let const.s_lo = const.s_lo / 2
        end
        set kept = 1
        let left = const.x - const.lo
      else
        let const.lo = const.x
        let const.s_lo = s
        if $kept eq -1
          let const.s_hi = const.s_hi / 2
        end
        set kept = -1
        let left = const.hi - const.x
      end
      let slow = left gt width / 2
      set bisect = "$&slow"
    end
  end
  let next = step + 1
  set step = "$&next"
  destroy all
end
let balance = (const.lo + const.hi) / 2 * 1e3
let found = $found
echo "pair_balanced_found = $&found"
echo "pair_balance_mv = $&balance"
* The pair at d0 + x (run 1), d0 - x (run 2) and d0 + 1000 x (run 3, for the regeneration time constant);
* benches/pair_measure.py reads the waveforms.
set wr_singlescale
set wr_vecnames
set runs = 0
foreach scale 1 -1 1000
  let const.x = (const.lo + const.hi) / 2 + $scale * 35e-9
  alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto = const.x
  tran 50p 17n
  let runs = $runs + 1
  set runs = "$&runs"
  wrdata pair_run$runs v(wl_3) v(preb) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(vddv)
  destroy all
end
rusage all
.endc
.end
