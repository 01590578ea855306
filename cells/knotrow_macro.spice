* knotrow_macro: power-gated 16 x 16 sequence-dependent SRAM PUF: header, gated core and controller.
* vdd feeds the header alone; vddc feeds the controller's hand-drawn always-on edge, its wake switch (output vdda,
* the wake part's rail, inside the controller) and the logic switch, whose output vddl feeds the controller's gated
* part (vdd and vddc are the same rail on chip). Asleep only the three switches and the edge's off devices leak.
.subckt knotrow_macro vdd vddc vss rst_n pd clk start chal_bg chal_mode chal_len_0 chal_len_1 chal_len_2 chal_rows_0 chal_rows_1 chal_rows_2 chal_rows_3 chal_rows_4 chal_rows_5 chal_rows_6 chal_rows_7 chal_rows_8 chal_rows_9 chal_rows_10 chal_rows_11 chal_rows_12 chal_rows_13 chal_rows_14 chal_rows_15 chal_rows_16 chal_rows_17 chal_rows_18 chal_rows_19 selftest response_0 response_1 response_2 response_3 response_4 response_5 response_6 response_7 response_8 response_9 response_10 response_11 response_12 response_13 response_14 response_15 valid ready
XHDR sleep vdd vddv vss knotrow_header
XCORE preb eqb wen wd saen wl_en addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 vddv vss knotrow_core
XCTRL clk rst_n pd start chal_bg chal_mode chal_len_0 chal_len_1 chal_len_2 chal_rows_0 chal_rows_1 chal_rows_2 chal_rows_3 chal_rows_4 chal_rows_5 chal_rows_6 chal_rows_7 chal_rows_8 chal_rows_9 chal_rows_10 chal_rows_11 chal_rows_12 chal_rows_13 chal_rows_14 chal_rows_15 chal_rows_16 chal_rows_17 chal_rows_18 chal_rows_19 selftest sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 response_0 response_1 response_2 response_3 response_4 response_5 response_6 response_7 response_8 response_9 response_10 response_11 response_12 response_13 response_14 response_15 valid ready sleep logic_sleep preb eqb wl_en wen wd saen addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep clamp vddc vdda vddl vss knotrow_ctrl
* the gated logic's own switch from vddc on logic_sleep, pd buffered, so vddl ramps while the synchroniser counts
* (after XCORE: the header's and core's devices keep their mismatch draw order)
XLSW logic_sleep vddc vddl vss knotrow_logic_switch
* estimated wire of logic_sleep from the controller's wake switch to the logic switch beside it (about 20 um)
CW_SLEEP_LSW logic_sleep vss 3f
* estimated wire of sleep from the wake switch to the header (about 20 um)
CW_SLEEP_HDR sleep vss 3f
* estimated wire from the controller to the core's inputs (about 40 um each)
CW_PREB preb vss 6f
CW_EQB eqb vss 6f
CW_WEN wen vss 6f
CW_WD wd vss 6f
CW_SAEN saen vss 6f
CW_WL_EN wl_en vss 6f
CW_EN_B en_b vss 6f
* wl_keep runs along the decoder to its 16 keepers (about 60 um)
CW_WL_KEEP wl_keep vss 9f
CW_ADDR_A_0 addr_a_0 vss 6f
CW_ADDR_A_1 addr_a_1 vss 6f
CW_ADDR_A_2 addr_a_2 vss 6f
CW_ADDR_A_3 addr_a_3 vss 6f
CW_ADDR_B_0 addr_b_0 vss 6f
CW_ADDR_B_1 addr_b_1 vss 6f
CW_ADDR_B_2 addr_b_2 vss 6f
CW_ADDR_B_3 addr_b_3 vss 6f
* estimated wire from each sense amplifier to the controller's gated part (about 40 um)
CW_SA0 sa_out_0 vss 6f
CW_SA1 sa_out_1 vss 6f
CW_SA2 sa_out_2 vss 6f
CW_SA3 sa_out_3 vss 6f
CW_SA4 sa_out_4 vss 6f
CW_SA5 sa_out_5 vss 6f
CW_SA6 sa_out_6 vss 6f
CW_SA7 sa_out_7 vss 6f
CW_SA8 sa_out_8 vss 6f
CW_SA9 sa_out_9 vss 6f
CW_SA10 sa_out_10 vss 6f
CW_SA11 sa_out_11 vss 6f
CW_SA12 sa_out_12 vss 6f
CW_SA13 sa_out_13 vss 6f
CW_SA14 sa_out_14 vss 6f
CW_SA15 sa_out_15 vss 6f
* the clamps of the gated part's outputs to the chip and into the core, on clamp; after every other device, so the
* mismatch draws before them are kept
XCLAMP clamp response_0 response_1 response_2 response_3 response_4 response_5 response_6 response_7 response_8 response_9 response_10 response_11 response_12 response_13 response_14 response_15 valid ready preb eqb wl_en wen saen vss knotrow_iso_clamps
* clamp runs from the wake switch to the clamps at the outputs and the core's inputs (about 80 um)
CW_CLAMP clamp vss 12f
.ends knotrow_macro
