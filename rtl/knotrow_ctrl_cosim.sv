// Vector-port wrapper of the synthesised controller netlist, for ngspice's d_cosim (Icarus).
// d_cosim takes one input and one output vector; its node lists run from the MSB down.
`timescale 1ns/10ps
module knotrow_ctrl_cosim (
  input  logic [44:0] pins_in,   // {clk, rst_n, pd, start, chal_bg, chal_len, chal_rows, selftest, sa_out}
  output logic [33:0] pins_out   // {response, valid, ready, sleep, preb, eqb, wl_en, wen, wd, saen, addr_a, addr_b, en_b}
);
  knotrow_ctrl ctrl (
    .clk(pins_in[44]), .rst_n(pins_in[43]), .pd(pins_in[42]), .start(pins_in[41]), .chal_bg(pins_in[40]),
    .chal_len(pins_in[39:37]), .chal_rows(pins_in[36:17]), .selftest(pins_in[16]), .sa_out(pins_in[15:0]),
    .response(pins_out[33:18]), .valid(pins_out[17]), .ready(pins_out[16]), .sleep(pins_out[15]),
    .preb(pins_out[14]), .eqb(pins_out[13]), .wl_en(pins_out[12]), .wen(pins_out[11]), .wd(pins_out[10]),
    .saen(pins_out[9]), .addr_a(pins_out[8:5]), .addr_b(pins_out[4:1]), .en_b(pins_out[0])
  );
endmodule
