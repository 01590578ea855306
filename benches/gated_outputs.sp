gated_outputs: the array's controls at the core's inputs through both ramps of the controller's gated rail
* The controller as transistors (knotrow_ctrl: its hand-drawn edge on vddc, the wake part on vdda, the gated part on
* vddl from knotrow_logic_switch), the output clamps, the header, the decoder with its wordline loads and the core's
* control input stages on vddv. Wake-up: pd falls at 12.5 ns (vdda and vddl ramp), sleep at the second rising edge
* after the wake part's clear releases, wake_done (iso_n) at the third after that; pd rises at 37.5 ns and the rails
* decay. The clock stops at 45 ns. 20 kohm bleeds on vddl and vddv make the decays take about
* 100 ns instead of the microseconds (ff_hot) to milliseconds (ss_cold) that leakage alone takes: the levels the
* controls reach depend on the rails' voltage, not on how fast they pass through it.
.param vdd=1.2
.include ../cells/knotrow_logic_switch.spice
vvdd  vdd  0 {vdd}
vvddc vddc 0 {vdd}
vbench vbench 0 {vdd}

* chip-side drivers: kit buffers on the bench supply, real edges; every challenge input and sa_out low
v_rst_n_src rst_n_src 0 pwl(0 0 2.5n 0 2.55n {vdd})
v_pd_src pd_src 0 pwl(0 {vdd} 12.5n {vdd} 12.55n 0 37.5n 0 37.55n {vdd})
v_clk_src clk_src 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n 9)
v_lo_src lo_src 0 0
xdrv_rst_n rst_n rst_n_src vbench 0 sg13g2_buf_2
xdrv_pd pd pd_src vbench 0 sg13g2_buf_2
xdrv_clk clk clk_src vbench 0 sg13g2_buf_8
xdrv_lo lo lo_src vbench 0 sg13g2_buf_8

xctrl clk rst_n pd lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ resp_0 resp_1 resp_2 resp_3 resp_4 resp_5 resp_6 resp_7 resp_8 resp_9 resp_10 resp_11 resp_12 resp_13 resp_14 resp_15
+ valid ready sleep logic_sleep preb eqb wl_en wen wd saen
+ addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep clamp vddc vdda vddl 0 knotrow_ctrl
xlsw logic_sleep vddc vddl 0 knotrow_logic_switch
xhdr sleep vdd vddv 0 knotrow_header
rbleed_vddl vddl 0 20k
rbleed_vddv vddv 0 20k
* the array's charge at wake-up (bitlines, cells, sense nodes: 2.25 pJ from 0 V, about 1.6 pF at 1.2 V)
carray vddv 0 1.6p

* chip-side loads on the chip-facing outputs
xl_ready ready_l ready vbench 0 sg13g2_buf_1
xl_valid valid_l valid vbench 0 sg13g2_buf_1
.subckt chip_load in vbench
xl l in vbench 0 sg13g2_buf_1
.ends chip_load
xl_r0 resp_0 vbench chip_load
xl_r1 resp_1 vbench chip_load
xl_r2 resp_2 vbench chip_load
xl_r3 resp_3 vbench chip_load
xl_r4 resp_4 vbench chip_load
xl_r5 resp_5 vbench chip_load
xl_r6 resp_6 vbench chip_load
xl_r7 resp_7 vbench chip_load
xl_r8 resp_8 vbench chip_load
xl_r9 resp_9 vbench chip_load
xl_r10 resp_10 vbench chip_load
xl_r11 resp_11 vbench chip_load
xl_r12 resp_12 vbench chip_load
xl_r13 resp_13 vbench chip_load
xl_r14 resp_14 vbench chip_load
xl_r15 resp_15 vbench chip_load

* the controller's wires into the core (as in knotrow_macro)
cw_sleep sleep 0 3f
cw_preb preb 0 6f
cw_eqb eqb 0 6f
cw_wen wen 0 6f
cw_wd wd 0 6f
cw_saen saen 0 6f
cw_wl_en wl_en 0 6f
cw_en_b en_b 0 6f
cw_a0 addr_a_0 0 6f
cw_a1 addr_a_1 0 6f
cw_a2 addr_a_2 0 6f
cw_a3 addr_a_3 0 6f
cw_b0 addr_b_0 0 6f
cw_b1 addr_b_1 0 6f
cw_b2 addr_b_2 0 6f
cw_b3 addr_b_3 0 6f
cw_wl_keep wl_keep 0 9f
cw_logic_sleep logic_sleep 0 3f

