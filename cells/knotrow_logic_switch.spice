* knotrow_logic_switch: PMOS power switch vddc -> vddl for the controller's gated part (knotrow_ctrl_gated and its
* pin cells), with a slewed gate driver and MIM decap on vddl. On the same sleep as the header, apart from it, so the
* core's vddv, droop and energy do not carry the logic's clock charge (doc/controller_split.md).
* sleep = 1: switch off (gate at vddc). The driver runs on vddc. The gated part is held cleared by gated_rst_n from
* vddc while vddl ramps and for the 3 wake cycles (15 ns at 200 MHz), which the ramp must fit inside.
* Load: 496 kit cells, 53 of them flops. Charge from vddl per clock edge at tt: about 0.31 pC at the rising and
* 0.55 pC at the falling edge from the flops' clock stages (5.9 and 10.3 fC a flop), plus the logic after them:
* sized for 1.2 pC a cycle, 0.24 mA mean at 200 MHz; benches/ctrl_smoke.sp measures 0.19 mA idle at tt.
.subckt knotrow_logic_switch sleep vddc vddl vss
* stage 1, inverts sleep; its PMOS is off while asleep, so long L keeps its leakage near 0.2 nA at ff_hot (as the
* header's driver)
Xdrv1_p sleep_b sleep vddc vddc sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xdrv1_n sleep_b sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* stage 2, drives the switch gate. PMOS: turns the switch off within about 1 ns of sleep rising; the logic is
* already cleared by then, so speed here only ends the switch's on-current sooner
Xdrv2_p sw_gate sleep_b vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* weak pull-down stack sets the turn-on slew: the Miller plateau on sw_gate holds the inrush from vddc into vddl
* (decap and cells) to 3.6 mA peak of the whole supply in ctrl_smoke (tt, the always-on clocking included), against
* about 9 mA (vddc / Ron) with the gate stepped; three minimum-L devices leak less than one long-L device (header)
Xdrv2_n1 sw_gate sleep_b slew_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdrv2_n2 slew_1 sleep_b slew_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdrv2_n3 slew_2 sleep_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* switch: L = 0.3u for the lowest Ioff x Ron of this kit (the header's reasoning: 3.1 nA.kohm per um against 11 at
* L = 0.13u). W = 34u: Ron about 127 ohm at tt, 188 at fs_hot (4.3 and 6.4 kohm.um), so the logic's 0.24 mA mean
* costs 30 to 45 mV (3 to 4 %) and Ron x C(vddl) is about 0.7 ns, well inside the 2.5 ns half cycle. At 32u the
* clocked gated part held vddl at 1.027 V (95.1 % of vddc) at fs_hot, so vddl_ramp took 15.09 ns against 15; at
* 34u it settles at 1.033 V and ramps in 13.12 ns (benches/power.sp on the drawn switch, by hand). Off, about 16.4 nA
* at ff_hot (full vddc across it), counted in controller_na: the whole macro asleep 34.5 nA clocked, its 35 nA aim
* (48u had met the ramp but leaked 23 nA: notes/power-switches-drawn.md). 17 fingers of 2u.
Xswitch vddl sw_gate vddc vddc sg13_lv_pmos w=34u l=0.3u ng=17 ad=6.84p as=6.68p pd=42.84u ps=42.68u
* decap: 4 x 1.0 pF MIM (25.8u square, 1.5 fF/um2) = 4.0 pF beside the cells' own; the 0.55 pC of a falling edge
* was estimated to dip vddl by up to 110 mV (9 %) for a few hundred ps, restored with Ron x C before the next
* edge; ctrl_smoke measures 63 mV (5.3 %) at tt. The flops have sampled by then and the paths have more than a
* half cycle of slack at ss
Xdecap_1 vddl vss cap_cmim w=25.8u l=25.8u
Xdecap_2 vddl vss cap_cmim w=25.8u l=25.8u
Xdecap_3 vddl vss cap_cmim w=25.8u l=25.8u
Xdecap_4 vddl vss cap_cmim w=25.8u l=25.8u
.ends knotrow_logic_switch
