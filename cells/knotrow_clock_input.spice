* knotrow_clock_input: the macro's clock pin. Its first inverter runs on vdda, the wake switch's rail, which pd holds at
* 0 V: asleep a running, stopped or glitching clock moves only that inverter's gates (the chip's driver's charge) and
* nothing of the macro's supplies. One inverter in each domain restores the clock there: clk_wake, clk_logic.
.subckt knotrow_clock_input clk clk_wake clk_logic vdda vddl vss
* input inverter: about 3 fF on the chip's clock; drives the two clock drivers' gates (about 12 fF) with edges near
* 0.1 ns at tt
Xin_p clk_nb clk vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xin_n clk_nb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* the wake part's clock: its 5 flops' CLK pins and 5 fF of wire (about 15 fF)
Xwake_p clk_wake clk_nb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xwake_n clk_wake clk_nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the gated part's clock: 72 flops' CLK pins and their wire (about 180 fF); 4u/2u give edges near 0.15 ns at tt. In
* the routed block the flow's clock tree stands after this driver
Xlogic_p clk_logic clk_nb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=2.76u ps=5.36u
Xlogic_n clk_logic clk_nb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=1.76u ps=3.36u
.ends knotrow_clock_input
