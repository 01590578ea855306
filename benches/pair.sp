* pair: two cells of one column shorted through floating bitlines from complementary data (finding A2).
* The complementary state must not hold: the pair resolves to equal rows within the 7.5 ns wordline pulse of a short.
.param vdd=1.2
vsup vddv 0 {vdd}
* both wordlines from one kit driver, as the decoder does; edge set by the driver itself
vstim wlin 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 8.0n 0 8.05n {vdd})
rsrc wlin wlin_r 1k
xwldrv wl wlin_r vddv 0 sg13g2_inv_8
xa bl blb wl vddv 0 knotrow_bitcell
xb bl blb wl vddv 0 knotrow_bitcell
* the other 14 cells of the column load the bitlines with their access drains
xidle0 bl blb 0 vddv 0 knotrow_bitcell
xidle1 bl blb 0 vddv 0 knotrow_bitcell
xidle2 bl blb 0 vddv 0 knotrow_bitcell
xidle3 bl blb 0 vddv 0 knotrow_bitcell
xidle4 bl blb 0 vddv 0 knotrow_bitcell
xidle5 bl blb 0 vddv 0 knotrow_bitcell
xidle6 bl blb 0 vddv 0 knotrow_bitcell
xidle7 bl blb 0 vddv 0 knotrow_bitcell
xidle8 bl blb 0 vddv 0 knotrow_bitcell
xidle9 bl blb 0 vddv 0 knotrow_bitcell
xidle10 bl blb 0 vddv 0 knotrow_bitcell
xidle11 bl blb 0 vddv 0 knotrow_bitcell
xidle12 bl blb 0 vddv 0 knotrow_bitcell
xidle13 bl blb 0 vddv 0 knotrow_bitcell
* estimated bitline wire, as in knotrow_column
cwbl bl 0 9f
cwblb blb 0 9f
* 16 x 2 access gates on the wordline, as in the array
cwl wl 0 12f
.ic v(xa.q)={vdd} v(xa.qb)=0 v(xb.q)=0 v(xb.qb)={vdd} v(bl)={vdd} v(blb)={vdd} v(wl)=0
.tran 10p 11n uic
.control
run
let da = abs(v(xa.q) - v(xa.qb))
let db = abs(v(xb.q) - v(xb.qb))
meas tran wl_rise when v(wl)=0.6 rise=1
meas tran wl_fall when v(wl)=0.6 fall=1
meas tran ta when da=0.8 rise=last
meas tran tb when db=0.8 rise=last
meas tran qa_end find v(xa.q) at=10.9n
meas tran qb_end find v(xb.q) at=10.9n
meas tran qba_end find v(xa.qb) at=10.9n
let unequal = abs(qa_end - qb_end) gt 0.5
let split = abs(qa_end - qba_end)
let resolve = (max(ta, tb) - wl_rise) * 1e9
let margin = (wl_fall - max(ta, tb)) * 1e9
echo "pair_unequal = $&unequal"
echo "pair_split_v = $&split"
echo "pair_resolve_ns = $&resolve"
echo "pair_margin_ns = $&margin"
echo "pair_q_end_v = $&qa_end"
.endc
.end
