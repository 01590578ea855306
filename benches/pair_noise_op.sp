* pair_noise_op: the shorted pair's metastable point at its balance and the noise there (pair_noise's second deck)
*
* The pair of benches/pair_fixture.inc at PAIR_VDD and PAIR_TEMP with row 3's XPG_Q at the balance point PAIR_D0 that
* benches/pair_noise.sp found, its sources at their dc values: the state of the decision, wordlines up and precharge
* released. The operating point wanted is the pair's metastable one (all four cell nodes and both bitlines near
* mid-rail), an unstable equilibrium that ngspice's operating point slides off, even from a .nodeset within 0.1 mV of
* it (gmin stepping takes over and lands on a stable state; notes/pair-noise.md). So q of cells 3 and 8 are pinned
* by two bench-side sources, each through a 1 MH inductor: a short at the operating point, open at every frequency of
* the noise analysis (6 GOhm at 1 kHz, against the pair's node impedances under 1 MOhm). A 2-D Newton iteration on the
* two pin voltages (finite differences, 0.1 mV steps, each step held to 20 mV) brings both pin currents to zero, which
* makes the pinned point an equilibrium of the free circuit: the metastable point. It starts from PAIR_GUESS, the four
* cell nodes' mean where the balanced decision transient comes nearest to it (from mid-rail, the first step left for
* the stable state with both q low). An inductor makes no noise, and carries none at the
* noise frequencies.
* .noise there: output the split of cell 3, v(q3, qb3); input the 0 V gate-series probe on row 3's q-side pull-down
* XPD_Q (v.xcol.vprobe_pd, equivalent to its delvto: PSP adds delvto to the flat-band voltage). XPG_Q itself carries
* no current at this point (q3 = bl), so its threshold has no first-order effect there: the ac gain from its probe is
* printed beside XPD_Q's to show it. benches/pair_noise_measure.py refers XPD_Q's threshold to XPG_Q's through the
* decision transients of pair_noise.sp. KLU breaks .noise: this deck uses the default sparse solver.
.param vdd=1.2
.include pair_fixture.inc
.option sparse
lpin3 xcol.xc3.q pin3 1e6
vpin3 pin3 0 dc {vdd / 2}
lpin8 xcol.xc8.q pin8 1e6
vpin8 pin8 0 dc {vdd / 2}
.control
alterparam vdd = PAIR_VDD
reset
option temp = PAIR_TEMP
alter n.xcol.xc3.xpg_q.nsg13_lv_nmos delvto = PAIR_D0
setplot const
let v3 = PAIR_GUESS
let v8 = PAIR_GUESS
let step = 0
let dv = 1e-4
let i3 = 0
let i8 = 0
let a11 = 0
let a12 = 0
let a21 = 0
let a22 = 0
let det = 0
repeat 10
  alter vpin3 dc = const.v3
  alter vpin8 dc = const.v8
  op
  let const.i3 = i(vpin3)
  let const.i8 = i(vpin8)
  alter vpin3 dc = const.v3 + const.dv
  op
  let const.a11 = (i(vpin3) - const.i3) / const.dv
  let const.a21 = (i(vpin8) - const.i8) / const.dv
  alter vpin3 dc = const.v3
  alter vpin8 dc = const.v8 + const.dv
  op
  let const.a12 = (i(vpin3) - const.i3) / const.dv
  let const.a22 = (i(vpin8) - const.i8) / const.dv
  let const.det = const.a11 * const.a22 - const.a12 * const.a21
  let const.step = max(abs((const.a22 * const.i3 - const.a12 * const.i8) / const.det), abs((const.a11 * const.i8 - const.a21 * const.i3) / const.det))
  let damp = 1
  if const.step gt 0.02
    let damp = 0.02 / const.step
  end
  let const.v3 = const.v3 - damp * (const.a22 * const.i3 - const.a12 * const.i8) / const.det
  let const.v8 = const.v8 - damp * (const.a11 * const.i8 - const.a21 * const.i3) / const.det
  let pi3 = const.i3
  let pi8 = const.i8
  let pv3 = const.v3
  let pv8 = const.v8
  echo "newton: i3 = $&pi3 A, i8 = $&pi8 A -> v3 = $&pv3 V, v8 = $&pv8 V"
  destroy all
end
alter vpin3 dc = const.v3
alter vpin8 dc = const.v8
op
let pin_a = max(abs(i(vpin3)), abs(i(vpin8)))
let q3 = v(xcol.xc3.q)
let qb3 = v(xcol.xc3.qb)
let q8 = v(xcol.xc8.q)
let qb8 = v(xcol.xc8.qb)
let bl = v(xcol.bl)
let blb = v(xcol.blb)
echo "pair_noise_pin_a = $&pin_a"
echo "pair_noise_node_v = $&q3 $&qb3 $&q8 $&qb8 $&bl $&blb"
* the two probes' gains to the split at 1 MHz (below the pair's pole), each with the other probe's ac at 0
alter v.xcol.vprobe_pd acmag = 1
alter v.xcol.vprobe_pg acmag = 0
ac lin 1 1e6 1e6
let gain_pd = mag(v(xcol.xc3.q) - v(xcol.xc3.qb))
echo "pair_noise_gain_pd = $&gain_pd"
alter v.xcol.vprobe_pd acmag = 0
alter v.xcol.vprobe_pg acmag = 1
ac lin 1 1e6 1e6
let gain_pg = mag(v(xcol.xc3.q) - v(xcol.xc3.qb))
echo "pair_noise_gain_pg = $&gain_pg"
alter v.xcol.vprobe_pd acmag = 1
alter v.xcol.vprobe_pg acmag = 0
noise v(xcol.xc3.q,xcol.xc3.qb) v.xcol.vprobe_pd dec 10 1e5 1e10
* the spectra are in the plot before the integrated one, which noise leaves current
setplot previous
set wr_singlescale
set wr_vecnames
wrdata pair_noise_spectrum inoise_spectrum onoise_spectrum
rusage all
.endc
.end
