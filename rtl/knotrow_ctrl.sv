// knotrow controller: power-gate wake-up, background write, row-shorting steps, readout, selftest.
// Three supplies (doc/controller_split.md): the hand-drawn always-on edge on vddc (knotrow_wake_switch: pd's own
// switch for vdda, sleep, the isolation enable, the keepers' and clamps' enable; knotrow_domain_drivers: the clock
// pin and each switched domain's clock and clear drivers), the wake part
// on vdda (synchroniser and wake count, 5 flops), and the gated part on vddl behind the logic switch (the operation
// machine, the response, valid and ready, every control into the array). Asleep only vddc's off devices and the
// three switches leak, and a running clock stops at the macro's first inverter, whose rail is off.
// Response and valid are cleared when pd rises, with no clock, and read 0 while asleep and through the wake-up.
module knotrow_ctrl (
  input  logic        clk,
  input  logic        rst_n,        // asynchronous assert, release through the wake part's synchroniser
  input  logic        pd,           // 1 = asleep
  input  logic        start,
  input  logic        chal_bg,
  input  logic        chal_mode,    // 0: every row its checkerboard value; 1: slots 2 and later its complement
  input  logic [2:0]  chal_len,
  input  logic [19:0] chal_rows,    // row k in bits 4k+3:4k, shorted in that order
  input  logic        selftest,
  input  logic [15:0] sa_out,
  output logic [15:0] response,
  output logic        valid,
  output logic        ready,
  output logic        sleep,        // 1 = header off
  output logic        logic_sleep,  // 1 = logic switch off (pd, buffered: vddl ramps while the synchroniser counts)
  output logic        preb,
  output logic        eqb,
  output logic        wl_en,
  output logic        wen,
  output logic        wd,
  output logic        saen,
  output logic [3:0]  addr_a,
  output logic [3:0]  addr_b,
  output logic        en_b,
  output logic        wl_keep,      // 1 = wordline keepers on: from pd falling to the end of the wake count
  output logic        clamp         // 1 = the output clamps on: asleep, through the wake-up, and at once on pd or rst_n
);

  logic clk_wake, clk_logic, gated_rst_n, wake_clr_n, iso_n, awake, wake_done;

  knotrow_wake_switch u_wake_switch (
    .pd, .rst_n, .awake, .wake_done, .sleep, .logic_sleep, .wl_keep, .clamp, .iso_n, .wake_clr_n
  );

  knotrow_domain_drivers u_drivers (.clk, .wake_done, .clk_wake, .clk_logic, .gated_rst_n);

  knotrow_ctrl_std u_std (
    .clk_wake, .clk_logic, .gated_rst_n, .wake_clr_n, .iso_n, .start, .chal_bg, .chal_mode, .chal_len, .chal_rows, .selftest,
    .sa_out, .awake, .wake_done, .response, .valid, .ready, .preb, .eqb, .wl_en, .wen, .wd, .saen, .addr_a, .addr_b,
    .en_b
  );

endmodule
