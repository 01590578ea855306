* knotrow_sense: StrongARM latch (NMOS inputs on bl/blb, common mode near vddv), NOR2 SR output latch, buffer.
* out = 1 when bl > blb; out holds while saen = 0. Mirror-symmetric in bl/blb.
.subckt knotrow_sense bl blb saen out vddv vss
* tail: weak on purpose. With the inputs near vddv a strong tail runs the pair at a large overdrive and
* it drops into triode as the latch fires, so the latch NMOS mismatch reached the input amplified 2x.
* saen -> out 0.64 to 0.86 ns at ss, 1.08 V, -20 C, within the 2.5 ns of saen high.
Xtail      tail     saen    vss  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* input pair: W x L = 0.2 um2, about 12 mV sigma of dVt; offset sigma 9 to 13 mV over 12 seeds at
* ss_cold, tt, ff_hot (sense_offset_sweep.sp). About 3 fF of gate on each bitline.
Xin_bl     x_bl     bl      tail vss  sg13_lv_nmos w=1.0u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xin_blb    x_blb    blb     tail vss  sg13_lv_nmos w=1.0u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* regenerative pair: set_n falls when bl > blb, reset_n when blb > bl
* latch NMOS: 0.26 um2 for matching, as their mismatch counts about as much as the pair's
* (0.6u x 0.13u with a strong tail gave 30 mV sigma of offset)
Xlatn_bl   set_n    reset_n x_bl  vss sg13_lv_nmos w=1.0u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xlatn_blb  reset_n  set_n   x_blb vss sg13_lv_nmos w=1.0u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* latch PMOS: long channel for matching; only restores the losing side, so speed matters little
Xlatp_bl   set_n    reset_n vddv vddv sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xlatp_blb  reset_n  set_n   vddv vddv sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* reset while saen = 0: outputs and input-pair drains to vddv, so no memory of the last decision
Xrst_set   set_n    saen    vddv vddv sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xrst_reset reset_n  saen    vddv vddv sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xrst_xbl   x_bl     saen    vddv vddv sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xrst_xblb  x_blb    saen    vddv vddv sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverters isolate the StrongARM outputs from the SR latch, whose input load depends on its state:
* loaded straight, the last decision shows up as a 25 mV offset. PMOS 2x for a trip point above vddv/2,
* so the winner is seen early; the loser dips only to about 0.8 V at tt and does not trip its inverter.
Xinv_set_p   set      set_n   vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xinv_set_n   set      set_n   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_reset_p reset    reset_n vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xinv_reset_n reset    reset_n vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NOR2 SR latch: q_n = nor(set, q), q = nor(reset, q_n); holds while set = reset = 0 (saen = 0)
* series PMOS at 2x the NMOS width; both set and reset high for a moment leaves the later one in charge
Xnqn_pa  nqn_mid  q      vddv    vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xnqn_pb  q_n      set    nqn_mid vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xnqn_na  q_n      set    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xnqn_nb  q_n      q      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xnq_pa   nq_mid   q_n    vddv    vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xnq_pb   q        reset  nq_mid  vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xnq_na   q        reset  vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xnq_nb   q        q_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output buffer out = !q_n = q: drives the wire to the controller and its always-on isolation AND
Xbuf_p   out      q_n    vddv vddv sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xbuf_n   out      q_n    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends
