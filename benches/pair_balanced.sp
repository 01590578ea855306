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
.include pair_fixture.inc
.control
save v(wl_3) v(preb) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(vddv)
.include pair_search.inc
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
