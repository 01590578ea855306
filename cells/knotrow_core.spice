* knotrow_core: the gated domain: decoder, 16 x 16 array with its column periphery, and the drivers of the column controls.
* Every input comes from the controller and sits at 0 V while asleep; preb, eqb, wen, saen and wl_en through its
* always-on isolation also while its gated part's rail ramps. wl_keep (vddc) turns the decoder's wordline keepers
* on while asleep and through the ramp. The drivers run on vddv.
.subckt knotrow_core preb eqb wen wd saen wl_en addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 vddv vss
XDEC addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_en wl_keep wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 vddv vss knotrow_decoder
XARR wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb_d eqb_d wen_d wd_d wdb_d saen_d sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 vddv vss knotrow_array
* Sizes from benches/control_buffers.sp (16 drawn columns, the decoder, the controller's output cells) at ss_cold:
* each control's job done in at most half the time the array gives it (notes/control-buffer-sizing.md).
* preb: 32 precharge gates and 27 fF of wire. buf_4: a full read swing back within 10 mV of vddv 1.18 ns after the
* controller's edge, a write's 1.21 ns, of the 2.5 ns half cycle (buf_2: 1.25, no margin left). buf_8 released
* only 5 ps sooner, its input slowing the controller's buf_1, for 44 fJ a cycle more at tt
XBPRE preb_d preb vddv vss sg13g2_buf_4
* eqb: 16 equaliser gates. buf_1 (0.17 ns fall, 0.22 ns rise): the precharge sets the restore, within 0.01 ns,
* and its small input leaves the controller's and2_1 quicker for preb's buf_1
XBEQ eqb_d eqb vddv vss sg13g2_buf_1
* wen: 16 write-driver stacks. buf_1: the written line below 10 % 0.98 ns after the edge, of the 2.5 ns before the
* wordline. wd, wdb: 8 write drivers each, kept at buf_2 and inv_2: buf_1 and inv_1 save 9 fJ a challenge for a
* 0.43 ns data edge. wdb from wd here, so one wire crosses the domain
XBWEN wen_d wen vddv vss sg13g2_buf_1
XBWD wd_d wd vddv vss sg13g2_buf_2
XBWDB wdb_d wd vddv vss sg13g2_inv_2
* saen: the sense timer (knotrow_sense_timer) fires the sense amplifiers once the read's bitlines are split, then
* the buffer drives 16 StrongARM tails and reset devices. Kept at buf_8, the StrongARMs' timing edge (0.13 ns at
* ss_cold): buf_4 saves 30 fJ a read at tt but doubles the edge and settles the outputs 0.09 ns later
XTSAE saen wl_en preb eqb saen_timed vddv vss knotrow_sense_timer
XBSAE saen_d saen_timed vddv vss sg13g2_buf_8
* preb, eqb, wen and saen cross the array on each drawn column's Metal3, wd and wdb on the array's Metal5 buses
* (layout/knotrow_array.tcl): all of it in the array's extraction.
.ends knotrow_core
