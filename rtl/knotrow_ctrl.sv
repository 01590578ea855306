// knotrow controller: power-gate wake-up, background write, row-shorting steps, readout, selftest.
// Two parts (doc/controller_split.md): knotrow_ctrl_aon on the always-on supply vddc (synchronisers, header
// driver's input, wake count, the gated part's reset and isolation, response and valid), and knotrow_ctrl_gated
// on vddl, the logic switch's rail, off while asleep (the operation machine and every control into the array).
// The controls into the gated core come from the gated part; the last gate of preb, eqb, wl_en, wen and saen is
// the always-on part's AND with iso_n, so all go low with pd at once, no clock needed, and stay at 0 V while vddl
// ramps or decays. Valid rises at the falling edge after the capture edge, ready at the capture edge.
module knotrow_ctrl (
  input  logic        clk,
  input  logic        rst_n,      // asynchronous assert, synchronous release
  input  logic        pd,         // 1 = asleep
  input  logic        start,
  input  logic        chal_bg,
  input  logic        chal_mode,  // 0: every row its checkerboard value; 1: slots 2 and later its complement
  input  logic [2:0]  chal_len,
  input  logic [19:0] chal_rows,  // row k in bits 4k+3:4k, shorted in that order
  input  logic        selftest,
  input  logic [15:0] sa_out,
  output logic [15:0] response,
  output logic        valid,
  output logic        ready,
  output logic        sleep,      // 1 = header and logic switch off
  output logic        preb,
  output logic        eqb,
  output logic        wl_en,
  output logic        wen,
  output logic        wd,
  output logic        saen,
  output logic [3:0]  addr_a,
  output logic [3:0]  addr_b,
  output logic        en_b,
  output logic        wl_keep     // 1 = wordline keepers on (asleep, ramps, wake count)
);

  logic        gated_rst_n, g_ready, g_capture, g_done, g_accept;
  logic [15:0] g_word;
  logic        g_pre, g_wl_en, g_wen, g_saen;

  knotrow_ctrl_aon u_aon (
    .clk, .rst_n, .pd, .g_ready, .g_capture, .g_word, .g_done, .g_accept,
    .g_pre, .g_wl_en, .g_wen, .g_saen,
    .gated_rst_n, .sleep, .response, .valid, .ready, .preb, .eqb, .wl_en, .wen, .saen, .wl_keep
  );

  knotrow_ctrl_gated u_gated (
    .clk, .gated_rst_n, .start, .chal_bg, .chal_mode, .chal_len, .chal_rows, .selftest, .sa_out,
    .g_ready, .g_capture, .g_word, .g_done, .g_accept,
    .g_pre, .g_wl_en, .g_wen, .wd, .g_saen, .addr_a, .addr_b, .en_b
  );

endmodule
