* knotrow_wake_switch: the macro's always-on edge on vddc, hand-drawn for leakage: the wake part's own switch on pd
* (vddc -> vdda), its rail detector and clear, and the gates that turn pd and the wake part's two flops into sleep
* (header), logic_sleep (logic switch), clamp (output clamps), iso_n (the gated part's isolation) and wl_keep (the
* wordline keepers, on through the wake-up only). Each input from vdda is 0 V when that rail is off, which is its
* asleep level. Asleep every device with the supply across its gate oxide is minimum size: at ff_hot an NMOS on with
* 1.32 V on its gate draws 4.8 nA per um2 of gate (0.01 nA at 0.15/0.13 um).
.subckt knotrow_wake_switch pd rst_n awake wake_done sleep logic_sleep wl_keep clamp iso_n wake_clr_n vddc vdda vss
* pd_b = not pd. Asleep its PMOS is off: L = 0.3u for the lowest PMOS leakage (as the header's driver); 0.6u drives
* the 5.5 fF of gates after it within about 0.2 ns at ss_cold
Xpdb_p pd_b pd vddc vddc sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpdb_n pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* logic_sleep = pd, buffered: high asleep (wake switch off, discharge on, and the logic switch off, so vddl ramps
* while the synchroniser counts). Its pull-down is the off device asleep: two minimum-L NMOS in series leak about a
* third of one; 0.6u each turns the wake switch on within about 0.3 ns of pd_b at ss_cold (about 20 fF of gates)
Xswg_p logic_sleep pd_b vddc vddc sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xswg_n1 logic_sleep pd_b swg_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xswg_n2 swg_1 pd_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* wake switch: L = 0.3u, the header's optimum of Ioff x Ron; W = 6u (3 fingers of 2u): about 0.7 kohm at tt, 1.2 kohm
* at ss_cold, so vdda (0.35 pF) passes the detector's trip within about 1 ns of the switch turning on at ss_cold and
* the clear releases well inside the half cycle the datasheet gives pd before a rising edge; 2.8 nA off at ff_hot.
* The wake part draws about 15 uA clocked (5 flops and their clock inverter), 10 to 20 mV
Xswitch vdda logic_sleep vddc vddc sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.52p as=1.56p pd=5.52u ps=6.68u
* discharge: holds vdda at 0 V asleep, so each wake-up starts from a cleared wake part and the detector's input sits
* at 0 V, not at the rail's leakage balance; it carries only the switch's off current then
Xdischarge vdda logic_sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* decap on vdda: 0.1 pF MIM (8.16u square) beside the wake part's own capacitance, small so that vdda passes the
* detector's trip quickly (with 0.3 pF the clear released 1.9 ns after pd at ss_cold, too late for the rising edge
* 2.5 ns after it); a clock edge's charge of its 5 flops dips it near 0.1 V for a few hundred ps (the detector's latch
* keeps the clear released through it); the gated part's clear is buffered on vddl, not here
Xdecap vdda vss cap_cmim w=8.16u l=8.16u
* rail detector: vdda_low = 1 until vdda passes about half the supply (the wake part's flops hold and clock there,
* slowly; the synchroniser's first edge comes later); two 0.6u NMOS in series against two PMOS in series, and the NMOS
* stack is the off path asleep (vdda at 0 V). The pull-up's second PMOS opens once wake_clr_n has released: vdda_low
* then stays low until pd or rst_n clears again, so a dip of vdda cannot clear the wake part while awake. (Three
* 0.15u NMOS against 0.6u put the trip near 75 % of the supply at ss_cold, 1.2 ns after the switch opened.)
Xdet_p vdda_low vdda det_p vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdet_pl det_p wake_clr_n vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdet_n1 vdda_low vdda det_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdet_n2 det_1 vdda vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rst_b = not rst_n; off PMOS at L = 0.3u while rst_n is high
Xrstb_p rst_b rst_n vddc vddc sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xrstb_n rst_b rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* wake_clr_n = NOR3(pd, vdda_low, rst_b): the wake part's asynchronous clear, released only with pd low, vdda up and
* rst_n high. Asleep two PMOS of the stack are off; it drives five RESET_B pins (5.1 fF each) and the detector's
* latch, about 30 fF: 1.2u PMOS rise in about 0.3 ns at ss_cold. pd's PMOS at L = 0.3u: the off stack asleep leaks
* about 0.9 nA at ff_hot with all three at 0.13u
Xclr_p1 wake_clr_n pd clr_1 vddc sg13_lv_pmos w=1.2u l=0.3u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xclr_p2 clr_1 vdda_low clr_2 vddc sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xclr_p3 clr_2 rst_b vddc vddc sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xclr_n1 wake_clr_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xclr_n2 wake_clr_n vdda_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xclr_n3 wake_clr_n rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* sleep = NAND2(pd_b, awake): 1 from pd at once, and while the wake part is unpowered or cleared. Drives the two
* switch drivers' first inverters (0.6u of gate) and 3 fF of wire; asleep both NMOS are off in series
Xslp_p1 sleep pd_b vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xslp_p2 sleep awake vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xslp_n1 sleep pd_b slp_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xslp_n2 slp_1 awake vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* clamp = NAND3(pd_b, rst_n, wake_done): the 23 output clamps' gates (7 fF) and iso_n's inverter, about 15 fF with
* wire: 1 asleep, through the ramps and the wake count, and at once on pd or rst_n
Xclamp_p1 clamp pd_b vddc vddc sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xclamp_p2 clamp rst_n vddc vddc sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xclamp_p3 clamp wake_done vddc vddc sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xclamp_n1 clamp pd_b clamp_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xclamp_n2 clamp_1 rst_n clamp_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xclamp_n3 clamp_2 wake_done vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* iso_n = not clamp: the gated part's 23 isolation ANDs (about 40 fF with wire). It falls three gates after pd or two
* after rst_n, ahead of the clears through the wake part, so no output moves while the gated flops clear; the
* asleep-off PMOS at L = 0.3u
Xiso_p iso_n clamp vddc vddc sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xiso_n iso_n clamp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* wl_keep = NOR2(pd, wake_done): the decoder's 16 keepers (0.15/1 um gates, 22 fF) and 9 fF of wire, on from pd
* falling to wake_done, through both ramps; off asleep, where vddv is off and the keepers' gates would draw 0.7 nA
* each at ff_hot. At pd rising the wordlines are driven low by the decoder, whose wl_en iso_n has cleared
Xwlk_p1 wl_keep pd wlk_1 vddc sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xwlk_p2 wlk_1 wake_done vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xwlk_n1 wl_keep pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xwlk_n2 wl_keep wake_done vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends knotrow_wake_switch
