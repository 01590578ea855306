* wordline_skew: balance point of a shorted column pair against the skew of row 8's wordline behind row 3's; nominal.
* Altered device: n.xcol.xc3.xpg_q.nsg13_lv_nmos (row 3's bl-side access device, as the schematic names it). The bench
* runs through benches/device_bench.py, which puts the netlist's own path of that device in its place.
.param vdd=1.2
.include wordline_pair_fixture.inc
.control
save v(wl_3) v(wl_8) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(vddv)
set wr_singlescale
set wr_vecnames
let hi = @vvdd[dc]
* 10 ps step limit: the balance points below moved by up to 2.3 mV at 20 and 50 ps and by under one bisection
* step at 5 and 2 ps
set limit = 10p
* Balance point d0 on row 3's access threshold (XPG_Q) at skews of -10 and +10 ps: the sign of
* s = (q3 - qb3) + (q8 - qb8) 2.5 ns into the pulse says which way the pair goes. Bracket +-150 mV, then 10
* bisection steps (0.29 mV). Every run is echoed; benches/skew_measure.py checks the bracket and takes d0.
foreach skew -10 10
  let t_rise = 3e-9 + $skew * 1e-12
  let t_top = t_rise + 100e-12
  let t_fall = t_rise + 7.5e-9
  let t_low = t_fall + 100e-12
  alter @vrow8_src[pwl] = [ 0 0 $&t_rise 0 $&t_top $&hi $&t_fall $&hi $&t_low 0 ]
  set lo = -0.15
  set hi_d = 0.15
  set s_lo = 0
  let step = 0
  while step lt 12
    if step eq 0
      let d = $lo
    else
      if step eq 1
        let d = $hi_d
      else
        let d = ($lo + $hi_d) / 2
      end
    end
    alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto=$&d
    tran 50p 5.5n 0 $limit
    let split = v(xcol.xc3.q) - v(xcol.xc3.qb) + v(xcol.xc8.q) - v(xcol.xc8.qb)
    let s = split[length(split) - 1]
    echo "search skew_ps = $skew step = $&step d_v = $&d s_v = $&s"
    if step eq 0
      set s_lo = "$&s"
    else
      if step gt 1
        if s * $s_lo gt 0
          set lo = "$&d"
        else
          set hi_d = "$&d"
        end
      end
    end
    destroy all
    let step = step + 1
  end
end
alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto=0
* The wordlines at every set skew, for the skew measured at half supply
set runs = 0
foreach skew -10 -5 -2 0 2 5 10
  let t_rise = 3e-9 + $skew * 1e-12
  let t_top = t_rise + 100e-12
  let t_fall = t_rise + 7.5e-9
  let t_low = t_fall + 100e-12
  alter @vrow8_src[pwl] = [ 0 0 $&t_rise 0 $&t_top $&hi $&t_fall $&hi $&t_low 0 ]
  tran 50p 3.3n 0 $limit
  let runs = $runs + 1
  set runs = "$&runs"
  echo "edges skew_ps = $skew file = wordline_edges$runs"
  wrdata wordline_edges$runs v(wl_3) v(wl_8) v(vddv)
  destroy all
end
rusage all
.endc
.end
