* the same with the block as routed: a buffer added on the output
.subckt knotrow_ctrl a y en vddc vddl vss
Xu_edge en g vddc vddl vss edge_cell
Xu_blk_u1_ n1 a vddl vss sg13g2_inv_1
Xu_blk_u2_ n2 n1 vddl vss
+ sg13g2_inv_1
Xu_blk_output1 n2 y vddl vss sg13g2_buf_1
.ends knotrow_ctrl
