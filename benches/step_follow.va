// Bench-side step control for the full-macro decks, not part of the macro: one terminal that carries no current,
// on a net of its own driven by the bench. While that net is above half a volt it bounds ngspice's time step to fine;
// below, the transient's own step limit holds. The decks' generators write the net's level from the plan's event
// times (notes/full-macro-step-windows.md).
`include "disciplines.vams"

module step_follow(ctl);
  inout ctl;
  electrical ctl;
  parameter real fine = 1e-10 from (0:inf);

  analog begin
    I(ctl) <+ 0.0;
    if (V(ctl) > 0.5)
      $bound_step(fine);
  end
endmodule
