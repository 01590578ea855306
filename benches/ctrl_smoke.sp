knotrow_ctrl smoke bench: reset, pd falling, sleep falls and ready rises WAKE_CYCLES (3) later
* Synthesised controller as kit standard cells at tt, 1.2 V, 27 C; clk 200 MHz, rst_n and pd through
* 1 k with 50 ps edges. rst_n rises at 2.5 ns, pd falls mid-cycle at 12.5 ns: sleep falls at the
* second rising edge after it (20 ns), ready at the third after that (35 ns). Challenge inputs low.
* The gated part runs on vddl from knotrow_logic_switch on logic_sleep (pd, buffered): its ramp, its dips at the
* clock edges once the gated flops run (from 35 ns), and the mean current through the switch.
.param vdd=1.2 tedge=50p tclk=5n
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/ctrl/knotrow_ctrl.spice
.include ../cells/knotrow_logic_switch.spice
.include ../cells/knotrow_wake_switch.spice
.include ../cells/knotrow_clock_input.spice
.options method=gear reltol=1e-4

vsupply vdd 0 dc {vdd}

vclk clk_src 0 pulse(0 {vdd} {tclk-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_src 0 pwl(0 0 2.5n 0 {2.5n+tedge} {vdd})
vpd pd_src 0 pwl(0 {vdd} 12.5n {vdd} {12.5n+tedge} 0)
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rpd pd_src pd 1k

xdut clk rst_n pd 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ resp_0 resp_1 resp_2 resp_3 resp_4 resp_5 resp_6 resp_7
+ resp_8 resp_9 resp_10 resp_11 resp_12 resp_13 resp_14 resp_15
+ valid ready sleep logic_sleep preb eqb wl_en wen wd saen
+ addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep clamp vdd vdda vddl 0 knotrow_ctrl
xlsw logic_sleep vdd vddl_sw 0 knotrow_logic_switch
* the switch's output current into the gated part: a 0 V meter between the switch and its load
vmeter vddl_sw vddl 0

* next stage on the flags (vdd) and the controls (on vddl, standing in for the core's gated inputs): one kit
* inverter input each; wl_keep into the decoder's 16 keeper gates (0.15u / 1u each)
xl_ready ready_l ready vdd 0 sg13g2_inv_1
xl_valid valid_l valid vdd 0 sg13g2_inv_1
xl_sleep sleep_l sleep vdd 0 sg13g2_inv_4
xl_preb preb_l preb vddl 0 sg13g2_inv_4
xl_eqb eqb_l eqb vddl 0 sg13g2_inv_4
xl_wl_en wl_en_l wl_en vddl 0 sg13g2_inv_4
xl_wen wen_l wen vddl 0 sg13g2_inv_4
xl_wd wd_l wd vddl 0 sg13g2_inv_4
xl_saen saen_l saen vddl 0 sg13g2_inv_4
xl_en_b en_b_l en_b vddl 0 sg13g2_inv_1
xl_keep 0 wl_keep 0 0 sg13_lv_nmos w=0.15u l=1u ng=1 m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xl_a0 a0_l addr_a_0 vddl 0 sg13g2_inv_1
xl_a1 a1_l addr_a_1 vddl 0 sg13g2_inv_1
xl_a2 a2_l addr_a_2 vddl 0 sg13g2_inv_1
xl_a3 a3_l addr_a_3 vddl 0 sg13g2_inv_1
xl_b0 b0_l addr_b_0 vddl 0 sg13g2_inv_1
xl_b1 b1_l addr_b_1 vddl 0 sg13g2_inv_1
xl_b2 b2_l addr_b_2 vddl 0 sg13g2_inv_1
xl_b3 b3_l addr_b_3 vddl 0 sg13g2_inv_1

.control
save clk pd sleep ready valid preb wl_en saen vddl vsupply#branch vmeter#branch
tran 10p 80n 0 50p
meas tran sleep_fall when v(sleep)=0.6 fall=1
meas tran ready_rise when v(ready)=0.6 rise=1
meas tran edge_sleep when v(clk)=0.6 rise=4
meas tran edge_ready when v(clk)=0.6 rise=7
meas tran wl_max max v(wl_en) from=0 to=40n
meas tran preb_max max v(preb) from=0 to=40n
meas tran i_idle avg vsupply#branch from=65n to=80n
meas tran vddl95 when v(vddl)=1.14 rise=1
meas tran vddl_min min v(vddl) from=37.5n to=80n
meas tran vddl_mean avg v(vddl) from=65n to=80n
meas tran i_gated avg vmeter#branch from=65n to=80n
meas tran i_peak min vsupply#branch from=20n to=40n
let ready_ns = ready_rise * 1e9
let sleep_ns = sleep_fall * 1e9
let ready_cycles = (ready_rise - sleep_fall) / 5n
let sleep_delay_ps = (sleep_fall - edge_sleep) * 1e12
let ready_delay_ps = (ready_rise - edge_ready) * 1e12
let idle_ua = -i_idle * 1e6
let vddl_ramp_ns = (vddl95 - sleep_fall) * 1e9
let vddl_dip_mv = (1.2 - vddl_min) * 1e3
let vddl_drop_mv = (1.2 - vddl_mean) * 1e3
let gated_ua = i_gated * 1e6
let inrush_ma = -i_peak * 1e3
echo "sleep_ns = $&sleep_ns"
echo "ready_ns = $&ready_ns"
echo "ready_cycles = $&ready_cycles"
echo "sleep_delay_ps = $&sleep_delay_ps"
echo "ready_delay_ps = $&ready_delay_ps"
echo "wl_en_max_v = $&wl_max"
echo "preb_max_v = $&preb_max"
echo "idle_supply_ua = $&idle_ua"
echo "vddl_ramp_ns = $&vddl_ramp_ns"
echo "vddl_dip_mv = $&vddl_dip_mv"
echo "vddl_mean_drop_mv = $&vddl_drop_mv"
echo "gated_mean_ua = $&gated_ua"
echo "wake_inrush_peak_ma = $&inrush_ma"
rusage trantime
rusage traniter
rusage tranpoints
.endc
.end
