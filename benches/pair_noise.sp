* pair_noise: the shorted pair's balance point and decision transients at one condition (the first of pair_noise's two decks)
*
* The pair of benches/pair_fixture.inc (nominal devices, the drawn column, the controller's short timing) at the supply
* PAIR_VDD and temperature PAIR_TEMP, which benches/device_bench.py puts in (golden 1.2 V 27 C, cold_low 1.08 V -20 C,
* hot_high 1.32 V 85 C, typical process). pair_search.inc finds the balance point d0 as the delvto of row 3's bl-side
* access device XPG_Q (as pair_balanced does), then again with row 3's q-side pull-down XPD_Q at +1 mV: the shift of
* the balance point over 1 mV is the ratio that refers a threshold of XPD_Q (the device pair_noise_op.sp refers the
* noise to) to one of XPG_Q. Then two decision transients, which benches/pair_noise_measure.py reads:
*   run 1: XPG_Q at d0 + 1 mV: the window (wordline 50 % until the split leaves the balanced run's by 10 mV);
*   run 2: XPG_Q at d0, the balanced run.
* 1 mV is of the order of the noise that pair_noise estimates (a column that close to balance is one that noise can
* flip); the window shortens by tau ln 10 for a column ten times further from balance.
* Altered devices: n.xcol.xc3.xpg_q.nsg13_lv_nmos and n.xcol.xc3.xpd_q.nsg13_lv_nmos, as the schematic names them;
* device_bench.py puts the netlist's own paths in their place.
.param vdd=1.2
.include pair_fixture.inc
.control
save v(wl_3) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(vddv)
alterparam vdd = PAIR_VDD
reset
option temp = PAIR_TEMP
.include pair_search.inc
let d0 = (const.lo + const.hi) / 2
* the balance point again with XPD_Q 1 mV up (the second pair_balance_mv)
alter n.xcol.xc3.xpd_q.nsg13_lv_nmos delvto = 1e-3
.include pair_search.inc
alter n.xcol.xc3.xpd_q.nsg13_lv_nmos delvto = 0
set wr_singlescale
set wr_vecnames
foreach run 1 2
  if $run eq 1
    alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto = const.d0 + 1e-3
  else
    alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto = const.d0
  end
  tran 20p 10n
  wrdata pair_noise_run$run v(wl_3) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(vddv)
  destroy all
end
rusage all
.endc
.end
