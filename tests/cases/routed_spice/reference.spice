* the netlist's controller: a hand-drawn edge and one block on vddl
.subckt knotrow_ctrl a y en vddc vddl vss
Xu_edge en g vddc vddl vss edge_cell
Xu_blk_u1_ n1 a vddl vss sg13g2_inv_1
Xu_blk_u2_ y n1 vddl vss
+ sg13g2_inv_1
.ends knotrow_ctrl
