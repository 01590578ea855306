Design review
=============

Findings of the plan's review (shared/design-review.md, by number), what the design does about each,
and the run that covers it. "open" names the step of the work where it will be covered. R1 and R2 come
from a second reading of the plan; both cases held.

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
     - tests/ctrl_tb.sv (an abort at each of the 54 half-cycles of a 5-row challenge); the proof in scripts/synth_ctrl.tcl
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
     - Phase table with 2-cycle writes and a 3-cycle read, shorts now 3 cycles (R1); addresses move only
       with wl_en low for half a cycle; port B enable.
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
     - Recount: 77 flip-flops, 611 cells (the parallel row search and the selftest mask), above the plan's
       60 and 200.
     - build/ctrl/knotrow_ctrl_stat.txt
   * - V1
     - blocker
     - CPU: the full-macro benches run the controller's synthesised netlist in Icarus (d_cosim) behind
       kit-cell pins; all transistors cost 11.6 s per simulated ns (notes/controller-transistor-cpu.md).
     - core-minutes per bench in doc/results.md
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
   * - R1
     - blocker
     - A pair near balance must resolve before its wordlines fall at the slowest corner, or the two rows
       can settle apart. With a 2.5 ns pulse, the pair 35 nV either side of balance (1e-6 miss rate,
       bounded by one access device's sigma of 27.9 mV) was unresolved at ss_cold and both rows ended
       unequal (notes/short-pulse-ss-cold.md). A short now takes 3 cycles with the wordlines up 7.5 ns.
     - bench pair_balanced at all five corners: a search for the column's balance point, then runs at
       +-35 nV (rows pair_balanced_resolves, pair_balanced_decided, pair_balanced_margin); bench pair with
       the 7.5 ns pulse
   * - R2
     - blocker
     - A controller that writes every row with the background alone answers a constant, and the
       full-macro benches saw nothing: their expected bits come from the final row. challenge and wakeup
       now read every challenged row's cells 1 ns before the first short and count each cell that does
       not hold (r + c) mod 2 xor background in errors and in write_errors.
     - rows written_typical, written_corners; tests/test_measure.py (a row written without its parity);
       tests/planted/wd_no_row_parity.patch makes tests/ctrl_tb.sv fail (test planted_wd_no_row_parity),
       and, run once by hand, the wakeup bench at tt with that patch gave write_errors 32 and errors 32
       in both samples while rows_equal stayed 0

Review of the first cut
-----------------------

Findings C1 to C12 of the review of the first cut (shared/review-first-cut.md, by number). "open" names what
is still to be built; each open item stands on signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - fix
     - covered by
   * - C1
     - blocker
     - Profiled with ngspice ``rusage all`` and perf (notes/macro-bench-cpu.md). Causes found and fixed: the
       operating point swept the whole matrix once per .ic node at every iteration (530 .ic nodes: 96 s of a
       60 ns cut), now one .ic (vddv) and memtest's 272 tilted latch nodes; the header was on at the operating
       point (notes/asleep-header-on-at-start.md); SPARSE 1.3 replaced by KLU; the sleep bench's step may grow
       to 1 ns once its clock has stopped. Tried and dropped: a larger transient step limit (150 ps to 1 ns,
       gear and trap, trtol 1, 3 and 7) stopped with 'timestep too small' while the array powered up; a
       sine clock source had fewer time points and as many Newton iterations. A clock edge made every device of
       the macro iterate; the clock now feeds the controller's model as a digital net. What is left is PSP device
       evaluation: about 2,950 instances in the full macro, about 9 s of CPU per core and short in the statistics
       benches.
     - the CI run of 0a0410a: 36.8 minutes wall and 215.6 core-minutes against 88.5 and about 550. Since then
       the clock enters the co-simulation as a digital net, which halved the full-macro benches, and the
       statistics benches came in: the CI run of 9456ccf took 59 minutes and 468 core-minutes; with the extracted
       column in every bench the CI run of 8796790 took 102 minutes and 784 core-minutes; with the background
       held by behavioural sources in place of .ic, save lines of 64 names and the statistics decks' step limit
       in windows, the CI run of 5638b52 took 89 minutes and 696 core-minutes (doc/results.md), every figure as before,
       still over the aims of 30 and 200 (signoff/pending, ci_time); the same seeds before and after at tt in
       notes/macro-bench-cpu.md, the extraction's cost and the later cuts in notes/statistics-bench-cpu.md
   * - C2
     - major
     - benches/wordline_skew.sp (forced skew of row 8's wordline against row 3's, -10 to +10 ps, each row its own
       copy of the decoder's row driver, nominal; the balance point's move in mV per ps), wordline_skew_flips.sp
       (the same with mismatch), decoder_skew.sp (the decoder's own row-pair skew with mismatch). At the first
       cut's drivers the order set an estimated 6.7 % of bits at tt and 9.5 % at ff_hot; the row NAND2 and driver
       are now drawn at 4x the area for matching, which halves the skew sigma (notes/wordline-order-drivers.md):
       3.7 % at tt, 5.8 % at ff_hot
     - benches wordline_skew, wordline_skew_flips, decoder_skew at all five corners (stretch rows
       wordline_sensitivity, wordline_skew_flips, decoder_pair_skew_sigma); the CI run recorded in doc/results.md
   * - C3
     - major
     - the statistics benches (hd, ber, sequence) print per instance the share of ones and the share of a
       short's fights won by the data of the row whose wordline crossed half the supply first
     - own row first_risen_share (hd, 16 seeds, mean 45 to 55 %); the CI run recorded in doc/results.md
   * - C4
     - major
     - benches/column_rw.sp: every cell of column 0 written and read with mismatch, both backgrounds, at the
       controller's 2-cycle write and 3-cycle read, each write flipping its cell, each read checked at the
       capture edge; the drawn column (extracted) on the core's drivers and the decoder's row circuit per row
     - own row column_write_read in signoff/knotrow_column.toml, five corners, 2 samples; tests/test_column_measure.py,
       tests/test_column_timing.py; the CI run recorded in doc/results.md
   * - C5
     - minor
     - wakeup bench: wake_margin_ns, the first wordline rise less the latest of vddv and all 32 bitlines at
       95 %, gated at 10 ns or more (the slowest header ramp); `make wakeup-ss-hot` runs the macro's wake-up at
       ss, 1.08 V, 85 C, recorded in notes/wakeup-ss-hot.md
     - own row wakeup_margin, five corners, 2 samples; tests/test_measure.py, tests/test_measure_ngspice.py
   * - C6
     - minor
     - benches/pair.sp rebuilt: rows 3 and 8 of knotrow_column with its precharge, equaliser, write driver and
       sense amplifier, vddv from knotrow_header switched on by sleep, a driver per row, written then shorted at
       the controller's timing
     - rows pair_resolves and pair_resolve_margin, five corners, 2 samples; the planted fault
       bitcell_pullup_logic_width fails pair_resolves; the CI run recorded in doc/results.md
   * - C7
     - major
     - The controller split into an always-on part (vddc: synchronisers, wake count, the switches' sleep, isolation,
       response and valid) and a gated part on its own logic switch (vddl), reset by the wake-up
       (doc/controller_split.md), after a review of the change (below, S1 to S6). Asleep at ff_hot the controller
       now takes 833 nA from vddc against 4.09 uA; the 200 nA aim is not met (S1).
     - sleep bench (sleep_na, controller_na); signoff/pending (controller_na)
   * - C8
     - major
     - benches/knotrow_measure.py: a missing, failed or NaN valid time counts in errors, write_errors,
       unequal_columns and the flips it feeds, and in memtest every cell of that background; ready is
       checked in memtest whatever happened to valid; a name printed twice, a number that does not parse
       whole and the ngspice 45 ' meas tran X ... failed!' line are read as failures; wake_ns, pj_per_bit,
       vddv_ramp_ns and vddv_droop_pct are computed by the post script from the deck's raw measures.
       scripts/logic_figures.sh exits non-zero when the reset test fails.
     - tests/test_measure.py (each case), tests/test_measure_ngspice.py (what ngspice 45 prints, and the
       wakeup deck's own measure lines on a synthetic deck with known edges, charge and minima),
       tests/planted/logic_figures/ (ready stuck low; addresses cleared only on the clock): make test
   * - C9
     - minor
     - the statistics benches print the agreement of neighbouring columns' bits per instance. The column is now
       drawn with a vddv strap between one column's blb and the next column's bl: an extraction of three abutted
       columns gives 0.425 fF between them (design review L5 below), against the 2 fF estimated; each column is
       extracted alone, so the simulated array still has no coupling between columns
     - open for the coupling itself: signoff/pending (neighbour_coupling); the agreement in the CI run recorded
       in doc/results.md
   * - C10
     - minor
     - signoff/knotrow.toml lists leaf cells only: the drawn column (with its layout key) and the schematic
       decoder, header and controller; the decks .include the array, core and macro from cells/
     - every bench of the CI run (signoff prints the leaf cells it supplied)
   * - C11
     - minor
     - fixed in shared/architecture.md
     - none needed
   * - C12
     - minor
     - tests/ctrl_reset_tb.sv: pd and rst_n start unknown and get real edges between clock edges; pd, and
       later rst_n, also arrive in a short's wordline pulse with the clock running; outputs checked 0.5 ns
       after each edge, before any clock edge, for unknowns and for their cleared levels
     - bench logic (row logic_reset); tests/planted/logic_figures/addresses_cleared_on_clock.patch, which
       the former test passed

Review of the drawn column
--------------------------

The drawn column (layout/knotrow_column.tcl) was read against the specification, the plan's layout part and the
first cut's review by a reviewer who had no part in it, with its own decks on the extracted column (nominal,
the pair (3, 8) of benches/pair_balanced.sp at tt and fs_hot) and an extraction of three abutted columns. Its
findings L1 to L8 and what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - finding and fix
     - covered by
   * - L1
     - major
     - The drawn bitline carries 20.3 fF of wire (22.0 fF with the dummy rows), against the schematic's 9 fF
       estimate: 11.2 fF to vddv (the adjacent vddv strap and the NWell under the line), 4.0 fF to vss. In the
       reviewer's pair deck at fs_hot (35 nV from balance) the resolve time rose from 3.74 to 6.12 ns and the
       margin before the wordline falls dropped from 3.80 to 1.42 ns (limit 0.5 ns). Not changed: the margin
       holds; moving bl/blb off the vddv straps or sharing the bitline contacts between mirrored cells (a
       redrawn cell) would lower it.
     - rows pair_resolve_margin and pair_balanced_margin at every corner on the extracted column; the CI run
       recorded in doc/results.md
   * - L2
     - major
     - The benches' wordline and control loads were the first cut's estimates (6 fF of wordline wire against
       26.4 fF drawn over 16 columns), and the array's and core's wire estimates would count the drawn wire
       twice. Fixed: the array's wordline and the core's preb, eqb, wen and saen wire estimates are gone (the
       drawn columns carry them); every fixture's other-column loads come from this column's extraction
       (1.65 fF of wordline, 1.55 preb, 1.28 eqb, 1.51 wen, 3.92 saen, 3.07 d a column); the column benches drive
       each row through the decoder's own row circuit (benches/row_driver.inc).
     - benches wordline_skew, wordline_skew_flips, decoder_skew, column_rw, pair and pair_balanced; the CI run
       recorded in doc/results.md
   * - L3
     - major
     - No dummy row: wl_0 and wl_15 carried 1.460 and 1.412 fF a column against 1.651 fF, so the edge rows
       rose 1.4 and 1.8 ps early at tt (about 52.5 to 53.6 % of fights won by an edge row against an inner one,
       the same in every instance). Fixed: a dummy row below row 0 and above row 15
       (cells/knotrow_dummycell.spice: the bitcell with its wordline on vss and qb tied to vddv, so that its
       state is set and no latch waits on the operating point; the top one mirrored so that each bitline sees
       one low node behind an off access device); every wordline now carries 1.651 fF.
     - the extraction (signoff extract); DRC and LVS of signoff/knotrow_column.toml (142 devices)
   * - L4
     - minor
     - benches/pair_balanced.sp stopped its search when the split was under 1 uV; at ss_cold on the drawn
       column it stopped inside a bracket of 0.336 to 0.397 mV, so both signs of the set imbalance gave the
       same rows (pair_balanced_undecided = 1). Fixed: the search stops on the bracket's width only. At ss_cold it
       then closes on a balance point where the pair is still at mid-rail 2.5 ns into the pulse, and the runs
       35 nV either side still give equal rows: the test sits at the solver's resolution on the drawn column
       (notes/pair-balanced-precision.md; reltol 1e-4 tried and undone).
     - signoff/pending (knotrow:spec:pair_balanced_decided); pair_balanced_resolves and pair_balanced_margin
       at every corner
   * - L5
     - minor
     - blb of one column couples 0.425 fF to bl of the next across the vddv strap (the facing Metal1
       bitline-contact pads), four times bl to blb within the column; the reviewer's two-column deck moved the
       balance point by 1.47 mV (0.015 sigma), so neighbouring bits agree at most about 50.6 %. The simulated
       array has no coupling between columns (each column is extracted alone).
     - signoff/pending (neighbour_coupling)
   * - L6
     - minor
     - The plan gives the sense amplifier's input pair dummies; none are drawn. At the 3.00 um pitch a dummy
       finger either side of the pair leaves no path for the latch gates down to the inverters, so it needs a
       redrawn StrongARM. The pair's surroundings are mirror images (x_bl 2.042 fF, x_blb 2.059 fF); the
       reviewer's estimate of the offset this leaves is about 1 mV against a read split near full rail.
     - signoff/pending (sense_pair_dummies)
   * - L7
     - minor
     - No supply entry is drawn and resistance is not extracted: about 28 ohm of vss strap end to end, 18 ohm
       of wordline, 33 ohm of via stack to each access gate (estimates); about 0.9 mV from row 0 to row 15 at
       an assumed 50 uA a fighting cell. The macro's grid comes with a drawn macro; not part of this column.
     - none: estimates only
   * - L8
     - minor
     - The sense amplifier's vss rail R4 had no substrate tie. Fixed: two ties under its ends, mirror images.
     - DRC and LVS of signoff/knotrow_column.toml

Review of the controller split
------------------------------

The split (doc/controller_split.md) changes the architecture, so it was reviewed before it was built, from the
requirements and the change alone, working power-up of the gated logic, isolation order, a pd abort in every state
and half cycle, reset, the leakage budget and the existing benches' timing. The review's own runs were small kit-cell
decks and a synthesis of the listed always-on part, outside the project. Findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - S1
     - major
     - The listed always-on part, synthesised and asleep at ff_hot: 783 nA, 3.9 times the 200 nA aim (a dfrbpq_1
       leaks 20.7 to 25.8 nA). Built with kit cells: 68 cells, 26 flops, 833 nA with the logic switch's 15.4 nA.
       Kit latches for the response (dlhrq_1, 16.1 nA) would save about 205 nA but race the selftest word at the
       capture edge; synthesised, not kept. Meeting 200 nA needs custom latches: not built.
     - sleep bench (controller_na); signoff/pending (controller_na)
   * - S2
     - major
     - pd at the capture edge: iso_n falls within the setup and hold of the response flops and valid, so valid could
       end 1 with a mixed or old response (the unsplit controller had the same race). Fixed: the response loads at the
       capture edge and valid rises at the falling edge after it, only if iso_n is still 1; valid comes 2.5 ns later
       (wake_ns 110.1 ns at tt against 107.6).
     - tests/ctrl_tb.sv (pd stepped 50 ps at a time across both edges, 71 times); wakeup bench (wake_ns)
   * - S3
     - major
     - Gated flops on the core's vddv: 5.9 and 10.3 fC a flop at the clock's edges, 57 and 99 mV on its 5.5 pF at the
       wordline rise and the sense enable, on top of the measured droop; the co-simulated logic draws nothing, so no
       bench would see it. Fixed: the gated part has its own switch from vddc on the same sleep
       (cells/knotrow_logic_switch.spice, 32/0.3 um in 16 fingers, 4 pF), its pin cells on it.
     - benches/ctrl_smoke.sp (vddl ramp 8.6 ns, deepest clock-edge dip 63 mV at tt); wakeup bench (droop,
       pj_per_bit)
   * - S4
     - minor
     - Yosys folds each word bit's isolation AND into the response's hold mux (select = isolated capture). Accepted:
       with the select high the kit mux2_1 cuts both A0 stacks, so a floating input draws no current and reaches no
       flop.
     - scripts/check_ctrl_netlist.py (make ctrl, test unit_ctrl_netlist)
   * - S5
     - minor
     - The synthesis proof that pd forces the double-edge outputs to 0 fails once their AND takes gated_rst_n, a flop
       output. Fixed: the proof runs on the gated module with gated_rst_n = 0, and a selection checks that wake_done
       is cleared by awake_clr_n.
     - scripts/synth_ctrl.tcl (make ctrl)
   * - S6
     - minor
     - A gated flop left on the always-on reset keeps its value in simulation but powers up random in silicon.
       Fixed: the RTL bench deposits X into every gated flop while asleep and fails on any X after the wake-up; a
       netlist check holds every one of the 53 gated flops on gated_rst_n.
     - tests/ctrl_tb.sv, tests/ctrl_reset_tb.sv; scripts/check_ctrl_netlist.py

Cases the review worked that held: power-up (gated_rst_n at 0 V from vddc holds every gated flop cleared as its
supply rises, and the output ANDs keep wordlines and write off and precharge on); ready rising at the same edge as
before; the release of gated_rst_n against the negedge flops (their first D that differs from reset comes a cycle
later); isolation of every gated-to-always-on net, with no crowbar current at a mid-rail input; always-on-to-gated
nets reaching gates only; a pd in IDLE, CHECK, W0 to R2 and SELFTEST at either half cycle; rst_n awake or asleep,
alone or with pd; the sleep current staying the header's off-current. Found while building and left open then: the gated
controls floated to 0.2 to 0.4 V while vddl ramped (notes/gated-outputs-vddl-ramp.md), fixed since by the always-on
gates on the array's controls (D7 below). gated_rst_n drives about 60 pins through one buf_1 in the synthesised netlist of the
transistor benches; the flow bench buffers and routes it and times its release (recovery and removal checks).

Review of the controller timing
-------------------------------

The timing change (doc/controller_timing.md) changes the architecture, so it was reviewed before it was built, from
the requirements and the change alone, by three reviewers each given one part: the wake-up and a pd at every half
cycle; the read at ss_cold, fs_hot and sf_hot with the self-timed sense enable, and reads back to back; the writes and
the transitions between operations. Their runs were small decks outside the project (a logic switch alone, a cell on
25 fF of bitline at sf_hot, write after write on the column fixture at ss_cold, nominal). The proposal they read had
one-cycle writes (address at the rising edge, data and wordline at the falling edge) and a one-cycle read (capture at
the rising edge after R). Findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - T1
     - minor
     - The count now ends 15 ns after sleep falls, and vddl's ramp was known at tt only (8.6 ns); estimated 11.8 ns
       at ss_cold and 13.8 ns at ss, 1.08 V, 85 C with a lumped load. The gated flops stay cleared from vddc until the
       count ends and act first at the next edge, 5 ns later, so it holds. Measured (benches/ctrl_smoke.sp, all
       transistors): 11.1 ns at ss_cold and 13.5 ns at ss, 1.08 V, 85 C, against the count's 15.2 ns.
     - benches/ctrl_smoke.sp run by hand at ss, 1.08 V, -20 C and 85 C (doc/controller_timing.md)
   * - T2
     - major
     - One-cycle writes changed the address at the rising edge where the previous row's wl_en fell. The select path
       (predecode NAND2 and OAI22, or NAND3 and OAI22 for en_b) has fewer stages than wl_en's (XOR, AND, the core's
       two inverters): at S0 after the last write, or at the first selftest read after the last pair write, the new
       row's wordline can pulse while the write driver still drives the other row's data (a write flips a cell in
       0.13 to 0.26 ns at ss_cold). Fixed: writes keep W0 and W1 (2 cycles); an address changes only half a cycle
       after wl_en fell, and wl_en rises half a cycle after it.
     - tests/ctrl_tb.sv (an address or en_b moving while wl_en is high or within half a cycle after it fell is a
       violation), RTL and netlist; memtest (every cell, both backgrounds, five corners); column_rw
   * - T3
     - major
     - The same race in the one-cycle read: in the selftest the next row's address changed at the edge where the
       previous read's wl_en fell, with one bitline of every column pulled to near 0 V by that read and the next
       row's cell holding the opposite value. Fixed: the read takes 2 cycles and its wl_en falls at R1's falling
       edge, half a cycle before the next address.
     - as T2
   * - T4
     - major
     - The one-cycle read captured sa_out 2.5 ns after the falling edge that raised wl_en and saen: the controller's
       output stages (about 0.6 ns), the decoder (0.34 ns), the split to 100 mV (about 0.1 ns), the StrongARM (up to
       0.86 ns) and the path to the capture flops (about 0.5 ns) leave no window for the sense timer at ss_cold, and
       the flow's SDC would have timed the path at 7.5 ns and passed it. Fixed: the capture is at the rising edge
       after R1, 7.5 ns after saen rises, which is what the SDC checks.
     - flow bench (flow_setup_slow, flow_setup_fast); benches/read_split.sp (sense outputs settled before the
       capture edge, at every corner)
   * - T5
     - minor
     - Constants outside the RTL follow the count: knotrow_plan.WAKE_CYCLES (pd falling to the first accepting edge),
       benches/ctrl_smoke.sp's ready edge, the datasheet's wake-up diagram and formula. Fixed with the RTL.
     - tests/test_plan.py (every start of the full-macro decks against the RTL); tests/test_column_timing.py and
       tests/test_statistics_timing.py (the column and statistics decks' sources against the RTL, half cycle by
       half cycle)

Cases the reviews worked that held: the count against the vddv ramp at ss_cold and at ss, 1.08 V, 85 C (3.1 to 4.4 ns
to spare) and the wake-up margin (about 16.8 ns); a slower clock, a late clock, a clock stopped in the count or in an
operation; a pd at every half cycle of a 2-row challenge (every control forced to 0 through its AND, valid never 1
with a stale or partial response); rst_n during the count; start held through the wake-up; the split the sense
amplifier needs (6 sigma of 13 mV is 78 mV, so 100 mV holds), precharge and equaliser off before the wordline rises at
fs_hot, the SR latch holding sa_out as saen falls; the read after the last short; a write after a write of the
complementary row with the data at the wordline's edge (row 5 flipped 0.26 ns after its wordline at ss_cold, row 4
undisturbed), moot since the writes keep W1's restore; the shorts' timing and the data every row holds at S0.

