* column_sigma: the column's mismatch referred to row 3's access threshold, from each device of the shorted pair; nominal.
.param vdd=1.2
.include wordline_pair_fixture.inc
.control
save v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc8.q) v(xcol.xc8.qb)
* The balance point d0 on XPG_Q of row 3, first with every device nominal, then with each other device of the two
* cells one sigma up in threshold; the move of d0 is that device's part of the column's sigma. Threshold sigma
* from the kit (sg13g2_moslv_mismatch.lib): 3.9 mV um for NMOS and 2.2 mV um for PMOS over sqrt(W L). Zero skew,
* 10 ps step limit and the search of benches/wordline_skew.sp (bracket +-150 mV, 10 bisection steps);
* benches/skew_measure.py takes each d0 from the echoes.
set limit = 10p
let sigma_pg = 3.9e-3 / sqrt(@n.xcol.xc3.xpg_q.nsg13_lv_nmos[w] * @n.xcol.xc3.xpg_q.nsg13_lv_nmos[l] * 1e12)
let sigma_pd = 3.9e-3 / sqrt(@n.xcol.xc3.xpd_q.nsg13_lv_nmos[w] * @n.xcol.xc3.xpd_q.nsg13_lv_nmos[l] * 1e12)
let sigma_pu = 2.2e-3 / sqrt(@n.xcol.xc3.xpu_q.nsg13_lv_pmos[w] * @n.xcol.xc3.xpu_q.nsg13_lv_pmos[l] * 1e12)
echo "reference device = xc3.xpg_q sigma_v = $&sigma_pg"
* kind: 0 none (all nominal), 1 access, 2 pull-down, 3 pull-up
set devices = ( none n.xcol.xc3.xpg_qb.nsg13_lv_nmos n.xcol.xc3.xpd_q.nsg13_lv_nmos n.xcol.xc3.xpd_qb.nsg13_lv_nmos n.xcol.xc3.xpu_q.nsg13_lv_pmos n.xcol.xc3.xpu_qb.nsg13_lv_pmos n.xcol.xc8.xpg_q.nsg13_lv_nmos n.xcol.xc8.xpg_qb.nsg13_lv_nmos n.xcol.xc8.xpd_q.nsg13_lv_nmos n.xcol.xc8.xpd_qb.nsg13_lv_nmos n.xcol.xc8.xpu_q.nsg13_lv_pmos n.xcol.xc8.xpu_qb.nsg13_lv_pmos )
set kinds = ( 0 1 2 2 3 3 1 1 2 2 3 3 )
let k = 1
foreach device $devices
  set kind = $kinds[$&k]
  let sigma = ($kind eq 1) * sigma_pg + ($kind eq 2) * sigma_pd + ($kind eq 3) * sigma_pu
  if $kind gt 0
    alter $device delvto=$&sigma
  end
  echo "perturbed device = $device delta_v = $&sigma"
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
    echo "search device = $device step = $&step d_v = $&d s_v = $&s"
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
  if $kind gt 0
    alter $device delvto=0
  end
  let k = k + 1
end
rusage all
.endc
.end
