* A library that defines a kit cell again (sg13g2_inv_1, also in tiny_cells.spice): must be refused.
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
