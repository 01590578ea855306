* macro_pins: knotrow_macro (xdut) with chip-side drivers on its inputs and chip-side loads on its outputs, its
* subcircuit from the deck's configuration (benches/macro_fixture.inc adds the schematic levels; benches/macro_sleep.sp
* takes the drawn macro's extraction). A bench defines a source NAME_src for every input; each reaches the pin
* through a kit buffer, as on chip.
vvdd  vdd  0 {vdd}
vvddc vddc 0 {vdd}
vbench vbench 0 {vdd}
xdut vdd vddc 0 rst_n pd clk start chal_bg chal_mode chal_len_0 chal_len_1 chal_len_2 chal_rows_0 chal_rows_1 chal_rows_2 chal_rows_3 chal_rows_4 chal_rows_5 chal_rows_6 chal_rows_7 chal_rows_8 chal_rows_9 chal_rows_10 chal_rows_11 chal_rows_12 chal_rows_13 chal_rows_14 chal_rows_15 chal_rows_16 chal_rows_17 chal_rows_18 chal_rows_19 selftest response_0 response_1 response_2 response_3 response_4 response_5 response_6 response_7 response_8 response_9 response_10 response_11 response_12 response_13 response_14 response_15 valid ready knotrow_macro
xdrv_rst_n rst_n rst_n_src vbench 0 sg13g2_buf_2
xdrv_pd pd pd_src vbench 0 sg13g2_buf_2
xdrv_clk clk clk_src vbench 0 sg13g2_buf_8
xdrv_start start start_src vbench 0 sg13g2_buf_2
xdrv_chal_bg chal_bg chal_bg_src vbench 0 sg13g2_buf_2
xdrv_chal_len_0 chal_len_0 chal_len_0_src vbench 0 sg13g2_buf_2
xdrv_chal_len_1 chal_len_1 chal_len_1_src vbench 0 sg13g2_buf_2
xdrv_chal_len_2 chal_len_2 chal_len_2_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_0 chal_rows_0 chal_rows_0_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_1 chal_rows_1 chal_rows_1_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_2 chal_rows_2 chal_rows_2_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_3 chal_rows_3 chal_rows_3_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_4 chal_rows_4 chal_rows_4_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_5 chal_rows_5 chal_rows_5_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_6 chal_rows_6 chal_rows_6_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_7 chal_rows_7 chal_rows_7_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_8 chal_rows_8 chal_rows_8_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_9 chal_rows_9 chal_rows_9_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_10 chal_rows_10 chal_rows_10_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_11 chal_rows_11 chal_rows_11_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_12 chal_rows_12 chal_rows_12_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_13 chal_rows_13 chal_rows_13_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_14 chal_rows_14 chal_rows_14_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_15 chal_rows_15 chal_rows_15_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_16 chal_rows_16 chal_rows_16_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_17 chal_rows_17 chal_rows_17_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_18 chal_rows_18 chal_rows_18_src vbench 0 sg13g2_buf_2
xdrv_chal_rows_19 chal_rows_19 chal_rows_19_src vbench 0 sg13g2_buf_2
xdrv_selftest selftest selftest_src vbench 0 sg13g2_buf_2
* each output drives one chip-side gate
xload_response_0 response_0_load response_0 vbench 0 sg13g2_buf_1
xload_response_1 response_1_load response_1 vbench 0 sg13g2_buf_1
xload_response_2 response_2_load response_2 vbench 0 sg13g2_buf_1
xload_response_3 response_3_load response_3 vbench 0 sg13g2_buf_1
xload_response_4 response_4_load response_4 vbench 0 sg13g2_buf_1
xload_response_5 response_5_load response_5 vbench 0 sg13g2_buf_1
xload_response_6 response_6_load response_6 vbench 0 sg13g2_buf_1
xload_response_7 response_7_load response_7 vbench 0 sg13g2_buf_1
xload_response_8 response_8_load response_8 vbench 0 sg13g2_buf_1
xload_response_9 response_9_load response_9 vbench 0 sg13g2_buf_1
xload_response_10 response_10_load response_10 vbench 0 sg13g2_buf_1
xload_response_11 response_11_load response_11 vbench 0 sg13g2_buf_1
xload_response_12 response_12_load response_12 vbench 0 sg13g2_buf_1
xload_response_13 response_13_load response_13 vbench 0 sg13g2_buf_1
xload_response_14 response_14_load response_14 vbench 0 sg13g2_buf_1
xload_response_15 response_15_load response_15 vbench 0 sg13g2_buf_1
xload_valid valid_load valid vbench 0 sg13g2_buf_1
xload_ready ready_load ready vbench 0 sg13g2_buf_1
* chal_mode's driver, as the other inputs' but last: every device before it keeps its mismatch draw
xdrv_chal_mode chal_mode chal_mode_src vbench 0 sg13g2_buf_2
