module blk (clk,
    a,
    b,
    y);
 input clk;
 input a;
 input b;
 output y;

 sg13g2_nand2_1 _1_ (.A(net1),
    .B(b),
    .Y(n1));
 sg13g2_dfrbpq_1 _2_ (.CLK(clknet_0_clk),
    .D(n1),
    .Q(\u.q ),
    .RESET_B(b));
 sg13g2_buf_1 _3_ (.A(\u.q ),
    .X(y));
 sg13g2_inv_1 \u.x  (.A(net1));
 sg13g2_buf_2 input1 (.A(a),
    .X(net1));
 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_tiehi _3__1 (.L_HI(t));
endmodule
