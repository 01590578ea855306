# Liberty view: what write_timing_model leaves out

## The derate was not in the model

Seen: write_timing_model gave the same file, to the digit, with the SDC's set_timing_derate (0.95 early, 1.05 late)
and with the derate set to 1.0 (slow corner, start's set-up 1.289 ns in both).
Cause: OpenSTA's MakeTimingModel sets the SDC's port delays, port loads, derates and clock insertion aside while it
measures, so its model is the block un-derated.
Fix: flow/liberty.tcl measures every check path end itself as the model does (data delay less the capturing
clock's latency plus the library's check), once with the SDC's derate and once with none; scripts/liberty_view.py
requires the un-derated figures to equal the model's arcs within 1 ps, then writes the derated worst into each check
arc, and scales each clock-to-output table and the longest tree path by 1.05 (the shortest by 0.95). Read back,
the slow view's clock to valid is 1.3954 ns against the derated STA's 1.3958 ns at the same 12.3 fF.

## Clock to output 0.56 ns short on read-back

Seen: the read-back's first cut timed clock to valid at 0.838 ns (slow) and response[0] at -0.129 ns (fast).
Cause: with an ideal clock OpenSTA takes the model's clock tree latency (min/max_clock_tree_path) off its arcs.
Fix: scripts/check_liberty.tcl propagates the clock, as the chip's post-tree timing does; the datasheet says so.

## No recovery, removal or pulse width in the model

Seen: rst_n and pd had no arc, and no pin had a minimum pulse width or period.
Cause: the SDC holds paths from rst_n and pd false (they are asynchronous), and write_timing_model writes only
set-up, hold, clock-to-output and combinational arcs.
Fix: the view's session lifts the false path (sta::unset_path_exceptions -from rst_n pd), so the model's arcs from
them are the synchronisers' recovery and removal, renamed as such; the pulse widths come from OpenSTA's minimum
pulse width checks, with rst_n and pd each made a probe clock; min_period from the register-to-register slacks.

## The model's area line had no semicolon, and its area was the fill's too

Seen: `area : 29638.014 ` with no ';', 29,638 um2 against 10,430 um2 of the controller's cells after synthesis.
Cause: the writer's area line; the area sums every leaf cell, fill and taps included.
Fix: scripts/liberty_view.py drops the attribute: the macro's area is not the controller's, and it is not drawn.
