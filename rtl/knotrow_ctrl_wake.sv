// knotrow controller, wake part (vdda, the wake switch's rail, on while pd is low): the pd and reset synchroniser
// and the wake count, five flops in a chain, all cleared by wake_clr_n (pd high, vdda below the detector's trip, or
// rst_n low: cells/knotrow_wake_switch.spice). Each output's 0 V level is its asleep level, so an unpowered vdda
// reads as asleep at the always-on gates it drives.
module knotrow_ctrl_wake (
  input  logic clk,
  input  logic wake_clr_n,    // asynchronous clear, released on vddc once vdda is up
  output logic awake,         // 1 = the header may turn on (sleep = ~(pd_b & awake) on vddc)
  output logic wake_done      // 1 = the count has ended: keepers and clamps off, isolation open, the gated part's
                              // clear released
);

  // awake rises at the 2nd rising edge after the clear releases (synchroniser); wake_done 3 edges later, while vddv
  // ramps (the logic switch has ramped vddl since pd fell): the count of rtl/knotrow_ctrl_aon.sv before the wake
  // part moved behind its own switch, as a shift chain
  logic awake_meta, wake_1, wake_2;
  always_ff @(posedge clk or negedge wake_clr_n)
    if (!wake_clr_n) {wake_done, wake_2, wake_1, awake, awake_meta} <= 5'b0;
    else             {wake_done, wake_2, wake_1, awake, awake_meta} <= {wake_2, wake_1, awake, awake_meta, 1'b1};


endmodule
