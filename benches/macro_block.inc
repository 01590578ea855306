* macro_block: the macro's header and core alone, for the model's block decks (benches/make_model_decks.py).
* The same instances, in the same order and with the same wire loads, as knotrow_macro_mixed, so that a sample's
* mismatch draw reaches each header and core device as in the full-macro decks; the controller is left out and
* the core's controls are ports, driven in the deck as the controller's output pins drive them.
.include ../cells/knotrow_array.spice
.include ../cells/knotrow_core.spice
.subckt knotrow_macro_block vdd vss sleep preb eqb wen wd saen wl_en addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0
+ addr_b_1 addr_b_2 addr_b_3 en_b wl_keep sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8
+ sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15
XHDR sleep vdd vddv vss knotrow_header
XCORE preb eqb wen wd saen wl_en addr_a_0 addr_a_1 addr_a_2 addr_a_3 addr_b_0 addr_b_1 addr_b_2 addr_b_3 en_b wl_keep sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 vddv vss knotrow_core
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
* estimated wire from each sense amplifier to the controller's isolation gate (about 40 um)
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
.ends knotrow_macro_block