* the core's input stages as cells/knotrow_core.spice has them, into the array's control nets (50 to 115 fF each,
* the drawn column's Metal3 across 16 columns and its gates: estimates)
xbpre preb_d preb vddv 0 sg13g2_buf_4
xbeq eqb_d eqb vddv 0 sg13g2_buf_1
xbwen wen_d wen vddv 0 sg13g2_buf_1
xbwd wd_d wd vddv 0 sg13g2_buf_2
xbwdb wdb_d wd vddv 0 sg13g2_inv_2
xtsae saen wl_en preb eqb saen_timed vddv 0 knotrow_sense_timer
xbsae saen_d saen_timed vddv 0 sg13g2_buf_8
cl_preb preb_d 0 115f
cl_eqb eqb_d 0 60f
cl_wen wen_d 0 60f
cl_wd wd_d 0 50f
cl_wdb wdb_d 0 50f
cl_saen saen_d 0 80f

xdec addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_en wl_keep
+ wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 vddv 0 knotrow_decoder
* a wordline's load: 18 cells' two access gates (16 columns and the two dummy columns; the 0 side's channel at 0 V,
* the 1 side's at vddv) and 30.9 fF of wire, the drawn array's extraction
.subckt wl_load wl vddv vss
xacc_0 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=18 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xacc_1 vddv wl vddv vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=18 ad=0.051p as=0.051p pd=0.98u ps=0.98u
cwire wl vss 30.9f
.ends wl_load
xwl0 wl_0 vddv 0 wl_load
xwl1 wl_1 vddv 0 wl_load
xwl2 wl_2 vddv 0 wl_load
xwl3 wl_3 vddv 0 wl_load
xwl4 wl_4 vddv 0 wl_load
xwl5 wl_5 vddv 0 wl_load
xwl6 wl_6 vddv 0 wl_load
xwl7 wl_7 vddv 0 wl_load
xwl8 wl_8 vddv 0 wl_load
xwl9 wl_9 vddv 0 wl_load
xwl10 wl_10 vddv 0 wl_load
xwl11 wl_11 vddv 0 wl_load
xwl12 wl_12 vddv 0 wl_load
xwl13 wl_13 vddv 0 wl_load
xwl14 wl_14 vddv 0 wl_load
xwl15 wl_15 vddv 0 wl_load

.ic v(vddl)=0 v(vddv)=0
* the output clamps on clamp, as in knotrow_macro
xclamp clamp resp_0 resp_1 resp_2 resp_3 resp_4 resp_5 resp_6 resp_7 resp_8 resp_9 resp_10 resp_11 resp_12 resp_13
+ resp_14 resp_15 valid ready preb eqb wl_en wen saen 0 knotrow_iso_clamps
cw_clamp clamp 0 12f
.control
save vddc vddl vddv sleep wl_keep clamp preb eqb wl_en wen saen wd wl_0 wl_15
tran 100p 600n 0 1n
rusage all
wrdata gated_outputs.txt v(vddl) v(vddv) v(sleep) v(wl_keep) v(preb) v(wl_en) v(wen) v(saen) v(wl_0)
let half = v(vddc)[0] / 2
meas tran t_sleep when v(sleep)=$&half fall=1
meas tran t_awake when v(wl_keep)=$&half fall=1
meas tran t_pd when v(sleep)=$&half rise=1
meas tran vddl_awake find v(vddl) at=$&t_awake
meas tran vddv_awake find v(vddv) at=$&t_awake
meas tran vddl_end find v(vddl) at=600n
meas tran vddv_end find v(vddv) at=600n
* wake-up: from the start (both rails at 0 V) to wake_done; sleep entry: from pd to the end
meas tran ramp_preb max v(preb) from=0 to=$&t_awake
meas tran ramp_eqb max v(eqb) from=0 to=$&t_awake
meas tran ramp_wl_en max v(wl_en) from=0 to=$&t_awake
meas tran ramp_wen max v(wen) from=0 to=$&t_awake
meas tran ramp_saen max v(saen) from=0 to=$&t_awake
meas tran ramp_wl_0 max v(wl_0) from=0 to=$&t_awake
meas tran ramp_wl_15 max v(wl_15) from=0 to=$&t_awake
meas tran decay_preb max v(preb) from=$&t_pd to=600n
meas tran decay_eqb max v(eqb) from=$&t_pd to=600n
meas tran decay_wl_en max v(wl_en) from=$&t_pd to=600n
meas tran decay_wen max v(wen) from=$&t_pd to=600n
meas tran decay_saen max v(saen) from=$&t_pd to=600n
meas tran decay_wl_0 max v(wl_0) from=$&t_pd to=600n
meas tran decay_wl_15 max v(wl_15) from=$&t_pd to=600n
let t_decay_from = t_pd + 1e-9
* wl_keep falls at wake_done (t_awake); the output clamps are on again from pd on
meas tran clamp_decay_min_v min v(clamp) from=$&t_decay_from to=600n
let wake_ns = (t_awake - t_sleep) * 1e9
* the highest of each set: max(a, b) = (a + b + |a - b|) / 2
let m1 = (ramp_preb + ramp_eqb + abs(ramp_preb - ramp_eqb)) / 2
let m2 = (ramp_wl_en + ramp_wen + abs(ramp_wl_en - ramp_wen)) / 2
let m3 = (m1 + m2 + abs(m1 - m2)) / 2
let controls_ramp_max_v = (m3 + ramp_saen + abs(m3 - ramp_saen)) / 2
let m1 = (decay_preb + decay_eqb + abs(decay_preb - decay_eqb)) / 2
let m2 = (decay_wl_en + decay_wen + abs(decay_wl_en - decay_wen)) / 2
let m3 = (m1 + m2 + abs(m1 - m2)) / 2
let controls_decay_max_v = (m3 + decay_saen + abs(m3 - decay_saen)) / 2
let wordline_ramp_max_v = (ramp_wl_0 + ramp_wl_15 + abs(ramp_wl_0 - ramp_wl_15)) / 2
let wordline_decay_max_v = (decay_wl_0 + decay_wl_15 + abs(decay_wl_0 - decay_wl_15)) / 2
echo "wake_ns = $&wake_ns"
echo "controls_ramp_max_v = $&controls_ramp_max_v"
echo "controls_decay_max_v = $&controls_decay_max_v"
echo "wordline_ramp_max_v = $&wordline_ramp_max_v"
echo "wordline_decay_max_v = $&wordline_decay_max_v"
.endc
.end
