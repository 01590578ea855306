// Logic view of cells/knotrow_wake_switch.spice, the macro's hand-drawn always-on edge on vddc, for the logic
// benches; synthesis keeps it a black box and the transistor netlists place the circuit. Its rail detector is not
// modelled: vdda is taken as up at once when pd falls (the circuit releases wake_clr_n 0.5 to 2 ns later).
(* blackbox *)
module knotrow_wake_switch (
  input  logic pd,
  input  logic rst_n,
  input  logic awake,        // from the wake part (vdda)
  input  logic wake_done,    // from the wake part (vdda)
  output logic sleep,        // 1 = header off
  output logic logic_sleep,  // 1 = logic switch and wake switch off: pd, buffered
  output logic wl_keep,      // 1 = wordline keepers on: from pd falling to wake_done
  output logic clamp,        // 1 = the output clamps on: asleep, waking, and at once on pd or rst_n
  output logic iso_n,        // 0 = the gated part's outputs held at 0 by its isolation gates
  output logic wake_clr_n    // 0 = the wake part cleared
);
  wire pd_b = ~pd;
  assign logic_sleep = pd;
  assign wake_clr_n  = ~(pd | ~rst_n);
  assign sleep       = ~(pd_b & awake);
  assign clamp       = ~(pd_b & rst_n & wake_done);
  assign iso_n       = ~clamp;
  assign wl_keep     = ~(pd | wake_done);
endmodule
