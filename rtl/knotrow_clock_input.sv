// Logic view of cells/knotrow_clock_input.spice, the macro's clock input: an inverter on vdda, then one clock driver
// in each switched domain. In the circuit the clock stops where it enters while pd is high (vdda off, held at 0 V);
// here it passes, and every flop it reaches is held cleared then. Synthesis keeps it a black box.
(* blackbox *)
module knotrow_clock_input (
  input  logic clk,
  output logic clk_wake,    // the wake part's 5 flops (vdda)
  output logic clk_logic    // the gated part's flops (vddl)
);
  assign clk_wake  = clk;
  assign clk_logic = clk;
endmodule