Review of the built specification
---------------------------------

The built specification was read and run as a whole (CPU, energy budget, power sequencing, benches, the timed model):
findings D1 to D24. The timing change above and the benches' cuts answer D1, D5 and D9 to D12; the energy step (the
decap, the bitlines, the keepers and the buffers sized; the array's controls isolated on vddc), the datasheet's input
pulses and the bias figure answer D2 to D4, D6 to D8 and D13 (D3 in part); the timed model's step D14 to D24 (D24 in
part, below); the others are open,
each named on signoff/pending or in README.md where it bears on a figure. Findings answered so far:

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - D1
     - major
     - CI took 96 minutes and 687 core-minutes on 8 cores, about five hours on the project's 2-core machines, and a
       run over 120 minutes does not land. Fixed in part: the controller's timing (T1 to T5), the statistics benches
       cut to what their rows need, the benches that are evidence rather than limits moved to make targets
       (benches/evidence/), the wake-up bench's model parameters taken from its own transistor run, memtest at a
       0.5 ns step limit and trtol 15 and the challenge deck at trtol 15 (notes/memtest-step-control.md,
       notes/full-macro-trtol.md), the column's configuration beside the macro's faults. The budget met: 33 minutes
       and 248.0 core-minutes on 8 cores; still about 2 hours on a 2-core machine (signoff/pending, ci_time).
     - the CI run of 24469d3 (doc/results.md, CPU); .ci/run prints each bench's runs and minutes (scripts/ci_bench_times.py)
   * - D5
     - major
     - The read was full swing: the sense amplifier fired 2.5 ns after the wordline, bl at 1.3 mV. Fixed in part:
       knotrow_sense_timer fires it once the bitlines are split by about 100 mV at the worst corner, and the read
       takes 2 cycles; the wordline still stays up until R1's falling edge, so the bitline still swings (the energy
       is open).
     - benches/read_split.sp (rows read_split, read_settle, read_right at every corner, 2 samples)
   * - D9
     - minor
     - memtest started each cell in a drawn state, so about half the cells were written one way only. Fixed: it starts
       from the complement of the first background; the first selftest flips every cell, the second flips it back.
     - memtest (row write_read, five corners)
   * - D10
     - minor
     - Energy was integrated to the capture edge, the row says to valid. Fixed: from pd falling to valid rising.
     - wakeup (row energy_per_bit); tests/test_measure_ngspice.py (the synthetic deck's charge to valid)
   * - D11
     - minor
     - signoff's summary reads 'on the schematic' for rows run on the extracted column. A tool item: a pending row
       whose reason starts with 'tool:'; README.md's tables name each figure's netlist.
     - signoff/pending (summary_netlist_label)
   * - D12
     - minor
     - The statistics decks' fine-step window ends 3.3 ns after the wordlines rise, while a near-balanced pair
       regenerates for up to 6.5 ns (fs_hot). Shown: ber with the fight's window held to the wordlines' fall, on
       the ber bench's 16 seeds, gave the same cell levels as the CI run of 293777c, 0 of 1,536 apart; the window
       is kept.
     - make statistics-window (benches/compare_bits.py, tests/test_compare_bits.py); doc/results.md
   * - D2
     - major
     - 4 pF of decap, charged from 0 V at every wake-up, took 0.36 pJ of the 1.07 a bit. Fixed: sized by the dip it
       leaves and the rows it feeds, first 1.5 pF (0.852 pJ a bit at tt, the CI run of 58f4fc3), then, with the
       lighter bitlines (D3), 1.0 pF: the deepest dip 8.8 to 9.2 % at tt and 10.9 to 11.0 % at ff_hot, no deeper than 1.5 pF
       left on the old bitlines (9.6 and 11.5 %). With the keepers, bitlines and buffers: 0.723 and 0.724 pJ a bit at
       tt (34 % under the limit; target 0.75). Every row met or pending as before (pair_balanced_decided missed at all five corners in
       that run, from its search's 6-digit bracket; with the bracket at full precision, the CI run of 6c93875, at
       ss_cold and sf_hot as before).
     - wakeup (energy_per_bit, vddv_droop_pct), pair, memtest, challenge, wake_count: the CI run of c10cc48;
       notes/decap-sizing.md (4, 2, 1.5 and 1.0 pF)
   * - D3
     - major
     - The drawn bitlines were 22 fF, half of it the vddv strap 0.28 um away and 10.1 um of stub past the sense
       amplifier's input. Fixed in part: the lines end at their last vias and run 0.38 um from the straps (0.48 um is
       the most the cell's wordline via stack, between bl and the vss line, leaves; 0.38 gave the least total): bl
       17.56, blb 17.67 fF (0.60 % apart, limit 1 %). The review's 13 fF is not reached. The wordline-order
       sensitivity rose as expected: the drawn column's is now 61 % of the schematic's (52 % before), -3.08 mV/ps at
       tt (-2.56), and the hd bench's first-risen share is 52.1 % (52.4 % before).
     - signoff/knotrow_column.toml (DRC, LVS, bitline_cap_match); make wordline-order on commit 2a0ad18; hd (the CI
       run of c10cc48); notes/column-layout-rules.md
   * - D4
     - major
     - Each raised row drew 24.7 uA through its keeper (gate on vddv) against its driver, 0.74 pJ a challenge. Fixed:
       the keepers' gates are on wl_keep, which the controller's always-on part drives from vddc: high asleep,
       through the vddv ramp and the wake count, low from wake_done, high again at once with pd. 0.64 pJ a challenge
       less at tt (wakeup bench, 0.852 to 0.812 pJ a bit); the first wordline 0.115 to 0.120 V in the ramp at tt
       (0.20 V before, the keepers now at the full vddc through it).
     - wakeup; gated_outputs (row wordline_ramp_lift); tests/ctrl_tb.sv (wl_keep high whenever asleep, low at every
       wordline); scripts/synth_ctrl.tcl (wake_done = 0 forces wl_keep 1)
   * - D6
     - minor
     - The control buffers were buf_8 and buf_4 by habit. Fixed: each sized by its restore and edge at ss_cold with
       half the time the array gives it to spare (benches/control_buffers.sp, make control-buffers): preb buf_4 (a
       read swing back within 10 mV in 1.18 ns of 2.5), eqb and wen buf_1; saen (its edge times the StrongARMs) and
       wd, wdb kept: 0.32 pJ a challenge less at tt (wakeup bench on 2a0ad18 with 1.5 pF: 0.7885 to 0.7686 pJ a bit).
     - make control-buffers; notes/control-buffer-sizing.md; read_split, memtest and wakeup in the CI run of c10cc48
   * - D7
     - major
     - While vddl ramped (and again as it decays) the gated part's outputs floated: wl_en about 0.2 V, wen 0.15 V.
       Fixed: the last gate of preb, eqb, wl_en, wen and saen is the always-on part's and2_1 with iso_n (wake_done),
       on vddc; the gated part hands over its raw values. On transistors (the controller, header, decoder and the
       core's input stages) at ff_hot and ss_cold the controls stay under 4.6 mV in the ramp and 0.3 mV in
       the decay, the wordlines under 64 mV in the ramp; the controller's leakage asleep at ff_hot rose from 839.1 to
       885.7 nA (the five gates and wl_keep's inverter; reported, not bound).
     - gated_outputs (rows gated_controls_ramp, gated_controls_decay), sleep (controller_leakage); scripts/synth_ctrl.tcl
       (wake_done = 0 forces the five to 0); scripts/check_ctrl_netlist.py (every gated net enters an iso_n gate)
   * - D8
     - minor
     - The datasheet gave no shortest pd or rst_n pulse and did not say that ready rises half a cycle before valid.
       Fixed: at least 1.0 ns with edges under 0.5 ns (the kit flop's reset pulse at slow: 0.17 ns at a sharp edge,
       0.85 ns at 0.52 ns), and wait for valid, not ready, before pd. From the RTL and the kit's Liberty, not
       simulated.
     - doc/datasheet.md, Controller timing
   * - D13
     - minor
     - No figure showed bias by bit position over instances. Fixed: the hd bench writes each instance's bits and
       .ci/run prints the share of ones at each of the 128 positions over the 32 instances, and at each column:
       the worst column 57.0 % (sigma 3.1 %), the worst position 28.1 % of 32 (sigma 8.8 %); in the CI run of
       6c93875 43.8 % and 18.8 %.
     - scripts/bit_bias.py (tests/test_bit_bias.py); doc/results.md, Statistics

Found while building the energy step, with the run that covers each:

- pair_balanced's search carried its bracket in 6-digit variables; at the redrawn column's 4.47 mV balance point it
  could not close (undecided at all five corners in the CI run of c10cc48). Fixed: the bracket in ngspice's
  constants plot; decided at tt, ff_hot and fs_hot again in the CI run of 6c93875 (notes/pair-balanced-precision.md).
- The column fixture's keepers, tied off, let the planted bitcell_pullup_logic_width fault's pair run stop on a
  time step too small in the vddv ramp (CI run of ed68d1c). Fixed: the fixture's keepers on wl_keep from a wake_done
  source; the fault caught in the CI runs of c10cc48 and 6c93875 (notes/keepers-after-wake-count.md).
- The read's precharge releases 26 ps before its wordline at ss_cold (control_buffers, nominal). Open, no row bounds
  it: signoff/pending, read_precharge_release.

The timed model's step answers D14 to D23 and the Liberty view and timing table of D24 (its LEF and the whole
macro's layout stood then on signoff/pending, macro_lef_layout; built since, signoff/knotrow_macro.toml). The run that covers each is the CI run of d0e502e (make
test and the sign-off) unless a row names another:

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - D14
     - major
     - Unknown challenge inputs gave definite answers. Fixed: model/knotrow_macro.sv reports X on start, selftest or
       any chal_* at an edge that samples it as an error and makes every output and cell X until rst_n; the RTL's
       CHECK state takes the accepting branch only on a definite chal_ok (an unknown one refuses), so RTL and
       netlist agree.
     - make hostile (model/hostile_tb.sv: X on each of the 25 challenge inputs and on start, X with start low)
   * - D15
     - major
     - X on start, clk or pd changed nothing; rst_n and pd both X turned the header on. Fixed: X on rst_n, or on pd
       or clk while rst_n is not low, is an error with the outputs X until rst_n is low with the supplies up.
     - make hostile (X on pd, rst_n, clk)
   * - D16
     - major
     - With a ramp longer than the count the model held its clock and answered correctly late. Fixed: the count ends
       on time (the model reads it from wl_keep, a controller port); a short count is an error with its margin, the
       writes meet a half-powered array and the answer is X.
     - make hostile (a 60 ns ramp); tests/test_model_bench.py (a 40 ns ramp: valid on time, the bits x)
   * - D17
     - major
     - No timing checks. Fixed: setup and hold of start, chal_* and selftest from the Liberty view at slow with the
       SDC's uncertainty (1.7 and 0.35 ns), the clock's period and phases, pd and rst_n pulses of 1 ns, recovery and
       removal (warnings), in a specify block and as processes (Icarus ignores timing checks).
     - make hostile (hold 1 ps, setup 1 ns, 10 ps glitches, 250 and 400 MHz)
   * - D18
     - minor
     - No supply pins, a global parameter file, a hierarchical reference into the controller. Fixed: knotrow_macro
       with vdd, vddc and vss; PARAMS as a module parameter with +params as an override and a seeded default draw
       (SEED, 0 from the instance's path); the count read from a port.
     - make hostile (two default instances differ, two on one seed agree; supplies lost)
   * - D19
     - minor
     - The latency's independence of the ramp was unstated, the strength equations lived in the bench, the fight's
       quantity was not a time. Fixed: the datasheet says what model_agreement compares; the fight is the pair's
       balance in mV, its equation in the model from each device's draw and the pair's weights.
     - doc/datasheet.md, Timed model
   * - D20
     - major
     - Bits agreed 81 to 87 %. Found by a fit on the hd bench's 4,096 fights: w and l moved through the beta
       sensitivity (the wrong sign for the access devices). Fixed: the fight is the balance of the 48 drawn
       quantities, its weights from a pair deck at the corner (benches/model_pair.sp): the hd bench's bits agree
       96.58 % (84.45 %), the wake-up bench's 95.0 to 96.9 % at the five corners (84.4 to 93.75 %).
     - hd (model_statistics_agree), wakeup (model_bits_agree); notes/bit-agreement-fit.md, notes/model-pair-balance.md
   * - D21
     - minor
     - model_bits_agree judged 32 bits a corner. Fixed: 160 (each sample's 16 wake-up bits and 64 of four shorts on
       a core at the corner, benches/shorts.sp); the limit stays 95 %.
     - wakeup (model_bits_agree, model_bits_compared)
   * - D22
     - major
     - No noise, no votes. Fixed: benches/pair_noise.sp (.noise at the pair's metastable balance, referred to the
       same threshold, white part over the decision window, 1/f apart; an estimate); the model adds the white sigma
       to each fight; make model-sweeps gives single-read and 3, 5 and 9-vote error rates at the golden condition
       and the extremes: at 1.2 V 27 C a single read errs on 0.03 to 0.07 % of the bits (the model's equation),
       9 votes on 0.005 to 0.02 %; at the extremes 2.8 to 4.1 %, the balance's own shift, whatever the votes.
     - make pair-noise on 5bad9a5 and make model-sweeps on the CI run of 5e0522e's parameters (doc/model_sweeps.md), by
       hand; tests/test_pair_noise_measure.py, tests/test_model_sweeps.py in CI
   * - D23
     - minor
     - The sweeps counted challenges as if independent. Fixed: doc/model_sweeps.md and the datasheet give the 240
       fights a column (120 row pairs by two data states), 3,840 in all, that every response follows from, and
       count reversal pairs as pairs.
     - doc/model_sweeps.md
   * - D24
     - minor
     - No Liberty, LEF, whole layout or timing table. Fixed in part: make liberty writes the macro's logic pins'
       Liberty view at slow and fast from the routed controller (OpenSTA), read back in make test; the datasheet's
       timing table in ns. Open: LEF and the whole macro's layout.
     - make liberty, scripts/check_liberty.sh (make test); doc/datasheet.md; the LEF and the whole macro's layout
       since: make macro, signoff/knotrow_macro.toml

Found while building the model's step, with the run that covers each:

- The pair deck's first cut drove each row through a kit inverter, whose mismatch skewed the two rows: the nominal
  pair 7 mV off balance and its weights not mirror images. Fixed: the input stage as drawn devices with mm_ok = 0
  (notes/model-pair-balance.md).
- Icarus 13 misread $isunknown of a concatenation, a case on strings, typed string and unpacked array parameters,
  and ignores timing checks (notes/icarus-model-limits.md); the model uses forms it takes.
- Referred straight to the access device's threshold at the metastable point, the pair's noise came out in volts
  (the device carries no current there): the noise bench refers it through the pull-down and a second balance search
  (notes/pair-noise-referral.md).

Review of the sequence mode (proposal)
--------------------------------------

The sequence mode (doc/sequence_mode.md: a challenge input chal_mode; in mode 1 every row in slot 2 or later written
with the complement of its checkerboard value) changes the architecture, so it was reviewed before it was built, from
the proposal, the RTL and the model alone, by two reviewers with no part in it: one on the write rule and the fights,
one on validity, pd and reset, and every place the new pin must go. Their runs were scratch copies of the gated
controller with the change sketched (Icarus, RTL and the synthesised netlist, in lockstep with the original) and
the model's fight equation on the CI run of 5e0522e's parameters; no ngspice. Built after it as S3, S4, S5, S7 and S8
say (commits 6cb1512, 85d2638 and 3f5c809; doc/sequence_mode.md); S1 and S6 wait for the mode's figures. Findings:

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and proposed fix
     - state
   * - S1
     - major
     - The reversed share is not 37 %. With independent fair-coin fights it is exactly 3/8 (the forward and reversed
       chains meet four distinct fights), but the fights share cells (b is in all four), and a cell's strengths
       holding 1 and holding 0 are anti-correlated in the model (-0.64 to -0.79), so a pair's two data states tend to
       resolve alike: on the model's per-cell strengths, every reversible length-3 challenge, the reversed bits differ
       in 15.4 to 19.8 % of the columns over the ten corner samples, under the stretch row's 20 % (the sequence bench's
       16 bits over 16 seeds carry about 2.5 % of standard error). Fix: decide on the mode by the model's sweep and
       the sequence bench in mode 1 before the pins, SDC and views are touched.
     - built and run: make model-sweeps over all 896 reversible length-3 challenges in both modes on the ten corner
       samples, 0 % in mode 0 and 15.36 to 19.84 % in mode 1 (doc/model_sweeps.md); the sequence bench in mode 1
       on transistors, 17.58 % over its 16 seeds (CI run of 464be2f). The mode is built for the order dependence it
       does give; the stretch row stays missed (signoff/pending)
   * - S2
     - major
     - Mode 1 reaches no fight that mode 0 does not: an anti short (each row holding the other's checkerboard value)
       is the same fight as the checkerboard short of that pair at the other background. Both modes rest on the same
       240 fights a column; forward = L2(a,b,bg) == d(a) ? L2(b,c,not bg) : d(b) held for 57,344 of 57,344 bits on tt
       sample 1. Mode 1 changes the Boolean function of the same fights and doubles the challenges of lengths 3 to 5;
       it adds no secret. Fix: say so wherever the mode is described.
     - said in doc/sequence_mode.md and doc/datasheet.md (Statistics)
   * - S3
     - major
     - The wd rule as written (wd = bg xor r[0] xor (mode and slot >= 2) at every edge) writes wrong data: written and
       next_slot move at the write's first edge, so at W1's edge, where wl_en falls with wen still high, wd takes the
       next row's slot (after the last write next_slot reads slot 4); even length 2 in mode 1 fails (4,875 wrong rows
       in 4,800 challenges). Gated by write_next it reverts at W1's edge (every slot-2 row wrong). Fix: a held flag,
       loaded at write_next with (mode and slot >= 2), cleared at load_chal, wd = bg xor addr[0] xor flag (0 errors in
       4,800 challenges; without the clear a selftest after a mode-1 challenge reads ffff); a ctrl_tb rule that wd
       does not move between wl_en rising and wen falling (the present RTL passes it), with a planted fault.
     - built: the flag invert (rtl/knotrow_ctrl_gated.sv), loaded at write_next with mode and next_slot[4:2] != 0,
       cleared at load_chal. tests/ctrl_tb.sv checks wd from wl_en rising to wen falling in every write and every
       row at the first short against its own write rule, both modes, lengths 2 to 5, both backgrounds (RTL and
       netlist, 0 failures); the planted wd_mode_unheld (next_slot without the flag) gives 630 failures, and a
       flag without the clear fails its selftests after a mode-1 challenge (mask ffff; a copy by hand, not
       planted); make test on 3f5c809
   * - S4
     - major
     - The d_cosim wrapper's input vectors are full (in_high 32 bits, clk its top bit, notes/cosim-32-bit-ports.md),
       and a node list that disagrees with the wrapper draws only a warning from d_cosim: every bit after the
       insertion shifts by one, and length-2 benches still pass (the mode term is 0 in slots 0 and 1). Fix: a 1-bit
       third input at the end of the node list; a unit test of the ALOGIC node list against the ports file; the mixed
       benches failing on that warning.
     - built: in_mode, a third input port of one bit at the end of the wrapper's inputs and of the ALOGIC list
       (rtl/knotrow_ctrl_cosim.sv, cells/knotrow_ctrl_logic.spice); tests/test_pin_lists.py derives the ALOGIC
       lists from the wrapper's vectors and fails on one a node short or a bit moved. The warning, from a deck run
       by hand with the list one short: 'mismatched XSPICE/co-simulator input counts: 45/46', and the controller
       woke up regardless (notes/cosim-32-bit-ports.md); benches/knotrow_measure.py now fails a challenge or
       wakeup log that holds it (tests/test_measure.py)
   * - S5
     - major
     - Positional pin lists are not checked against the controller's ports: the XCTRL lines of cells/knotrow_macro.spice
       and knotrow_macro_mixed.spice, knotrow_ctrl_logic's pins, the xdut lines of the macro fixtures. chal_mode
       placed differently in one of them lands on chal_len_0 with the count still right. Fix: a test that each node
       list equals the ports file; every driven pin's source present in each deck that includes a fixture.
     - built: tests/test_pin_lists.py (make test): both XCTRL lines, knotrow_ctrl_logic's pins, bridges and d_cosim
       lists, the fixtures' xdut lines against the macro's pins, the controller instances of gated_outputs and
       ctrl_smoke, against tests/cases/ctrl_to_spice/knotrow_ctrl_ports.txt (which test_ctrl_to_spice holds to the
       synthesised netlist), and a source for every driven pin in challenge.sp, wakeup.sp and sleep.sp; each check
       fails on a list with chal_mode moved or left out
   * - S6
     - major
     - Which mode the stretch row is read in is undefined; the specification's challenge is a background bit and rows.
       Fix: decide (mode 1's figure as the row with mode 0's beside it, or mode 1 as evidence only).
     - decided: the row's figure sequence.reversed_len3_pct is mode 1's, mode 0's printed beside it as
       reversed_len3_mode0_pct (benches/statistics_measure.py, its tests); README.md says which mode each figure is from
   * - S7
     - minor
     - The SDC, the Liberty view (flow/liberty.tcl, liberty_view.py's INPUTS and table groups), the timed model's
       wrapper (unknown list, hold process, specify checks), named-port instances (which compile with the pin
       floating), sweep_tb, wakeup_tb, model_bench's plusargs, sleep.sp (hand-written) each keep their own list of the
       challenge inputs; the flow passes an unconstrained input silently (check_setup.rpt is not read). Fix: derive
       the lists where possible, fail the flow on an unconstrained endpoint, and update the rest by hand.
     - built, by hand (no list is derived but the d_cosim lists' test): the SDC, liberty.tcl, liberty_view.py, the
       model's unknown list, processes and specify block, sweep_tb, wakeup_tb, model_bench's plusargs, sleep.sp;
       hostile_tb's named instances tie chal_mode. The flow now fails on any line of check_setup.rpt at either corner
       (benches/flow_measure.py): the flow run before the SDC held chal_mode passed with 'There is 1 input port
       missing set_input_delay. chal_mode' in it (notes/flow-setup.md). The Liberty read-back checks set-up and hold
       on every synchronous input and fails on a view without chal_mode's hold
   * - S8
     - minor
     - An unknown chal_mode (and today an unknown chal_bg) is accepted by the RTL's check: the check holds the rows and
       the length only. Fix: refuse in simulation on an unknown background or mode as on an unknown check; the macro's
       wrapper poisons either way.
     - built: chal_accept refuses on an unknown bg or mode in simulation, not under SYNTHESIS (the netlist holds the
       check alone); ctrl_tb (RTL) refuses X on chal_bg, on chal_mode, and on chal_mode at length 2; the model poisons
       on X at the accepting edge (hostile_tb: X on chal_mode)
   * - S9
     - minor
     - Length 2 in mode 1 equals mode 0 (256 duplicate challenges), selftest ignores the mode, the responses' bias
       hides in parity classes (the first or second row's background predicts 66 to 71 % of a class in either mode,
       75 % under fair coins), and the "Why" of the proposal garbled the mode-0 reason (both orders answer d(b) exactly
       when b beats a and b beats c). Fix: in the proposal and the datasheet.
     - written: length 2 and selftest in doc/sequence_mode.md and the datasheet's pin table, the 'Why' as corrected,
       the parity classes' bias in the datasheet's Statistics (the review's figures; not rerun)
   * - S10
     - minor
     - Cost: one flop and about 16 gates in the gated part (482 to 499 cells, +2.1 % area), about 3 uA awake at 200
       MHz, nothing asleep; chal_mode's setup and hold as chal_bg's (-0.016 / 0.230 ns at slow). wd's D path grows by an
       OR3, a mux and an XOR: the flow's slack to be rerun.
     - measured: two flops, not one (mode and the flag): 54 gated flops, the gated part 493 cells and 7,017 um2 (482
       and 6,910, +1.5 %; make ctrl). The flow (make flow on 3f5c809): 731 cells, 87 flops, 10,911 um2 after
       synthesis, 12,153 um2 routed (730, 85, 10,699 and 11,844 on dacd3c5); setup slack 0.0713 ns slow, 0.5578
       fast (0.0928, 0.5649), hold 0.1822 and 0.0454 (0.1779, 0.0464), wd's D path 0.3717 ns at slow (0.4684).
       chal_mode's set-up and hold at slow -0.022 and 0.235 ns (chal_bg's -0.008 and 0.224; make liberty on
       3f5c809). The awake current was not simulated

Cases the reviews worked that held, on the sketch with the held flag: the write rule at every slot and both
backgrounds, lengths 2 to 5 (300 random challenges a length, mode and background; each row written once before the
first short, so the ascending write order does not matter); every invalid challenge refused in mode 1 as in mode 0
(lengths 0, 1, 6, 7, one parity, all 15 duplicate cases); chal_mode changed after the accepting edge; selftest with
chal_mode high (mask 0000, 49 cycles); pd at each of 50 half cycles of a mode-1 length-5 challenge and rst_n at each of
50 (every control low, valid 0, the response kept, the next mode-0 challenge right); the isolation check on the
synthesised sketch (53 gated flops, all cleared by gated_rst_n); mode 0 matching the original at every half cycle.

Review before the drawn macro
-----------------------------

The built macro of f722c7c was read and run as a whole before its core is drawn: findings E1 to E14
(shared/review-f722c7c.md). This step answers the read's timing (E3 to E6), the gated rail's ramp (E7), the timed
model and the RTL (E11 to E14) and CI's time (E1, E2); the sleep current (E8), the array and the macro drawn (E9,
E10) and the write-back mode are the next steps', each on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - E3
     - major
     - The routed controller launches saen ahead of wl_en at a read's falling edge (an XOR in wl_en's double-edge
       register): 0.31 ns at slow and 0.13 ns at fast with the SDC's 5 % derate at the isolation gates' inputs. The
       sense timer started at saen alone. Fix: the timer starts at the last of saen, wl_en, preb and eqb at the
       core's inputs (a NAND4, cells/knotrow_sense_timer.spice), so the read's order holds by construction. It holds
       with the derate because it holds for any skew: a later control only delays the fire, and the split at the
       fire is then set by the core's own paths after the last input (the decoder, the precharge buffers), which
       the read_split bench times at each corner. What the skew still moves is when sa_out settles, which the
       SDC's budget takes (E4)
     - flow bench: read_launch_skew_slow_ns, read_launch_skew_fast_ns (printed); read_split (below)
   * - E4
     - major
     - With that skew the bitlines were 48 mV apart at the fire at ss_cold (the row asks 78 mV); on the rebuilt bench
       (E6) 0.07 mV, the StrongARM firing 21 ps before the wordline. Fix: E3. The split is now 155.6 to 255.6 mV at
       every corner with 2 samples, 245 and 264 mV at ff 1.32 V -20 C and 167 and 172 mV at ss 1.08 V 85 C.
       sa_out settles 2.08 to 2.53 ns after the edge at the 1.08 V corners: the row read_settle (2.0 ns, the first
       cut's budget) is missed (signoff/pending, with the attempts of notes/read-order.md), and the SDC takes 2.75 ns
       for sa_out (55 % of the period; the capture edge is 7.5 ns after the read's falling edge)
     - read_split (rows read_split, read_settle, read_right), every corner, 2 samples; make read-split-extremes;
       the flow bench's slacks with the SDC's 2.75 ns
   * - E5
     - major
     - read_split's wordline came 230 ps after the controls at every corner (the ss_cold decoder figure): at ff 1.32 V
       -20 C the bench read 41 mV. Fix: the bench drives the real decoder, which times each corner's wordline
     - read_split; make read-split-extremes (ff 1.32 V -20 C)
   * - E6
     - major
     - read_split held vddv on a source, while the read decides in the rail's dip. Fix: the bench runs the whole core
       behind knotrow_header and its decap, all 16 columns read (vddv 0.95 to 1.15 V at its lowest over the corners)
     - read_split
   * - D-cosim
     - minor
     - The full-macro decks' co-simulated controller changes its outputs together. No bench's figure rests on an
       order between them at the controller's pins: the sense amplifiers' fire waits for the last of the read's
       controls at the core's inputs (E3); behind them, the array-side precharge release against the read's
       wordline is the core's own path, measured in read_split's split but held by no row (signoff/pending,
       read_precharge_release); every other pair of controls the core relies on is half a cycle or more apart by
       the RTL: an address changes at a rising edge half a cycle or more
       after wl_en falls and before it rises; a short's precharge is released half a cycle before its wordline and
       comes back half a cycle after it; wd and wen rise half a cycle before a write's wordline and fall half a cycle
       after it (rtl/knotrow_ctrl_gated.sv, doc/controller_timing.md). Against that half cycle (2.5 ns) the routed
       launch of every control spreads 0.38 ns at slow with the derate (wd's early arrival against wen's late one;
       benches/controller_launch.inc). The read's edge is the only one at which the controller
       launches two controls the core orders
     - benches/controller_launch.inc; the RTL's tables high_half and low_half

The fix was read by a reviewer with no part in it, working every operation, pd and rst_n in a read, the wake-up
ramp, the reset order, the equaliser at the fire, the half-cycle claims and the SDC against the RTL and the logs,
with its own runs of read_split at ss_cold and ff_hot and of the column bench at both. Its findings:

- The column fixture fed the timer's wl_en input from saen's source, so the timer no longer waited for the fixture's
  rows, which lag saen by 0.23 ns for the decoder: at ff_hot the column bench's StrongARM fired 52 ps before the
  wordline, the bitlines 0.025 to 0.061 mV apart (reads right only by integrating on). Fixed: the fixture's decks
  drive wl_en_src with every operation's wordline span (benches/make_column_rw.py), and the column's configuration
  holds the split as a row, column_read_split (at least 78 mV, every corner, 2 samples).
- The array-side precharge release against the wordline is not ordered by the timer (D-cosim's wording fixed; back on
  signoff/pending as read_precharge_release, with the review's figures).
- The timed model's typical sense delay dates from before the change, and the model's read starts at saen with no
  term for the controller's launch: the wakeup bench gives each CI run's sense_ps from its own transistor run,
  where the co-simulated controls leave together; the model's header says so.
- The SDC's loads on preb, eqb, wl_en and saen did not count the timer's inputs. Fixed (11.6, 10.2, 17.2 and 10.2
  fF); the flow run again.

Cases the review worked that held: no false fire in any operation (the four inputs are high together only between
R0's falling edge and R1's; the double-edge pairs reload the same value at R1's rising edge); pd or rst_n in a read
and the wake-up ramp (the isolation gates hold every input at 0 V, the and2's saen input holds the output low at any
vddv); either reset order; the equaliser off at the fire (eqb_d at 90 % 216 ps before it at ss_cold, 70 ps at
ff_hot); the half-cycle claims against high_half and low_half; the SDC's 2.75 ns against the worst 2.53 ns; the
figures of notes/read-order.md against the logs.

The rest of the review's findings in this step:

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - E1, E2
     - major
     - CI took 60 hd-runs (its core-minutes over one hd run's); the locked rows alone about 43; a 2-core host does not
       land. Done: the sequence bench in CI runs the two chal_mode-1 conditions its rows read (the other three in make
       statistics-evidence), the full-macro decks 10 ns shorter, vntol 1e-4 in memtest, wakeup and challenge; tried and
       not kept: step windows in the full-macro decks, chgtol, trap, maxord, itl4 (each moved a figure or nothing).
       The read_split bench now runs the core behind its header (+1.9 hd-runs). Not met: about 56 hd-runs against 42;
       the CPU is device evaluation in the edges' clusters. Left: writes and reads of 1.5 cycles (an architecture
       change, to be reviewed first)
     - .ci/run's bench times in hd-runs; signoff/pending, ci_time; notes/sequence-ci-mode1.md,
       notes/asleep-span-shortened.md, notes/full-macro-step-windows.md, notes/solver-options.md
   * - E7
     - major
     - The gated rail's ramp against the wake count had no bench with its real load (13.5 ns at ss 1.08 V 85 C by
       hand against the count's 15 ns). Done: benches/rail_ramps.sp, the whole macro as transistors from both rails at
       0 V: vddv at 95 % 4.16 to 7.88 ns, vddl 6.70 to 13.50 ns after sleep falls over the five corners and ss 1.08 V
       85 C, the count's margin 1.57 ns at the least (vddl at ss 1.08 V 85 C); the power configuration of the next step
       holds the ramps in CI (vddv_ramp 12 ns, vddl_ramp 15 ns)
     - make rail-ramps (notes/rail-ramps.md)
   * - E11
     - major
     - The model's parameter file took a repeated device or weight line in place of another, device lines with no
       weights, and a sense delay past the capture. Fixed: every key once or the load stops; sa_out X until the sense
       delay has passed, a late read an error, a delay past the 7.4 ns window refused at the load
     - make hostile (the parameter-file runs); notes/model-hostile-cases.md
   * - E12
     - minor
     - A clock stopped inside an operation gave a definite answer; +params overrode two instances' SEED silently.
       Fixed: no rising edge within three periods while busy is an error with the outputs X; a warning per override
     - make hostile
   * - E13
     - major
     - The RTL accepted X on a used row bit when the check stayed definite, and a refused check left X in its
       registers. Fixed in simulation (the netlist proven equivalent): such a challenge is refused; a refusal leaves no
       register unknown
     - tests/ctrl_tb.sv (RTL and netlist)
   * - E14
     - minor
     - knotrow_measure.py took a log of the old full-macro memtest as a good memtest log. Fixed: a log of another
       bench is refused
     - tests/test_measure.py (tests/cases/measure/full_macro_memtest_pins.txt)
   * - E8, E9, E10, write-back
     - major
     - The macro's sleep current, the array and macro drawn, the write-back mode: the next steps'
     - signoff/pending: controller_na, neighbour_coupling, macro_lef_layout, array_drawn, decoder_drawn, power_drawn,
       macro_drawn, stretch_reversed_sequence_hd

Review of the sleep current
---------------------------

The change to a switched wake part, a hand-drawn always-on edge and a clock stopped at its input (doc/controller_split.md)
changes the architecture, so it was reviewed before it was built, from the requirement and the proposal alone, by two
reviewers each given one part: the logic's sequences (pd at every half cycle and near a clock edge, rst_n with pd, a
clock running, stopped or glitching asleep, the response interface, the views); the circuits and budgets (the sleep
current device by device with the clock stopped and running, the wake switch's ramp and droop, the detector, the slow
corners' ramps). The circuit reviewer's two runs were scratch decks outside the project (the proposed clock NAND and
detector with kit cells in their place). The proposal they read had the gated part's isolation on its buffered clear,
a NAND2 clock gate on vddc, the logic switch on sleep, and a 4/0.3 um wake switch with 1 pF. Findings P1 to P5 are the
reviewers', P6 to P8 were found while building. Runs named "scratch" are decks of build/, not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - P1
     - major
     - A pd while a double-edge pair holds 1 and 1 (wl_en after a short, valid after an answer): with the gated ANDs
       on the buffered clear, the pair's two flops clear apart over a 1.3 ns edge at ss_cold and the XOR pulses into the
       array or raises valid with a clearing response; the 0.3 um clamps lose to an and2_1. Fixed: iso_n comes from
       vddc, NAND3(pd_b, rst_n, wake_done) then an inverter, three gates after pd and two after rst_n, ahead of every
       clear through the wake part
     - scripts/synth_ctrl.tcl (iso_n = 0 forces every isolated output to 0); gated_outputs (gated_controls_decay,
       ff_hot and ss_cold); tests/ctrl_tb.sv
   * - P2
     - major
     - The NAND2 clock gate gives a runt falling edge when pd rises while clk is high: the negedge flops take their
       next values (R0's low half releases the precharge, raises wl_en and saen; v_fall sets valid after pd). Fixed by
       P1 (the outputs are blocked before any runt edge reaches them) and by the clock's first inverter on vdda (P5):
       as vdda collapses the flops it clocks are cleared
     - tests/ctrl_tb.sv (pd stepped across the capture edge and the falling edge after it); gated_outputs
   * - P3
     - major
     - The wake count's margin over vddl at ss, 1.08 V, 85 C is 1.57 ns against the 2 ns asked, and 19 more flops, the
       isolation ANDs and the clock driver on vddl only lengthen its ramp. Fixed: the logic switch turns on with the
       wake switch at pd (logic_sleep), so vddl ramps through the synchroniser's two cycles, 10 ns before sleep falls
     - make rail-ramps (vddl_count_margin_ns at the five corners and ss 1.08 V 85 C; notes/rail-ramps.md)
   * - P4
     - minor
     - The views disagree on the wake-up's cycle if vdda's ramp to the detector's trip exceeds the time from pd to
       the next rising edge: the logic views count from that edge, the circuit from the next. Fixed: vdda sized so that
       the clear releases 0.7 to 1.3 ns after pd (P7), the benches' pd 2.5 ns before an edge; the datasheet and the
       Liberty view give pd's recovery from the clear's release
     - make rail-ramps (pd_to_clear_ns); the wakeup bench (wake_ns, the same cycle as the RTL bench)
   * - P5
     - major
     - The NAND2 clock gate on vddc draws 7.4 nA with the clock running at ff_hot (its stack's inner node is pushed
       below ground at each falling edge and refilled from vddc; the other order returns charge), and the co-simulated
       benches, which model the clock gate digitally, would never show it. Fixed: the clock's first inverter runs on
       vdda, held at 0 V asleep; the sleep bench runs the whole macro as transistors with the clock stopped low,
       running at 200 MHz and stopped high
     - sleep bench (macro_asleep_na, macro_asleep_clocked_na, clock_cost_na)
   * - P6
     - major
     - Found building: the first cut drew 52.8 nA asleep at ff_hot, 41.2 nA from vddc. The keepers' 16 gates (0.15/1
       um) and the clamps' sat at 1.32 V asleep: an NMOS on draws 4.8 nA per um2 of gate at ff_hot, 11.6 nA for the
       keepers. Fixed: wl_keep = NOR2(pd, wake_done), on only from pd falling to the end of the wake count; the clamps
       on their own net (clamp); the edge's on devices near minimum (notes/sleep-gate-leakage.md)
     - sleep bench (controller_na, macro_asleep_na)
   * - P7
     - major
     - Found building: with the 4/0.3 um switch and 1 pF, vdda took 6 to 7 ns to rise at ss_cold and the clear released
       5.5 ns after pd, two edges late; with 6 um, 0.3 pF and a detector tripping near 75 % it was 1.9 ns, still missing
       the edge 2.5 ns after pd (the flops' recovery). Fixed: 6/0.3 um, 0.1 pF, a detector tripping near half the supply
       with a latch that holds the clear released through vdda's dips, a stronger NOR3: 0.7 ns at ff_hot, 1.3 ns at
       ss_cold (notes/wake-rail-clear.md)
     - make rail-ramps (pd_to_clear_ns, vdda_ramp_ns, vdda_min_v); the wakeup bench at every corner (wake_ns)
   * - P8
     - minor
     - Found building: synthesis folds a buffer of the gated part's clear into the wire, and a buffer in the wake part
       would draw the 72 RESET_B pins' 0.4 pF from vdda. Fixed: the clear's buffer is hand-drawn on vddl, in
       cells/knotrow_domain_drivers.spice with the clock drivers; vdda is up before vddl, so the clear is driven low as
       the gated flops power up
     - scripts/check_ctrl_netlist.py (every gated flop on gated_rst_n); gated_outputs; tests/ctrl_tb.sv (X deposited in
       every gated flop while asleep)

Cases the reviewers worked that held: a clock running, stopped or glitching asleep (blocked); runt edges at pd falling,
which reach only unpowered or cleared flops; rst_n low while asleep, rst_n and pd released in either order; a pd pulse
shorter than vdda's discharge; the clear's release near a clock edge, taken by the two-flop synchroniser; every vdda
output reading asleep at 0 V; the discharge NMOS and the wake switch conducting together only on logic_sleep's edges;
the clamps' fight at pd rising ending low. Not checked by the review and not run: the synchroniser's MTBF with the clear
released at half supply at ss_cold; power-up without rst_n.

Review of the short's drive
---------------------------

Whether the short's wordline drive could set how often a pair resolves to the same value in both of its data states
(r), and with it the reversed share of chal_mode 1 (about (1 - r^2) / 2 for independent pairs), was reviewed before
anything was built, from a proposal of five drives (as drawn; the driver's size; an edge set by a shared rail's small
feed, with a wide feed off in a short; a wordline under vddv from an NMOS follower; the decap's dip), by a reviewer
with no part in it, whose runs were scratch decks outside the project (two loaded rows on a shared rail with 14 idle
drivers, an access device's current at the follower's level). Findings W1 to W10 are the reviewer's; W11 to W15 come
from the measurement that followed, make drive-study (scripts/drive_study.py, benches/sequence_drive.sp: (0,1,2) and
(3,4,5) against their reversals in mode 1, from the checkerboard and with the challenges' rows swapped to the other
background, then the forward ones at 1.08 V -20 C and 1.32 V 85 C; 8 seeds at tt, the core alone, the drawn column's
extraction, the same mismatch draws unless said; notes/sequence-drive-lever.md). Nothing was built: only a slower
edge in the short moved r (W1), and its open findings (W2, W4, W6 to W8) come first.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - W1
     - critical
     - A shared rail's feed multiplies the rows' skew: the row that turns on first takes the rail's stored charge,
       so a 2 ps lead at the drivers' input became 12.5 ps at half supply at tt and 17.5 ps at ss_cold (1u/0.13 feed),
       23 and 42 ps with a 0.3u one; a row-level order effect makes all 16 columns follow one row. Do: measure each
       option with the decoder's mismatch on and off, and the first-risen share
     - make drive-study, feed_1u (5 of 8 seeds; three lost a condition to an operating point that did not
       converge): the largest skew 36.5 ps against 4.0 ps as drawn, the first-risen share 51.6 % (51.4 %); r 64.7 % and
       25.3 % [20.9, 30.4] reversed, flips 0.94 and 4.69 %. The one lever found; not built (W2, W4, W6 to W8 open)
   * - W2
     - major
     - The feed does not set the edge: the rail's own capacitance shares onto the wordlines, which reach 549 to 628 mV
       within 100 ps at tt; the step depends on a layout capacitance ratio (549 to 616 mV for a 12 to 48 um wide PMOS).
       Do: extract the rail before choosing
     - not built; the study's feed_1u takes a 48 um wide PMOS and the schematic's junctions only
   * - W3
     - major
     - A follower's level fails at ss_cold: 551 mV at the pulse's end (702 mV at tt, 886 mV at ff_hot); the access
       device then carries 1.0 % of its full-level current at ss_cold (46 % at ff_hot), which cannot overturn a
       pull-up: unequal rows, and a lever 46 times stronger at one corner than another. Do: drop it
     - make drive-study, follower: at tt already no pair resolved, every column of every step left unequal (768
       in the 4 seeds that ran; the other 4 lost conditions to an operating point that did not converge); dropped
   * - W4
     - major
     - The pulse is 7.5 ns, and pair_balanced_margin is 1.678 ns at fs_hot, where a PMOS feed is slowest (1u: 90 %
       at 1.29 ns; 0.3u: 3.94 ns). Do: no feed weaker than 1u/0.13u; run pair_balanced at fs_hot and ss_cold first
     - not built
   * - W5
     - major
     - The lever's strength moves with supply and temperature: with the 1u feed the half-supply crossing comes 168 ps
       after the edge at 1.08 V -20 C and 103 ps at 1.32 V 85 C (a 1.6 times spread against 1.16 today): flips. Do:
       the flips at both conditions on the same draws
     - make drive-study (every option's flips at both conditions)
   * - W6
     - major
     - en_b & ~wen is no settled qualifier: wen rises at W0's falling edge with wl_en, so in selftest's two-row writes
       it lets go as the wordlines rise; en_b alone would give a two-row write's wordlines the short's weak drive (5.2 ns
       to 90 % at ss_cold with the 0.3u feed, past the 2.5 ns write). Do: a registered short signal from the
       controller, or the two-row writes at ss_cold and fs_hot
     - not built
   * - W7
     - minor
     - A wide PMOS in series costs every wordline edge: two-row and selftest writes rise in 67 ps at tt and 96 ps at
       ss_cold with 24 um (53 and 76 ps with 48 um); a read goes through it too, and read_settle is already over its
       2.0 ns at ss_cold. Do: 48 um at the slice's end, the rail strapped on two metals
     - not built
   * - W8
     - minor
     - Energy (+0.005 pJ a bit), the sleep current (the new devices on vddv) and the wake-up lift (only lower) need
       their runs
     - not built
   * - W9
     - major
     - The supply's dip is a confound: vddv dips to 1.110 V with the decoder's drivers; the statistics benches run the
       core on an ideal supply. Do: run the drawn drive with vddv from the header
     - make drive-study, header: r 73.0 % and reversed 21.9 % [18.3, 25.9] against 74.8 and 20.1 % [16.9, 23.8] on the
       ideal supply, vddv's low point 1.101 to 1.106 V in the shorts; no lever
   * - W10
     - minor
     - model_bits_agree is 95.0 % at ff_hot against its 95 %, and the model has no row skew: a drive that changes the
       fight needs the pair deck rerun with it
     - no drive built; the model is unchanged
   * - W11
     - finding
     - Found measuring: the driver's size is no lever. At 2/1 um (about the kit's inv_2) r is 73.8 % and the reversed
       share 20.7 % [17.4, 24.4] on the same draws (3.0 % of the step bits moved), the first-risen share 52.2 % (51.4 %
       as drawn) and the largest skew 8.7 ps (4.0 ps)
     - make drive-study, driver_2_1
   * - W12
     - finding
     - Found measuring: the decoder's random skew is not behind r: with the decoder's devices at mm_ok=0, r 75.6 % and
       17.0 % [14.0, 20.5] reversed, the largest skew 0.13 ps. The kit draws nothing for a device at mm_ok=0, so the
       array's draws moved (47.8 % of the step bits): a comparison of populations, not of instances
     - make drive-study, decoder_no_mismatch
   * - W13
     - finding
     - Found measuring: what sets r is the cell. On the model's pair weights at tt the access devices carry 81 % of a
       fight's variance (the low side's 63 %, the high side's 18 %) and the low side's pull-down 18 %; a cell's two
       access devices enter its two data states with weights of opposite sign (one protects its 1, the other carries
       its read current), so an access mismatch within a cell reads as a value preference: rho = 0.64 between a pair's
       two margins, r = 0.72 (notes/sequence-drive-lever.md). The pair deck with the driver at 1/0.5 to 16/8 um (a
       scratch run) moves rho by at most 0.06
     - the model's typical weights (model/knotrow_macro_model.sv); make drive-study
   * - W14
     - finding
     - Found measuring: a wider cell is no lever either. The cells' access devices at 0.20 um and pull-downs at 0.40 um
       (the cell ratio kept; drawn at 3.00 x 2.40 um with DRC and LVS passing, on a branch not kept) give r 71.7 % and
       20.9 % [17.6, 24.6] reversed on the drawn column's extraction with the devices widened (10.1 % of the step bits
       moved), the first-risen share 51.9 %, flips 3.71 and 3.91 %; on the model the weight stays on the access devices
       (88 %)
     - make drive-study, cell_pg20
   * - W15
     - finding
     - Left: the write-back, in which every step fights (each next row written column by column with the complement
       of the last resolved one, so no step leaves a column without a fight), changes the function rather than r. It
       needs a write path from each column's sense latch (a selector at each column's write driver and a line across
       the array), the sense amplifiers fired at the end of each short that has another after it, chal_mode two bits,
       and writes interleaved with the shorts. The reviewer's case against it: with every step fighting, an answer
       rests mostly on the last rows' cells, so fewer distinct responses for the same rows (not evaluated here). Not
       built; the stretch row stays missed on pending
     - signoff/pending, stretch_reversed_sequence_hd

Review of the core floorplan
----------------------------

The floorplan of the gated core (doc/core_floorplan.md: the array between end dummies, the decoder's row slices, the
power switches, wells and ties) was reviewed before anything was drawn, by a reviewer with no part in it, working
concrete cases: scratch extractions of 16 abutted columns with five kinds of end, scratch decks of the decoder's rows
on a shared supply spine and wl_en spine, a test slice through the kit's KLayout deck, and the kit's rules
(sg13g2_maximal.drc, the extraction tech file's sheet resistances, the LEF's current densities). Findings F1 to F11;
F12 to F14 came from the drawn blocks' extractions in the macro's benches afterwards.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - F1
     - critical
     - A half-column of lines at each end does not balance the end columns: column 0's bl 0.51 fF under an inner
       column's, 3.47 % against array_bitline_balance's 1 %. An inner bl's 0.468 fF to its neighbour's blb comes
       through the cells' Metal1 bitline pads and the periphery, not the Metal2 line, which the vddv strap shields;
       whole dummy columns (dummy cells and the periphery) came within 0.007 fF. Fix: a whole dummy column at each
       end, its cells' gates off the wordlines
     - layout/knotrow_array.tcl: each dummy column is the column's strip, its 16 cells on the array's wordlines, over
       the column's precharge and write driver, live, with the sense amplifier's Metal2 lines only (235 transistors
       for both; first drawn with no transistor in the strip, which left nothing to pull the end columns' outer lines
       in a short: notes/array-dummy-columns.md). Extracted: column 0's bl - blb -0.104 fF, column 15's -0.094, an
       inner column's -0.100; array_bitline_balance 0.583 % (signoff/knotrow_array.toml). With the dummies' sense
       amplifiers too: within 0.001 fF, at 10.6 % more CPU in the hd bench
   * - F2
     - major
     - A supply spine for the drivers' PMOS fed from one end puts 1.35 ps between rows 0 and 15 (a driver's delay moves
       30 fs a mV); each row fed from its own rail, 0.107 ps. Fix: feed every slice's vddv alike
     - layout/knotrow_decoder.tcl: each driver on its own slice's rail, Metal4 vddv and vss straps over the NAND2s
       with a via stack to every rail, the supply ports at the rows' centre (fed from below, row 15 came 1.8 ps late
       with the wire's resistance extracted). decoder_pair_skew 0.142 to 0.226 ps on the capacitance-only extraction
       (signoff/knotrow_decoder.toml); with resistance, six pairs at tt by hand, up to 1.31 ps: rows 0 and 15 about
       1 ps after the inner rows, the end rows' NAND2 output later, cause not found (signoff/pending,
       decoder_pair_skew_resistance)
   * - F3
     - major
     - The wl_en_v feed between rows 7 and 8 has 0.50 um between the wordlines where the via stack needs 0.62; at the
       centre on 0.40 Metal2 the worst pair is (0, 7) at 0.153 ps, not 0.05. Fix: a 2.0 um Metal4 spine over the slices,
       via stacks in the free band between wl_2k and wl_2k+1: 0.031 ps
     - layout/knotrow_decoder.tcl: the wl_en_v spine on Metal4, 2.0 wide, fed at its centre from above by a Metal5
       strap, clear of the 0.50 um gap; in the resistance-extracted pair (7, 0) wl_en_v reaches both NAND2s within
       0.03 ps
   * - F4
     - major
     - Two 0.8 um fingers do not fit a 2.40 um slice; 0.44 um NMOS under 0.80 um PMOS passes the kit's deck, and the
       NMOS row is then about 19 um. Fix: plan the slice at those fingers, the ties at the slice's ends
     - layout/knotrow_decoder.tcl: 0.40 / 0.80 um fingers (LVS needs the fingers to sum to the schematic's 4, 8 and
       3.2 um), ties at the slice's ends; the slice is 35.4 um wide, not 24: a 2.40 row holds one line of gate
       contacts, so the OAI22's halves and the 18 tracks take their own width
   * - F5
     - major
     - A MIM plate's edge over a column unbalances it: 1.05 % for the column under the edge. Fix: one Metal5 plate over
       every column, its edges outside both dummies
     - the decap is in the header's cell (layout/knotrow_power.tcl), not over the array; the core has no MIM
   * - F6
     - major
     - The header's vdd NWell must keep 1.80 um from the array's vddv NWell (NW.b1): it starts at y >= 46.39
     - layout/knotrow_core.tcl: the core ends at y = 46.80 with its vddv rail, the header outside it above; the
       macro's assembly, which places the header, is not drawn
   * - F7
     - minor
     - The wordline's load is above the decoder benches' 28 fF: 27.45 fF for 16 columns, 30.87 with whole dummy columns
     - the array's extraction: 30.88 fF of wire a wordline and 36 access gates (the dummy columns' cells on it);
       benches/decoder_pair_skew.sp loads each wordline with its 36 access gates and 30.9 fF, the driver at the
       slice's array end, as benches/gated_outputs.sp does; decoder.sp and decoder_skew.sp (block benches outside CI)
       keep 28 fF and 32 gates
   * - F8
     - minor
     - Dummy peripheries load the controls (preb 26.3 to 29.6 fF of wire, saen 61.8 to 69.5 fF, and their gates).
       Fix: rerun benches/control_buffers.sp
     - make control-buffers on the drawn array (by hand, ss_cold and tt): a read's restore within 10 mV of vddv
       1.212 ns after the controller's edge at ss_cold (1.18 ns on the columns alone), a write's line low in 1.016 ns
       (0.98): inside half of the 2.5 ns half cycle, so the buffers stay
   * - F9
     - minor
     - The floorplan places neither the core's control buffers, the sense timer nor its pins
     - layout/knotrow_core.tcl: one row of the kit's height right of the array (timer, buf_8, buf_4, two buf_1,
       buf_2, inv_2), outputs into the array's lines at its right edge, inputs and sa_out pins at the bottom edge;
       DRC and LVS pass (signoff/knotrow_core.toml), and its bench core_read (a write and two reads on the whole
       core's extraction) met at tt, ss_cold and ff_hot in the CI run of 949ffc8, its planted fault core_wen_via caught
   * - F10
     - minor
     - vddv fed from the top only: 12 to 17 mV at the farthest column during the restore. Fix: the header at the rail's
       middle, a 2 um rail, two cuts a strap, and vddv into the straps at several heights from a Metal5 sheet
     - layout/knotrow_core.tcl: a 2.0 um Metal4 rail over the top dummy row, two cuts onto each column strap, and a
       Metal2 strap at the array's right edge taking each vddv rail; no Metal5 sheet, and the drop not measured
   * - F11
     - minor
     - wd and wdb on Metal2 below the periphery cannot cross the 16 sense outputs leaving on Metal2
     - layout/knotrow_array.tcl: wd and wdb on Metal5 across the periphery, a via4 onto each column's Metal4 d line
   * - F12
     - major
     - On the drawn decoder's extraction, memtest at ss_cold: the select of the second row of the writes (4, 6),
       (8, 10) and (12, 14) reaches 90 % 0.30 to 0.39 ns after wl_en_v starts to rise. Adjacent predecode tracks
       (0.41 um pitch) couple 13.6 fF of a 40.7 fF line and switch in opposite directions behind 0.5 um pull-downs; a
       complement address lane between two address lanes is kicked 0.38 V past the rail. Fix: wider track pitch or
       supply tracks between them, or wider predecode pull-downs
     - not fixed: runs by hand (notes/decoder-select-settling.md); the writes pass (memtest's write_read met in the
       CI run of 949ffc8) and the shorts set their addresses a cycle ahead; no row bounds the margin
       (signoff/pending, decoder_select_settling)
   * - F13
     - major
     - The drawn decoder's extraction in the macro's benches stopped memtest on 'timestep too small': at ss_cold on
       the NAND2 pull-down stacks' ten 0.4 um fingers, then at fs_hot on its couplings
     - ``scripts/merge_fingers.py --one-finger nand_s_`` (the stacks one finger of 4 um in the macro's and the core's
       benches, 25 % more NMOS current, wordline edges within 17 ps; signoff/pending, decoder_fingers_in_macro) and
       memtest's step bound to 50 ps for 2.5 ns after each address edge (notes/decoder-narrow-fingers.md); every
       bench of the macro ran through in the CI run of 949ffc8
   * - F14
     - major
     - The drawn logic switch at 32/0.3 um leaves vddl settled at 95.1 % of vddc at fs_hot under the clocked gated
       part: vddl_ramp 15.09 ns against 15
     - the switch at 34/0.3 um (notes/power-switches-drawn.md): vddl_ramp 7.82 to 13.12 ns, the whole macro asleep
       34.48 nA at ff_hot with the clock running (aim 35), signoff/knotrow_power.toml SIGNOFF PASS and sleep met in the
       CI run of 949ffc8

Cases the review worked that held: the mirrored row pairs share the strip's rails and wordline heights; the coupling
of a pair's two wordlines is alike; the predecode settles 2.5 ns before wl_en (on the floorplan's estimates; on the
drawn decoder's extraction it does not on every write at ss_cold: F12); antenna ratios about 27 against Ant.b's
200; ties every 4.80 um against the 20 um of LU.a and LU.b; no kit rule restricts what lies under a MIM.

Review of the macro floorplan
-----------------------------

The whole macro's floorplan (doc/macro_floorplan.md: the gated controller block along the bottom, the core over it,
the switches, the wake part and the domain drivers, the long nets' gap, the supplies and pins) was reviewed before it
was drawn, by a reviewer with no part in it, by reading the floorplan, the blocks' netlists, the locked rows and the
kit's rules. Ten findings, M1 to M10; what was done with each is in doc/macro_floorplan.md, Review. The run that
covers each is the CI run of a602c1c (signoff/knotrow_macro.toml SIGNOFF PASS: DRC, LVS, LEF, macro_area 38,870 um2,
the extracted macro asleep); the rows left open stand on signoff/pending as named.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - #
     - severity
     - failing case and fix
     - covered by
   * - M1
     - critical
     - The vdd and vddc TopMetal2 straps of the first floorplan cross over the header (a vdd-vddc short), and no vss
       reaches past x = 70; the header's decap returns its inrush through a 0.5 um Metal1 rail. Fix: each supply its
       own strap, vss on TopMetal2 to every block
     - the drawn macro: LVS of the flattened macro passes (signoff/knotrow_macro.toml)
   * - M2
     - major
     - clamp has no route to the output clamps under a full-width block, and the isolation nets are several times their
       estimates (clamp about 65 fF against 12). Fix: clamp over the block on a top metal; the loads into the benches
     - clamp on TopMetal2 (LVS); the drawn loads (54, 32, 87 and 56 fF on logic_sleep, sleep, clamp and wl_keep) not
       in the function benches: signoff/pending, macro_wire_estimates
   * - M3
     - major
     - The area margin: the flow's buffers and the wake block at 37 um square leave about 1 % of macro_area. Fix: route
       the gated block on its fixed outline, flatten the wake block
     - macro_area 38,870 um2 (signoff/knotrow_macro.toml)
   * - M4
     - major
     - vddl_ramp's 7 mV margin at fs_hot was measured without the routed block's clock tree. Fix: the switch sized
       on the routed block's clocked current
     - not rerun and the switch not resized; the drawn macro awake fails its wake-up challenge at ss, 1.08 V
       (notes/drawn-macro-awake-ss.md; signoff/pending, macro_wire_estimates)
   * - M5
     - major
     - The domain drivers' vddl stages 75 to 90 um up the gap from vddl, their 1.4 mA edges beside the isolation
       nets. Fix: those stages on the logic switch's vddl
     - the drivers in the logic switch's corner on its drain bus (doc/macro_floorplan.md)
   * - M6
     - major
     - The header at the vddv rail's end puts a slope of the restore drop across the 16 columns, the same on every
       die. Fix: feed the rail along its length
     - a TopMetal1 bar along the rail, stacked onto it at five points over the array
   * - M7
     - minor
     - The switches' landings: vddl's 1 um Metal4 pin against a 3.6 mA peak, too few cuts. Fix: wider landings, more
       cuts
     - vddl from the drain bus 4 um wide with 12 TopVia1 cuts, vddc and vdd stacks 3 x 3 um
   * - M8
     - minor
     - sa_out and the controls long inside the gated block if its pins fall anywhere. Fix: pins under the core's
     - the block's pins placed under the core's (make ctrl-layout); the cells' places not constrained
   * - M9
     - major
     - LVS of the flattened macro cannot match the synthesised netlist (the flow's buffers). Fix: the routed netlist
     - build/ctrl_layout/knotrow_ctrl_routed.spice; LVS passes
   * - M10
     - minor
     - Pins on three edges, supplies only at the top. Fix: signals on one edge, supplies on two
     - every signal pin on the bottom edge; vss along the bottom, vddc at the right, vdd at the top
