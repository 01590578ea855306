// Bench-side step control for the statistics decks, not part of the macro: one terminal, on ground, that carries no
// current. Inside four windows that repeat every period it bounds ngspice's time step to fine; outside them the
// transient's own step limit holds. The windows cover each short's control edges and its fight; the spans between,
// where no node moves, are the ones a 100 ps limit filled with points at two Newton iterations each
// (notes/statistics-bench-cpu.md). Times in seconds from the first short's reference edge.
`include "disciplines.vams"

module step_window(p);
  inout p;
  electrical p;
  parameter real first = 5.1e-9;          // the first short's S0 output edge
  parameter real period = 15e-9 from (0:inf);
  parameter real fine = 1e-10 from (0:inf);
  parameter real w1a = -0.3e-9;  parameter real w1b = 1.0e-9;    // addresses and precharge back
  parameter real w2a = 2.2e-9;   parameter real w2b = 3.2e-9;    // precharge and equaliser released
  parameter real w3a = 4.7e-9;   parameter real w3b = 8.0e-9;    // wordlines up: the fight
  parameter real w4a = 12.2e-9;  parameter real w4b = 13.2e-9;   // wordlines down
  real phase;

  analog begin
    I(p) <+ 0.0;
    phase = $abstime - first - period * floor(($abstime - first - w1a) / period);
    if ($abstime >= first + w1a &&
        ((phase >= w1a && phase < w1b) || (phase >= w2a && phase < w2b) ||
         (phase >= w3a && phase < w3b) || (phase >= w4a && phase < w4b)))
      $bound_step(fine);
  end
endmodule
