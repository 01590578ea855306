* knotrow_decoder: static two-port 4-to-16 row decoder with wordline drivers, gated domain (vddv).
* sel_r = (addr_a == r) | (en_b & addr_b == r) is a static OAI22 settled before wl_en; then
* wl_r = wl_en & sel_r through one NAND2 and the driver, the same devices for either port.
.subckt knotrow_decoder addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3
+ en_b wl_en wl_keep wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15
+ vddv vss

* address complements; each output drives two predecode inputs, no speed need (2.5 ns to settle)
Xinv_a0_p addr_a_0_b addr_a_0 vddv vddv sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xinv_a0_n addr_a_0_b addr_a_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_a1_p addr_a_1_b addr_a_1 vddv vddv sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xinv_a1_n addr_a_1_b addr_a_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_a2_p addr_a_2_b addr_a_2 vddv vddv sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xinv_a2_n addr_a_2_b addr_a_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_a3_p addr_a_3_b addr_a_3 vddv vddv sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xinv_a3_n addr_a_3_b addr_a_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_b0_p addr_b_0_b addr_b_0 vddv vddv sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xinv_b0_n addr_b_0_b addr_b_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_b1_p addr_b_1_b addr_b_1 vddv vddv sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xinv_b1_n addr_b_1_b addr_b_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_b2_p addr_b_2_b addr_b_2 vddv vddv sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xinv_b2_n addr_b_2_b addr_b_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xinv_b3_p addr_b_3_b addr_b_3 vddv vddv sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xinv_b3_n addr_b_3_b addr_b_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* predecode, active low: pa_lo_b_i = !(addr_a[1:0] == i), pa_hi_b_j = !(addr_a[3:2] == j).
* NAND2, 2-high NMOS stack at 0.5u; each output drives four row OAI22 inputs
Xpa_lo0_p1 pa_lo_b_0 addr_a_0_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo0_p2 pa_lo_b_0 addr_a_1_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo0_n1 pa_lo_b_0 addr_a_0_b pa_lo_s_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo0_n2 pa_lo_s_0 addr_a_1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi0_p1 pa_hi_b_0 addr_a_2_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi0_p2 pa_hi_b_0 addr_a_3_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi0_n1 pa_hi_b_0 addr_a_2_b pa_hi_s_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi0_n2 pa_hi_s_0 addr_a_3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo1_p1 pa_lo_b_1 addr_a_0 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo1_p2 pa_lo_b_1 addr_a_1_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo1_n1 pa_lo_b_1 addr_a_0 pa_lo_s_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo1_n2 pa_lo_s_1 addr_a_1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi1_p1 pa_hi_b_1 addr_a_2 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi1_p2 pa_hi_b_1 addr_a_3_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi1_n1 pa_hi_b_1 addr_a_2 pa_hi_s_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi1_n2 pa_hi_s_1 addr_a_3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo2_p1 pa_lo_b_2 addr_a_0_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo2_p2 pa_lo_b_2 addr_a_1 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo2_n1 pa_lo_b_2 addr_a_0_b pa_lo_s_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo2_n2 pa_lo_s_2 addr_a_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi2_p1 pa_hi_b_2 addr_a_2_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi2_p2 pa_hi_b_2 addr_a_3 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi2_n1 pa_hi_b_2 addr_a_2_b pa_hi_s_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi2_n2 pa_hi_s_2 addr_a_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo3_p1 pa_lo_b_3 addr_a_0 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo3_p2 pa_lo_b_3 addr_a_1 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo3_n1 pa_lo_b_3 addr_a_0 pa_lo_s_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_lo3_n2 pa_lo_s_3 addr_a_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi3_p1 pa_hi_b_3 addr_a_2 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi3_p2 pa_hi_b_3 addr_a_3 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi3_n1 pa_hi_b_3 addr_a_2 pa_hi_s_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpa_hi3_n2 pa_hi_s_3 addr_a_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* port B predecode: en_b enters only here, in the low-bit NAND3, so a disabled port B hits no row.
* NAND3 with a 3-high NMOS stack at 0.6u; high bits NAND2 as port A
Xpb_lo0_p1 pb_lo_b_0 addr_b_0_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo0_p2 pb_lo_b_0 addr_b_1_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo0_p3 pb_lo_b_0 en_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo0_n1 pb_lo_b_0 addr_b_0_b pb_lo_s1_0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo0_n2 pb_lo_s1_0 addr_b_1_b pb_lo_s2_0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo0_n3 pb_lo_s2_0 en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo1_p1 pb_lo_b_1 addr_b_0 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo1_p2 pb_lo_b_1 addr_b_1_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo1_p3 pb_lo_b_1 en_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo1_n1 pb_lo_b_1 addr_b_0 pb_lo_s1_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo1_n2 pb_lo_s1_1 addr_b_1_b pb_lo_s2_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo1_n3 pb_lo_s2_1 en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo2_p1 pb_lo_b_2 addr_b_0_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo2_p2 pb_lo_b_2 addr_b_1 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo2_p3 pb_lo_b_2 en_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo2_n1 pb_lo_b_2 addr_b_0_b pb_lo_s1_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo2_n2 pb_lo_s1_2 addr_b_1 pb_lo_s2_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo2_n3 pb_lo_s2_2 en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo3_p1 pb_lo_b_3 addr_b_0 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo3_p2 pb_lo_b_3 addr_b_1 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo3_p3 pb_lo_b_3 en_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_lo3_n1 pb_lo_b_3 addr_b_0 pb_lo_s1_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo3_n2 pb_lo_s1_3 addr_b_1 pb_lo_s2_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_lo3_n3 pb_lo_s2_3 en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpb_hi0_p1 pb_hi_b_0 addr_b_2_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi0_p2 pb_hi_b_0 addr_b_3_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi0_n1 pb_hi_b_0 addr_b_2_b pb_hi_s_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi0_n2 pb_hi_s_0 addr_b_3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi1_p1 pb_hi_b_1 addr_b_2 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi1_p2 pb_hi_b_1 addr_b_3_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi1_n1 pb_hi_b_1 addr_b_2 pb_hi_s_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi1_n2 pb_hi_s_1 addr_b_3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi2_p1 pb_hi_b_2 addr_b_2_b vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi2_p2 pb_hi_b_2 addr_b_3 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi2_n1 pb_hi_b_2 addr_b_2_b pb_hi_s_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi2_n2 pb_hi_s_2 addr_b_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi3_p1 pb_hi_b_3 addr_b_2 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi3_p2 pb_hi_b_3 addr_b_3 vddv vddv sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi3_n1 pb_hi_b_3 addr_b_2 pb_hi_s_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpb_hi3_n2 pb_hi_s_3 addr_b_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wl_en buffer: the one edge that every wordline takes, restored to vddv. 6u of input gate for the
* controller's pin; stage 2 (8 fingers of 2u / 1u) drives the 16 NAND2 inputs, 115u of gate, at
* fan-out near 5 per stage
Xwlen1_p wl_en_b wl_en vddv vddv sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xwlen1_n wl_en_b wl_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xwlen2_p wl_en_v wl_en_b vddv vddv sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.4p pd=19u ps=23.4u
Xwlen2_n wl_en_v wl_en_b vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.52p as=1.7p pd=11u ps=13.4u

