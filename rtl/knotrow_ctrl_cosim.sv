// Wrapper of the synthesised controller's kit-cell part (knotrow_ctrl_std, its parts u_wake and u_gated, hierarchy
// kept) for ngspice's d_cosim (Icarus), with the domain drivers (cells/knotrow_domain_drivers.spice) as their logic
// view: one clock for both parts, a digital net (a clock as an analog net doubles the full-macro benches' CPU:
// notes/macro-bench-cpu.md), and the gated part's clear straight from wake_done. The wake switch stays transistors
// beside it (cells/knotrow_ctrl_logic.spice). Its ports
// run in order, each from its MSB, as the d_cosim node lists do; Icarus's d_cosim carries at most 32 bits a port, so
// each side is split (notes/cosim-32-bit-ports.md). Every output starts at 0 for the operating point, which is the
// asleep level of awake and wake_done.
`timescale 1ns/10ps
module knotrow_ctrl_cosim (
  input  wire [31:0] in_high,   // {clk, wake_clr_n, iso_n, start, chal_bg, chal_len[2:0], chal_rows[19:0], selftest, sa_out[15:13]}
  input  wire [12:0] in_low,    // sa_out[12:0]
  input  wire        in_mode,   // chal_mode
  output wire [31:0] out_high,  // {response[15:0], valid, ready, awake, preb, eqb, wl_en, wen, wd, saen, addr_a[3:0], addr_b[3:1]}
  output wire [2:0]  out_low    // {addr_b[0], en_b, wake_done}
);
  wire [45:0] pins_in = {in_high, in_low, in_mode};
  wire [34:0] pins_out;
  wire        wake_done_net = pins_out[0];  // the domain drivers' clear buffer, modelled as a wire
  assign {out_high, out_low} = {pins_out[34:0]};

  knotrow_ctrl_std ctrl (
    .clk_wake(pins_in[45]), .clk_logic(pins_in[45]), .gated_rst_n(wake_done_net), .wake_clr_n(pins_in[44]), .iso_n(pins_in[43]),
    .start(pins_in[42]), .chal_bg(pins_in[41]), .chal_mode(pins_in[0]), .chal_len(pins_in[40:38]),
    .chal_rows(pins_in[37:18]), .selftest(pins_in[17]), .sa_out(pins_in[16:1]),
    .response(pins_out[34:19]), .valid(pins_out[18]), .ready(pins_out[17]), .awake(pins_out[16]),
    .preb(pins_out[15]), .eqb(pins_out[14]), .wl_en(pins_out[13]), .wen(pins_out[12]), .wd(pins_out[11]),
    .saen(pins_out[10]), .addr_a(pins_out[9:6]), .addr_b(pins_out[5:2]), .en_b(pins_out[1]), .wake_done(pins_out[0])
  );
endmodule
