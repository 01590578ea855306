* two kit-like cells for tests/test_check_routed_spice.py
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 A X VDD VSS
.ends
