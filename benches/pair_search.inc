* pair_search: the balance point of the pair (benches/pair_fixture.inc) as the delvto of row 3's bl-side access device,
* inside a .control block; leaves the bracket in const.lo and const.hi and prints pair_balanced_found and
* pair_balance_mv.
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
