Design review
=============

Findings of the plan's review (shared/design-review.md, by number), what the design does about each,
and the run that covers it. "open" names the step of the work where it will be covered.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - fix
     - covered by
   * - A1
     - blocker
     - Every bench that shorts rows runs with mismatch (rows with samples = 2); expected bits are the
       final row's cell nodes of the same run.
     - benches challenge, wakeup (knotrow_measure.py compares with the cells), pair
   * - A2
     - blocker
     - Pull-up 0.15/0.26 um against access 0.15/0.13 um and pull-down 0.30/0.13 um: two shorted cells
       leave the complementary state.
     - bench pair at tt, ss_cold, ff_hot, sf_hot, fs_hot, 2 samples each (rows pair_resolves,
       pair_resolve_margin); retention at ff_hot only as far as memtest's write-then-read goes
   * - A3
     - major
     - sel_r is its own OAI22 gate per row, settled before wl_en; wl_en reaches the wordline through the
       same NAND2 and driver for either port; writes in ascending address order.
     - benches/decoder.sp (port A against port B on one row within 0.21 ps over 4 seeds; order skew
       change at most 0.07 ps); tests/ctrl_tb.sv write order; row order_independent
   * - A4
     - major
     - The ber and sequence benches must show the mismatch draw is kept across corners of one run.
     - open: statistics benches, with corners and mismatch closure
   * - A5
     - major
     - 4.0 pF of cap_cmim on vddv; header 24/0.3 um gives a recovery of 1.0 ns (tt) to 1.4 ns (fs_hot);
       droop judged at the wordline pulses and at sense.
     - benches/header.sp; wakeup prints vddv_droop_pct
   * - L1
     - blocker
     - rst_n: asynchronous assert, two-flop synchronous release; unused states go to SLEEP.
     - bench logic: reset_unknowns on the RTL and on the synthesised netlist (row logic_reset)
   * - L2
     - major
     - pd clears the synchroniser and every output into the gated domain without a clock.
     - bench sleep (clock stopped); tests/ctrl_tb.sv
   * - L3
     - major
     - pd aborts from any state; valid stays 0; double-edge outputs gated by pd ahead of their flops.
     - tests/ctrl_tb.sv (an abort at each of 44 half-cycles); the proof in scripts/synth_ctrl.tcl
   * - L4
     - major
     - start accepted only while ready; challenge latched on the accepting edge.
     - tests/ctrl_tb.sv; tests/test_plan.py (the benches' starts all land on ready edges)
   * - L5
     - major
     - preb and eqb low (precharge on) through sleep and wake-up.
     - tests/ctrl_tb.sv; bench wakeup (bitlines ramp with vddv)
   * - L6
     - major
     - Phase table with 2-cycle writes and shorts and a 3-cycle read; addresses move only with wl_en low
       for half a cycle; port B enable.
     - tests/ctrl_tb.sv (address rule on every edge)
   * - L7
     - major
     - Order row kept as a guard of the decoder and write order.
     - row order_independent; the forced-skew characterisation is open (with the model)
   * - L8
     - major
     - The model's valid waits for its counter and its VDDV ramp.
     - open: the timed model; wakeup prints vddv_ramp_ns for the comparison
   * - L9
     - minor
     - Output loads, skew and false-path constraints in the SDC.
     - open: the OpenROAD flow
   * - L10
     - minor
     - Selftest response is a per-column error mask, one start per background.
     - bench memtest (mask read after each background); tests/ctrl_tb.sv (non-zero mask)
   * - L11
     - minor
     - Recount: 76 flip-flops, 595 cells (the parallel row search and the selftest mask), above the plan's
       60 and 200.
     - build/ctrl/knotrow_ctrl_stat.txt
   * - V1
     - blocker
     - CPU: the full-macro benches run the controller's synthesised netlist in Icarus (d_cosim) behind
       kit-cell pins; all transistors cost 11.6 s per simulated ns (notes/controller-transistor-cpu.md).
     - core-minutes per bench in README.md
   * - V2
     - major
     - rows_equal_mismatch counted on the 16 Hamming-distance seeds.
     - open: bench hd
   * - V3
     - major
     - The sleep bench starts with vddv at 0 V: the whole supply stands across the header.
     - bench sleep
   * - V4
     - minor
     - sf_hot and fs_hot carry wcs resistors and capacitors (locked corners); a recorded wake-up run at
       ss, 1.08 V, 85 C sizes the wake count.
     - corners: signoff/knotrow.limits.toml; the ss 1.08 V 85 C run is open
