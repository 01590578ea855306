module blk (a,
    y);
 input a;
 output y;

 wire n1;
 wire n2;

 sg13g2_inv_1 u1_ (.Y(n1),
    .A(a));
 sg13g2_inv_1 u2_ (.Y(n2),
    .A(n1));
 sg13g2_buf_1 output1 (.A(n2),
    .X(y));
endmodule
