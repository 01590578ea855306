// Logic view of cells/knotrow_domain_drivers.spice, the switched domains' clock and clear drivers: the clock pin's
// inverter on vdda, one clock driver in each domain, and the gated part's clear buffered on vddl. In the circuit the
// clock stops where it enters while pd is high (vdda off, held at 0 V); here it passes, and every flop it reaches is
// held cleared then. Synthesis keeps it a black box.
(* blackbox *)
module knotrow_domain_drivers (
  input  logic clk,
  input  logic wake_done,    // from the wake part (vdda)
  output logic clk_wake,     // the wake part's 5 flops (vdda)
  output logic clk_logic,    // the gated part's flops (vddl)
  output logic gated_rst_n   // the gated part's asynchronous clear (vddl)
);
  assign clk_wake    = clk;
  assign clk_logic   = clk;
  assign gated_rst_n = wake_done;
endmodule
