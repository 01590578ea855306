// Wrapper of the synthesised controller netlist (knotrow_ctrl with its parts u_aon and u_gated, hierarchy kept) for
// ngspice's d_cosim (Icarus). The parts' supplies are not modelled here: their pin cells in cells/knotrow_ctrl_logic.spice
// sit on vddc and vddl. Its ports run in order, each from its MSB, as the d_cosim node lists do; Icarus's d_cosim
// carries at most 32 bits a port, so each side is split; chal_mode, added once in_high was full, has a port of its
// own at the end of the inputs (notes/cosim-32-bit-ports.md).
// d_cosim starts every output at 0 for the operating point, so sleep and wl_keep, whose reset level is 1, cross as
// sleep_n and wl_keep_n and inverting pin cells restore them: the operating point then has the header off and the
// keepers on, as the chip has from reset.
`timescale 1ns/10ps
module knotrow_ctrl_cosim (
  input  wire [31:0] in_high,   // {clk, rst_n, pd, start, chal_bg, chal_len[2:0], chal_rows[19:0], selftest, sa_out[15:13]}
  input  wire [12:0] in_low,    // sa_out[12:0]
  input  wire        in_mode,   // chal_mode
  output wire [31:0] out_high,  // {response[15:0], valid, ready, sleep_n, preb, eqb, wl_en, wen, wd, saen, addr_a[3:0], addr_b[3:1]}
  output wire [2:0]  out_low    // {addr_b[0], en_b, wl_keep_n}
);
  wire [45:0] pins_in = {in_high, in_low, in_mode};
  wire [34:0] pins_out;   // bits 16 and 0 unused: sleep and wl_keep cross inverted
  wire sleep, wl_keep;
  assign {out_high, out_low} = {pins_out[34:17], ~sleep, pins_out[15:1], ~wl_keep};

  knotrow_ctrl ctrl (
    .clk(pins_in[45]), .rst_n(pins_in[44]), .pd(pins_in[43]), .start(pins_in[42]), .chal_bg(pins_in[41]),
    .chal_mode(pins_in[0]), .chal_len(pins_in[40:38]), .chal_rows(pins_in[37:18]), .selftest(pins_in[17]),
    .sa_out(pins_in[16:1]),
    .response(pins_out[34:19]), .valid(pins_out[18]), .ready(pins_out[17]), .sleep(sleep),
    .preb(pins_out[15]), .eqb(pins_out[14]), .wl_en(pins_out[13]), .wen(pins_out[12]), .wd(pins_out[11]),
    .saen(pins_out[10]), .addr_a(pins_out[9:6]), .addr_b(pins_out[5:2]), .en_b(pins_out[1]), .wl_keep(wl_keep)
  );
endmodule
