# The controller's layout from its own netlist (make ctrl-layout)

`make flow` routes knotrow_ctrl_std re-synthesised flat from the RTL, on one supply, to route. `make ctrl-layout`
(scripts/ctrl_layout.sh, flow/blocks/) lays out the netlist the benches simulate (build/ctrl/knotrow_ctrl.v, make
ctrl) with no synthesis, one block a supply: knotrow_ctrl_gated on vddl and knotrow_ctrl_wake on vdda. The top's
always-on part on vddc has no kit cell (the wake switch and the domain drivers are hand-drawn), so it is no block here.
Each block goes through ORFS's finish stage to its GDS and LEF abstract and is timed as the flow's corner timing times
the flat block. The gated block is now laid out to the macro's floorplan, 179.0 x 93.0 um with its pins at fixed
places, the wake block 24.0 x 24.66 um; one `make ctrl-layout` run of those outlines (2026-12-22, 2 threads) gave
setup and hold slack 0.1144 and 0.2113 ns at slow, 0.5819 and 0.0453 ns at fast for the gated block (66.7 % of its
core in cells, 106 buffers added), 0.1672 and 0.2482, 0.3648 and 0.0730 ns for the wake block (68.6 %), no route
violation, and signoff's drc and lvs clean on both (doc/results.md). The figures further down name the outline
they were measured on: the first outlines were squares, 162.875 um (gated, 35 % utilisation asked) and 36.995 um
(wake). What went wrong on the way:

## dont_touch on every cell broke the supplies and the repairs