* Rows r = 4j + i. sel: OAI22 (hitA | hitB), NMOS 0.4u and PMOS 0.6u stacks, no speed need.
* Gate: NAND2 with wl_en_v on the top NMOS (late input beside the output) and sel on the bottom;
* 4u NMOS (2-high stack) and 3.2u PMOS into the 12u driver input, fan-out under 2.
* Driver: 8u PMOS / 4u NMOS into 32 access gates (about 10 fF) + 8 fF wire. Sized for matching, not
* speed: the two rows of a short race, and their skew sets bits by the wordline order. At 1u NMOS and
* 2u PMOS the skew of a row pair had a sigma of 2.2 to 2.5 ps at tt (an estimated 6.7 % of bits set by
* the order), at 4x the area 1.2 ps (3.7 %); notes/wordline-order-drivers.md. 10-90 % rise 39 ps at
* tt and 56 ps at ss_cold (decoder bench).
* Keeper: weak NMOS (0.15u / 1u) from wl to vss, gate on wl_keep, which the controller's always-on part holds at
* vddc while asleep, through the vddv ramp and the wake count, and drops when the count ends (back at once with pd).
* While vddv ramps through the threshold region the NAND2 output lags and the driver PMOS lifted every wordline to
* 0.28-0.48 V; the keeper's Vgs beats the PMOS's Vsg and holds wl below the access threshold (with its gate on
* vddv, the lift was 0.14 to 0.19 V with the 4x driver: decoder bench, the five corners' process and supply at
* 27 C). Once awake it is off: with its gate on vddv it drew 24.7 uA a raised row at tt against the driver (0.74 pJ
* a challenge). L=2u lets 0.30 V through at ss_cold; longer L couples the ramp onto wl through its own gate.
* row 0
Xr0_sel_n1 sel_0 pa_lo_b_0 sel_s_0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr0_sel_n2 sel_0 pa_hi_b_0 sel_s_0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr0_sel_n3 sel_s_0 pb_lo_b_0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr0_sel_n4 sel_s_0 pb_hi_b_0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr0_sel_p1 sel_pa_0 pa_lo_b_0 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr0_sel_p2 sel_0 pa_hi_b_0 sel_pa_0 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr0_sel_p3 sel_pb_0 pb_lo_b_0 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr0_sel_p4 sel_0 pb_hi_b_0 sel_pb_0 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr0_nand_p1 wl_b_0 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr0_nand_p2 wl_b_0 sel_0 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr0_nand_n1 wl_b_0 wl_en_v nand_s_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr0_nand_n2 nand_s_0 sel_0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr0_drv_p wl_0 wl_b_0 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr0_drv_n wl_0 wl_b_0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr0_keep wl_0 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 1
Xr1_sel_n1 sel_1 pa_lo_b_1 sel_s_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr1_sel_n2 sel_1 pa_hi_b_0 sel_s_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr1_sel_n3 sel_s_1 pb_lo_b_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr1_sel_n4 sel_s_1 pb_hi_b_0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr1_sel_p1 sel_pa_1 pa_lo_b_1 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr1_sel_p2 sel_1 pa_hi_b_0 sel_pa_1 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr1_sel_p3 sel_pb_1 pb_lo_b_1 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr1_sel_p4 sel_1 pb_hi_b_0 sel_pb_1 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr1_nand_p1 wl_b_1 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr1_nand_p2 wl_b_1 sel_1 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr1_nand_n1 wl_b_1 wl_en_v nand_s_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr1_nand_n2 nand_s_1 sel_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr1_drv_p wl_1 wl_b_1 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr1_drv_n wl_1 wl_b_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr1_keep wl_1 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 2
Xr2_sel_n1 sel_2 pa_lo_b_2 sel_s_2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr2_sel_n2 sel_2 pa_hi_b_0 sel_s_2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr2_sel_n3 sel_s_2 pb_lo_b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr2_sel_n4 sel_s_2 pb_hi_b_0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr2_sel_p1 sel_pa_2 pa_lo_b_2 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr2_sel_p2 sel_2 pa_hi_b_0 sel_pa_2 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr2_sel_p3 sel_pb_2 pb_lo_b_2 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr2_sel_p4 sel_2 pb_hi_b_0 sel_pb_2 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr2_nand_p1 wl_b_2 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr2_nand_p2 wl_b_2 sel_2 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr2_nand_n1 wl_b_2 wl_en_v nand_s_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr2_nand_n2 nand_s_2 sel_2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr2_drv_p wl_2 wl_b_2 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr2_drv_n wl_2 wl_b_2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr2_keep wl_2 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 3
Xr3_sel_n1 sel_3 pa_lo_b_3 sel_s_3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr3_sel_n2 sel_3 pa_hi_b_0 sel_s_3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr3_sel_n3 sel_s_3 pb_lo_b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr3_sel_n4 sel_s_3 pb_hi_b_0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr3_sel_p1 sel_pa_3 pa_lo_b_3 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr3_sel_p2 sel_3 pa_hi_b_0 sel_pa_3 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr3_sel_p3 sel_pb_3 pb_lo_b_3 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr3_sel_p4 sel_3 pb_hi_b_0 sel_pb_3 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr3_nand_p1 wl_b_3 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr3_nand_p2 wl_b_3 sel_3 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr3_nand_n1 wl_b_3 wl_en_v nand_s_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr3_nand_n2 nand_s_3 sel_3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr3_drv_p wl_3 wl_b_3 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr3_drv_n wl_3 wl_b_3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr3_keep wl_3 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 4
Xr4_sel_n1 sel_4 pa_lo_b_0 sel_s_4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr4_sel_n2 sel_4 pa_hi_b_1 sel_s_4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr4_sel_n3 sel_s_4 pb_lo_b_0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr4_sel_n4 sel_s_4 pb_hi_b_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr4_sel_p1 sel_pa_4 pa_lo_b_0 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr4_sel_p2 sel_4 pa_hi_b_1 sel_pa_4 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr4_sel_p3 sel_pb_4 pb_lo_b_0 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr4_sel_p4 sel_4 pb_hi_b_1 sel_pb_4 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr4_nand_p1 wl_b_4 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr4_nand_p2 wl_b_4 sel_4 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr4_nand_n1 wl_b_4 wl_en_v nand_s_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr4_nand_n2 nand_s_4 sel_4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr4_drv_p wl_4 wl_b_4 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr4_drv_n wl_4 wl_b_4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr4_keep wl_4 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 5
Xr5_sel_n1 sel_5 pa_lo_b_1 sel_s_5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr5_sel_n2 sel_5 pa_hi_b_1 sel_s_5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr5_sel_n3 sel_s_5 pb_lo_b_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr5_sel_n4 sel_s_5 pb_hi_b_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr5_sel_p1 sel_pa_5 pa_lo_b_1 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr5_sel_p2 sel_5 pa_hi_b_1 sel_pa_5 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr5_sel_p3 sel_pb_5 pb_lo_b_1 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr5_sel_p4 sel_5 pb_hi_b_1 sel_pb_5 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr5_nand_p1 wl_b_5 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr5_nand_p2 wl_b_5 sel_5 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr5_nand_n1 wl_b_5 wl_en_v nand_s_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr5_nand_n2 nand_s_5 sel_5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr5_drv_p wl_5 wl_b_5 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr5_drv_n wl_5 wl_b_5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr5_keep wl_5 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 6
Xr6_sel_n1 sel_6 pa_lo_b_2 sel_s_6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr6_sel_n2 sel_6 pa_hi_b_1 sel_s_6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr6_sel_n3 sel_s_6 pb_lo_b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr6_sel_n4 sel_s_6 pb_hi_b_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr6_sel_p1 sel_pa_6 pa_lo_b_2 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr6_sel_p2 sel_6 pa_hi_b_1 sel_pa_6 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr6_sel_p3 sel_pb_6 pb_lo_b_2 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr6_sel_p4 sel_6 pb_hi_b_1 sel_pb_6 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr6_nand_p1 wl_b_6 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr6_nand_p2 wl_b_6 sel_6 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr6_nand_n1 wl_b_6 wl_en_v nand_s_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr6_nand_n2 nand_s_6 sel_6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr6_drv_p wl_6 wl_b_6 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr6_drv_n wl_6 wl_b_6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr6_keep wl_6 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 7
Xr7_sel_n1 sel_7 pa_lo_b_3 sel_s_7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr7_sel_n2 sel_7 pa_hi_b_1 sel_s_7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr7_sel_n3 sel_s_7 pb_lo_b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr7_sel_n4 sel_s_7 pb_hi_b_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr7_sel_p1 sel_pa_7 pa_lo_b_3 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr7_sel_p2 sel_7 pa_hi_b_1 sel_pa_7 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr7_sel_p3 sel_pb_7 pb_lo_b_3 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr7_sel_p4 sel_7 pb_hi_b_1 sel_pb_7 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr7_nand_p1 wl_b_7 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr7_nand_p2 wl_b_7 sel_7 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr7_nand_n1 wl_b_7 wl_en_v nand_s_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr7_nand_n2 nand_s_7 sel_7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr7_drv_p wl_7 wl_b_7 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr7_drv_n wl_7 wl_b_7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr7_keep wl_7 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 8
Xr8_sel_n1 sel_8 pa_lo_b_0 sel_s_8 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr8_sel_n2 sel_8 pa_hi_b_2 sel_s_8 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr8_sel_n3 sel_s_8 pb_lo_b_0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr8_sel_n4 sel_s_8 pb_hi_b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr8_sel_p1 sel_pa_8 pa_lo_b_0 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr8_sel_p2 sel_8 pa_hi_b_2 sel_pa_8 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr8_sel_p3 sel_pb_8 pb_lo_b_0 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr8_sel_p4 sel_8 pb_hi_b_2 sel_pb_8 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr8_nand_p1 wl_b_8 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr8_nand_p2 wl_b_8 sel_8 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr8_nand_n1 wl_b_8 wl_en_v nand_s_8 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr8_nand_n2 nand_s_8 sel_8 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr8_drv_p wl_8 wl_b_8 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr8_drv_n wl_8 wl_b_8 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr8_keep wl_8 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 9
Xr9_sel_n1 sel_9 pa_lo_b_1 sel_s_9 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr9_sel_n2 sel_9 pa_hi_b_2 sel_s_9 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr9_sel_n3 sel_s_9 pb_lo_b_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr9_sel_n4 sel_s_9 pb_hi_b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr9_sel_p1 sel_pa_9 pa_lo_b_1 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr9_sel_p2 sel_9 pa_hi_b_2 sel_pa_9 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr9_sel_p3 sel_pb_9 pb_lo_b_1 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr9_sel_p4 sel_9 pb_hi_b_2 sel_pb_9 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr9_nand_p1 wl_b_9 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr9_nand_p2 wl_b_9 sel_9 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr9_nand_n1 wl_b_9 wl_en_v nand_s_9 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr9_nand_n2 nand_s_9 sel_9 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr9_drv_p wl_9 wl_b_9 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr9_drv_n wl_9 wl_b_9 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr9_keep wl_9 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 10
Xr10_sel_n1 sel_10 pa_lo_b_2 sel_s_10 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr10_sel_n2 sel_10 pa_hi_b_2 sel_s_10 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr10_sel_n3 sel_s_10 pb_lo_b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr10_sel_n4 sel_s_10 pb_hi_b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr10_sel_p1 sel_pa_10 pa_lo_b_2 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr10_sel_p2 sel_10 pa_hi_b_2 sel_pa_10 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr10_sel_p3 sel_pb_10 pb_lo_b_2 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr10_sel_p4 sel_10 pb_hi_b_2 sel_pb_10 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr10_nand_p1 wl_b_10 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr10_nand_p2 wl_b_10 sel_10 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr10_nand_n1 wl_b_10 wl_en_v nand_s_10 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr10_nand_n2 nand_s_10 sel_10 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr10_drv_p wl_10 wl_b_10 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr10_drv_n wl_10 wl_b_10 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr10_keep wl_10 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 11
Xr11_sel_n1 sel_11 pa_lo_b_3 sel_s_11 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr11_sel_n2 sel_11 pa_hi_b_2 sel_s_11 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr11_sel_n3 sel_s_11 pb_lo_b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr11_sel_n4 sel_s_11 pb_hi_b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr11_sel_p1 sel_pa_11 pa_lo_b_3 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr11_sel_p2 sel_11 pa_hi_b_2 sel_pa_11 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr11_sel_p3 sel_pb_11 pb_lo_b_3 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr11_sel_p4 sel_11 pb_hi_b_2 sel_pb_11 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr11_nand_p1 wl_b_11 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr11_nand_p2 wl_b_11 sel_11 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr11_nand_n1 wl_b_11 wl_en_v nand_s_11 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr11_nand_n2 nand_s_11 sel_11 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr11_drv_p wl_11 wl_b_11 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr11_drv_n wl_11 wl_b_11 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr11_keep wl_11 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 12
Xr12_sel_n1 sel_12 pa_lo_b_0 sel_s_12 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr12_sel_n2 sel_12 pa_hi_b_3 sel_s_12 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr12_sel_n3 sel_s_12 pb_lo_b_0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr12_sel_n4 sel_s_12 pb_hi_b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr12_sel_p1 sel_pa_12 pa_lo_b_0 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr12_sel_p2 sel_12 pa_hi_b_3 sel_pa_12 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr12_sel_p3 sel_pb_12 pb_lo_b_0 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr12_sel_p4 sel_12 pb_hi_b_3 sel_pb_12 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr12_nand_p1 wl_b_12 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr12_nand_p2 wl_b_12 sel_12 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr12_nand_n1 wl_b_12 wl_en_v nand_s_12 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr12_nand_n2 nand_s_12 sel_12 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr12_drv_p wl_12 wl_b_12 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr12_drv_n wl_12 wl_b_12 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr12_keep wl_12 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 13
Xr13_sel_n1 sel_13 pa_lo_b_1 sel_s_13 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr13_sel_n2 sel_13 pa_hi_b_3 sel_s_13 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr13_sel_n3 sel_s_13 pb_lo_b_1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr13_sel_n4 sel_s_13 pb_hi_b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr13_sel_p1 sel_pa_13 pa_lo_b_1 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr13_sel_p2 sel_13 pa_hi_b_3 sel_pa_13 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr13_sel_p3 sel_pb_13 pb_lo_b_1 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr13_sel_p4 sel_13 pb_hi_b_3 sel_pb_13 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr13_nand_p1 wl_b_13 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr13_nand_p2 wl_b_13 sel_13 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr13_nand_n1 wl_b_13 wl_en_v nand_s_13 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr13_nand_n2 nand_s_13 sel_13 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr13_drv_p wl_13 wl_b_13 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr13_drv_n wl_13 wl_b_13 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr13_keep wl_13 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 14
Xr14_sel_n1 sel_14 pa_lo_b_2 sel_s_14 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr14_sel_n2 sel_14 pa_hi_b_3 sel_s_14 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr14_sel_n3 sel_s_14 pb_lo_b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr14_sel_n4 sel_s_14 pb_hi_b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr14_sel_p1 sel_pa_14 pa_lo_b_2 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr14_sel_p2 sel_14 pa_hi_b_3 sel_pa_14 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr14_sel_p3 sel_pb_14 pb_lo_b_2 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr14_sel_p4 sel_14 pb_hi_b_3 sel_pb_14 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr14_nand_p1 wl_b_14 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr14_nand_p2 wl_b_14 sel_14 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr14_nand_n1 wl_b_14 wl_en_v nand_s_14 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr14_nand_n2 nand_s_14 sel_14 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr14_drv_p wl_14 wl_b_14 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr14_drv_n wl_14 wl_b_14 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr14_keep wl_14 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* row 15
Xr15_sel_n1 sel_15 pa_lo_b_3 sel_s_15 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr15_sel_n2 sel_15 pa_hi_b_3 sel_s_15 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr15_sel_n3 sel_s_15 pb_lo_b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr15_sel_n4 sel_s_15 pb_hi_b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xr15_sel_p1 sel_pa_15 pa_lo_b_3 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr15_sel_p2 sel_15 pa_hi_b_3 sel_pa_15 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr15_sel_p3 sel_pb_15 pb_lo_b_3 vddv vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr15_sel_p4 sel_15 pb_hi_b_3 sel_pb_15 vddv sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xr15_nand_p1 wl_b_15 wl_en_v vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr15_nand_p2 wl_b_15 sel_15 vddv vddv sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
Xr15_nand_n1 wl_b_15 wl_en_v nand_s_15 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr15_nand_n2 nand_s_15 sel_15 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr15_drv_p wl_15 wl_b_15 vddv vddv sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
Xr15_drv_n wl_15 wl_b_15 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xr15_keep wl_15 wl_keep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends knotrow_decoder
