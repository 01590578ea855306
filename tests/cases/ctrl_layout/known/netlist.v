module other(a, y);
  input a;
  output y;
  sg13g2_inv_1 _9_ (
    .A(a),
    .Y(y)
  );
endmodule

module blk(clk, a, b, y);
  input clk;
  input a;
  input b;
  output y;
  wire n1;
  wire \u.q ;
  sg13g2_nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(n1),
    .Q(\u.q ),
    .RESET_B(b)
  );
  sg13g2_buf_1 _3_ (
    .A(\u.q ),
    .X(y)
  );
  sg13g2_inv_1 \u.x  (
    .A(a),
    .Y()
  );
endmodule
