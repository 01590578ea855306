* knotrow_domain_drivers: the switched domains' clock and clear drivers. The clock pin's first inverter runs on vdda,
* the wake switch's rail, which pd holds at 0 V: asleep a running, stopped or glitching clock moves only that
* inverter's gates (the chip's driver's charge) and nothing of the macro's supplies. One inverter in each domain then
* restores the clock there (clk_wake, clk_logic), and a buffer on vddl drives the gated part's clear from wake_done.
.subckt knotrow_domain_drivers clk wake_done clk_wake clk_logic gated_rst_n vdda vddl vss
* input inverter: about 3 fF on the chip's clock; drives the two clock drivers' gates (about 12 fF) with edges near
* 0.1 ns at tt
Xin_p clk_nb clk vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xin_n clk_nb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* the wake part's clock: its 5 flops' CLK pins (2.8 fF each) and 5 fF of wire, about 20 fF
Xwake_p clk_wake clk_nb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xwake_n clk_wake clk_nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the gated part's clock: 72 flops' CLK pins (2.8 fF each) and their wire, about 230 fF; 4u/2u give edges near
* 0.2 ns at tt. In the routed block the flow's clock tree stands after this driver
Xlogic_p clk_logic clk_nb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=2.76u ps=5.36u
Xlogic_n clk_logic clk_nb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=1.76u ps=3.36u
* the gated part's clear: 72 RESET_B pins (5.1 fF each) and their wire, about 0.4 pF, from wake_done (a kit flop on
* vdda) through two inverters on vddl, so its charge comes from vddl's 4 pF and not from vdda's 0.35 pF. vdda is up
* within about 1 ns of pd falling and vddl ramps for 7 to 14 ns, so the clear is driven low as the gated flops power up
Xclr1_p clr_b wake_done vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xclr1_n clr_b wake_done vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xclr2_p gated_rst_n clr_b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=2.76u ps=5.36u
Xclr2_n gated_rst_n clr_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=1.76u ps=3.36u
.ends knotrow_domain_drivers
