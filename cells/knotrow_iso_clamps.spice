* knotrow_iso_clamps: an NMOS pull-down on each output of the controller's gated part that leaves the macro or enters
* the core, on keep from vddc: while vddl is off or ramping, and through the wake count, each net sits at 0 V (the
* gated part's isolation ANDs drive 0 only once vddl is up). Off (keep = 0) once the wake count ends.
.subckt knotrow_iso_clamps keep response_0 response_1 response_2 response_3 response_4 response_5 response_6 response_7
+ response_8 response_9 response_10 response_11 response_12 response_13 response_14 response_15 valid ready preb eqb
+ wl_en wen saen vss
* 0.15/0.13 um, the kit's minimum: about 20 kohm on at ss_cold, against the leakage of an unpowered and2's output stage
* and the core's inputs, and 0.01 nA of gate current each asleep at ff_hot (0.02 nA at 0.3 um); a clamp on while its
* and2 still drives 1 (a few gate delays at pd) costs a brief current, no level a receiver acts on, since iso_n has
* already lowered the and2's output
Xr0 response_0 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr1 response_1 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr2 response_2 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr3 response_3 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr4 response_4 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr5 response_5 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr6 response_6 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr7 response_7 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr8 response_8 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr9 response_9 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr10 response_10 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr11 response_11 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr12 response_12 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr13 response_13 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr14 response_14 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xr15 response_15 keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xvalid valid keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xready ready keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xpreb preb keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xeqb eqb keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xwl_en wl_en keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xwen wen keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsaen saen keep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends knotrow_iso_clamps