Seen: with set_dont_touch on all 571 cells of the gated part after synthesis, the PDN step printed ODB-0383 ('is
marked do not touch and will be skipped in global connections') for every cell, and global placement stopped on
RSZ-3006 (a buffer could not go before a dont_touch load pin).
Cause: dont_touch also freezes an instance's connections: its supply pins are not joined to the grid, and no buffer
may be put on its input.
Fix: no dont_touch. The kit's cells that the block's module does not instantiate are dont_use (flow/blocks/dont_use.sh;
buffers, delay cells, tie cells, fill and the antenna diode stay usable), and the repairs skip pin swaps, gate
cloning and buffer removal (flow/blocks/common.mk): a cell of the netlist other than a buffer can then be neither
resized nor swapped (none was, buffers included; but one was under a large setup margin, 'Pins fixed across the
full width' below), and the flow adds its own buffers.

## Timing-driven placement removed the netlist's buffer

Seen: the netlist's one buffer (_464_, sg13g2_buf_1 from eqb to preb) was gone from the routed netlist; the
placement log read 'Removed 1 buffers'.
Cause: ORFS's global placement runs remove_buffers whenever it is timing-driven, whatever SKIP_BUFFER_REMOVAL says.
Fix: GPL_TIMING_DRIVEN = 0 (with the dummy loads below gone too, the slacks moved by at most 6 ps: setup at slow
0.0767 to 0.0757 ns, hold at fast 0.0499 to 0.0482 ns, port buffers in both runs). The wake block keeps that. The gated
block at the macro's outline needs timing-driven placement (below): there the netlist's buffers are dont_touch for the
global placement alone (flow/blocks/keep_buffer.tcl before it, free_buffer.tcl after), which remove_buffers honours
('Removed 0 buffers'); the supplies are joined before, at the PDN step, so the ODB-0383 trap above does not arise.

## Dummy loads on the clock tree

Seen: 8 inverters named clkload0 to clkload7 in the routed netlist, their outputs open.
Cause: the clock tree balances its leaves with dummy loads.
Fix: CTS_ARGS as ORFS's own with -dont_use_dummy_load added (flow/blocks/common.mk).

## The clock inverters renamed, the tie cell replaced

Seen: the five sg13g2_inv_1 on clk in the gated part (the falling-edge flops' clock) came back as _481__141 and so on,
and the wake part's sg13g2_tiehi _1_ as the flow's own tiehi.
Cause: ORFS's clock tree stage starts with repair_clock_inverters, which replaces each clock inverter by copies beside
its flops (one copy each here), and the floorplan's repair_tie_fanout puts a tie cell of its own at each load.
Fix: none needed, the cells and their connections are the netlist's; scripts/ctrl_layout_measure.py counts a cell
there under such a name, of the same type, as kept ('renamed'), and more than one copy as a difference.

## 6_final.v has no fill

Seen: the routed netlist's cell counts did not match the routed database's.
Cause: write_verilog leaves out the physical-only cells (fill).
Fix: the measurement counts fill from the database (flow/blocks/time_block.tcl, geometry.rpt) and the other cells from
both, which must agree.

## The run's CPU read as 0

Seen: core_minutes = 0 for a run of 156 s wall.
Cause: bash's times inside $(...) reports the command substitution's own children, none.
Fix: scripts/ctrl_layout.sh writes times to a file before and after the block's run and reads the difference.

## The stat's last section

Seen: 'knotrow_ctrl_wake's types add to 583, its count is 6'.
Cause: the section header after the wake part's is '=== design hierarchy ===', with a space, which the reader did not
take for a header, so it added the whole design's types to the wake part's.
Fix: any '=== ... ===' line ends a section (case in tests/test_ctrl_layout_measure.py).

## Port buffers, measured both ways (gated part, the 162.875 um square)

ORFS puts a sg13g2_buf_1 at each port (45 inputs, 33 outputs), which the simulated netlist does not have. With them:
191 cells added (147 sg13g2_buf_1, 1 delay cell), setup and hold slack 0.0757 and 0.1937 ns at slow, 0.5608 and
0.0482 ns at fast. Without them (DONT_BUFFER_PORTS = 1, flow/blocks/common.mk): 139 added (74 sg13g2_buf_1, 24 delay
cells for hold on the inputs that go straight to flops), 0.1374 and 0.2305 ns at slow, 0.5872 and 0.0639 ns at fast.
Kept without: the pins are driven and loaded by the netlist's own cells, as in the benches, with more margin.

## One SDC a block

flow/knotrow_ctrl.sdc names knotrow_ctrl_std's ports (clk_logic, clk_wake), which neither block has. Each block has
its own (flow/blocks/knotrow_ctrl_gated.sdc, knotrow_ctrl_wake.sdc): the same clock, uncertainty, 5 % derate,
drivers, loads, budgets and exceptions on the ports it has, its clock port clk. The one difference: each block's port
budgets count from its own registers' mean clock arrival, where the flat block's count from all 77 registers'.

## The macro's outline: the core's lower edge on the row grid

Seen: with CORE_AREA from y = 2.94 the floorplan printed IFP-0028 ('Core area lower left (3.840, 2.940) snapped to
(3.840, 3.780)'), and the gated block got 22 rows where 23 were meant (71.5 % of its core in cells).
Cause: initialize_floorplan moves the core's lower edge up to a whole number of rows (3.78 um) from the die's.
Fix: CORE_AREA from y = 3.78 (flow/blocks/gated.mk, wake.mk), the row count set by the core's top.

## The IO constraints sourced inside a procedure

Seen: the floorplan stopped on 'can't read "::pin_pitch": no such variable' in flow/blocks/knotrow_ctrl_gated_pins.tcl.
Cause: ORFS sources IO_CONSTRAINTS from inside a procedure (source_env_var_if_exists), so the file's top-level
variables are that procedure's locals, not globals.
Fix: the track procedure (knotrow_track) takes the pitch as an argument.

## Pins fixed across the full width: the chip inputs' setup at slow

Seen: the gated block at 179.0 x 93.0 um (22 rows), its 79 pins fixed at the floorplan's places, routed with no
violation but missed setup at slow by 0.3229 ns (start, a chip input at x = 10.08 on the bottom edge, through four
levels of fanout buffers to _1026_/D); the flow's own estimate after global route had read 0.055 ns. With the flow's
repairs aimed past the bar (SETUP_SLACK_MARGIN = 0.40, 23 rows) it was worse, -0.5035 ns: the repair chained 30
sg13g2_buf_1 on one net and resized the flop _1013_ to sg13g2_dfrbpq_2, a dont_use cell, and the netlist's buffer
_464_ to sg13g2_buf_2 (same_cells = 0).
Cause: wirelength-driven placement (GPL_TIMING_DRIVEN = 0, kept for the buffer above) with the pins pulled apart
across 179 um lengthens the wide fanout trees that the flow builds for max_fanout 8; the repairs may only add and
size buffers, and their global-route estimate reads less wire than the extraction at the slow corner's RC x 1.11.
Fix: timing-driven global placement for the gated block, the netlist's buffer kept by dont_touch for that step
(flow/blocks/gated.mk), SETUP_SLACK_MARGIN back at 0.05: setup at slow 0.1144 ns, hold at fast 0.0453 ns, 106
buffers added, no cell of the netlist changed. Kept in mind: dont_use did not stop that one resize under the large
margin, so scripts/ctrl_layout_measure.py's same_cells is the check that counts, not the flow setup.

## The wake block in four rows

Seen: the wake block at 24.0 x 22.68 um (4 rows of 21.12 um) stopped in detailed placement on DPL-0036.
Cause: a sg13g2_dfrbpq_1 is 12.96 um wide (with its one-site pads 13.92), so a row of that core holds one flop, and
the block has five.
Fix: five rows, the die 24.0 x 24.66 um (flow/blocks/wake.mk): 68.6 % of the core in cells, routed with no violation.

## The block's LVS against its routed netlist: port names

Seen: signoff's lvs of knotrow_ctrl_gated's GDS against a SPICE of its routed netlist written as
build/ctrl/knotrow_ctrl.spice is ('addr_a_0') failed: 'the port addr_a_0 has no label on a drawn shape of the top
cell', for each vector port's bit.
Cause: the routed layout's pin labels are the Verilog's bit names, addr_a[0]; ctrl_to_spice.py names a bit NAME_i.
Fix: ctrl_to_spice.py --bus-brackets for each block's own SPICE (scripts/ctrl_routed_spice.sh,
build/ctrl_layout/BLOCK_routed.spice); the controller's routed SPICE for the macro keeps make ctrl's port names.
With it, 5 922 devices and 81 ports of the gated block match, 176 devices and 6 ports of the wake block.

## How short the gated block goes

Not a failure, a measurement for the floorplan's one free figure: the same setup with 22 rows, the die 179.0 x 89.22
um (a copy of this tree, `make ctrl` and scripts/ctrl_layout.sh gated, 2026-12-22), routed with no violation and every
cell of the netlist kept, at 69.7 % of its core in cells (104 buffers added), setup and hold slack 0.0636 and 0.2366 ns
at slow, 0.5611 and 0.0596 ns at fast. flow/blocks/gated.mk keeps 23 rows (93.0 um, 66.7 %, setup at slow 0.1144 ns):
the middle of the 60 to 70 % band and nearly twice the setup margin, for 3.78 um of the macro's height.
