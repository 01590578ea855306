# The controller's layout from its own netlist (make ctrl-layout)

`make flow` routes knotrow_ctrl_std re-synthesised flat from the RTL, on one supply, to route. `make ctrl-layout`
(scripts/ctrl_layout.sh, flow/blocks/) lays out the netlist the benches simulate (build/ctrl/knotrow_ctrl.v, make
ctrl) with no synthesis, one block a supply: knotrow_ctrl_gated on vddl and knotrow_ctrl_wake on vdda. The top's
always-on part on vddc has no kit cell (the wake switch and the domain drivers are hand-drawn), so it is no block here.
Each block goes through ORFS's finish stage to its GDS and LEF abstract and is timed as the flow's corner timing times
the flat block. What went wrong on the way:

## dont_touch on every cell broke the supplies and the repairs

Seen: with set_dont_touch on all 571 cells of the gated part after synthesis, the PDN step printed ODB-0383 ('is
marked do not touch and will be skipped in global connections') for every cell, and global placement stopped on
RSZ-3006 (a buffer could not go before a dont_touch load pin).
Cause: dont_touch also freezes an instance's connections: its supply pins are not joined to the grid, and no buffer
may be put on its input.
Fix: no dont_touch. The kit's cells that the block's module does not instantiate are dont_use (flow/blocks/dont_use.sh;
buffers, delay cells, tie cells, fill and the antenna diode stay usable), and the repairs skip pin swaps, gate
cloning and buffer removal (flow/blocks/common.mk): a cell of the netlist other than a buffer can then be neither
resized nor swapped (none was, buffers included), and the flow adds its own buffers.

## Timing-driven placement removed the netlist's buffer

Seen: the netlist's one buffer (_464_, sg13g2_buf_1 from eqb to preb) was gone from the routed netlist; the
placement log read 'Removed 1 buffers'.
Cause: ORFS's global placement runs remove_buffers whenever it is timing-driven, whatever SKIP_BUFFER_REMOVAL says.
Fix: GPL_TIMING_DRIVEN = 0 (with the dummy loads below gone too, the slacks moved by at most 6 ps: setup at slow
0.0767 to 0.0757 ns, hold at fast 0.0499 to 0.0482 ns, port buffers in both runs).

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

## Port buffers, measured both ways (gated part)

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
