* Test case for the drawn isolation clamp unit (layout/knotrow_edge.tcl): the schematic that LVS matches one unit
* (knotrow_iso_clamp) and the test row of 18 abutted units (knotrow_iso_clamp_row18) against. The macro's clamps are
* cells/knotrow_iso_clamps.spice; each of its devices is one unit here.
.subckt knotrow_iso_clamp out keep vss
* 0.15/0.13 um, as each device of cells/knotrow_iso_clamps.spice
Xclamp out keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends knotrow_iso_clamp

* 18 units at 1.92 um, as on the output lines response_0..15, valid, ready; keep and vss joined by abutment
.subckt knotrow_iso_clamp_row18 out_0 out_1 out_2 out_3 out_4 out_5 out_6 out_7 out_8 out_9 out_10 out_11 out_12
+ out_13 out_14 out_15 out_16 out_17 keep vss
Xu0 out_0 keep vss knotrow_iso_clamp
Xu1 out_1 keep vss knotrow_iso_clamp
Xu2 out_2 keep vss knotrow_iso_clamp
Xu3 out_3 keep vss knotrow_iso_clamp
Xu4 out_4 keep vss knotrow_iso_clamp
Xu5 out_5 keep vss knotrow_iso_clamp
Xu6 out_6 keep vss knotrow_iso_clamp
Xu7 out_7 keep vss knotrow_iso_clamp
Xu8 out_8 keep vss knotrow_iso_clamp
Xu9 out_9 keep vss knotrow_iso_clamp
Xu10 out_10 keep vss knotrow_iso_clamp
Xu11 out_11 keep vss knotrow_iso_clamp
Xu12 out_12 keep vss knotrow_iso_clamp
Xu13 out_13 keep vss knotrow_iso_clamp
Xu14 out_14 keep vss knotrow_iso_clamp
Xu15 out_15 keep vss knotrow_iso_clamp
Xu16 out_16 keep vss knotrow_iso_clamp
Xu17 out_17 keep vss knotrow_iso_clamp
.ends knotrow_iso_clamp_row18
