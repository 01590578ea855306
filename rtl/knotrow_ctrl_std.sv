// knotrow controller, its kit-cell part: the wake part (vdda) and the gated part (vddl), the block that synthesis
// maps onto sg13g2_stdcell and the OpenROAD flow routes. The hand-drawn cells (the wake switch with the isolation
// enable, the domains' clock and clear drivers) lie outside it, in rtl/knotrow_ctrl.sv.
module knotrow_ctrl_std (
  input  logic        clk_wake,    // the clock on vdda, from the domain drivers
  input  logic        clk_logic,   // the clock on vddl
  input  logic        gated_rst_n, // the gated part's clear: wake_done, buffered on vddl by the domain drivers
  input  logic        wake_clr_n,  // from the wake switch: clears the wake part
  input  logic        iso_n,       // from the wake switch: 0 holds every output of the gated part at 0
  input  logic        start,
  input  logic        chal_bg,
  input  logic        chal_mode,
  input  logic [2:0]  chal_len,
  input  logic [19:0] chal_rows,
  input  logic        selftest,
  input  logic [15:0] sa_out,
  output logic        awake,
  output logic        wake_done,
  output logic [15:0] response,
  output logic        valid,
  output logic        ready,
  output logic        preb,
  output logic        eqb,
  output logic        wl_en,
  output logic        wen,
  output logic        wd,
  output logic        saen,
  output logic [3:0]  addr_a,
  output logic [3:0]  addr_b,
  output logic        en_b
);

  knotrow_ctrl_wake u_wake (.clk(clk_wake), .wake_clr_n, .awake, .wake_done);

  knotrow_ctrl_gated u_gated (
    .clk(clk_logic), .gated_rst_n, .iso_n, .start, .chal_bg, .chal_mode, .chal_len, .chal_rows, .selftest, .sa_out,
    .response, .valid, .ready, .preb, .eqb, .wl_en, .wen, .wd, .saen, .addr_a, .addr_b, .en_b
  );

endmodule
