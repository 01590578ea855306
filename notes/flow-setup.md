# Controller flow: first set-up (ORFS, ihp-sg13g2)

## sa_out timed half a period early

Seen: setup slack -1.08 ns at slow and -0.19 ns at fast, every path from sa_out into rows[15:0] and the response.
Cause: sa_out's input delay counts from the falling edge that raises saen (2.0 ns, 40 % of the period), and OpenSTA
checks it at the next rising edge, 0.5 ns later. The RTL samples sa_out only at the rising edge that ends OP_R2
(capture and read_done), one period after that one; at the first edge the registers hold.
Fix: set_multicycle_path -setup 2 and -hold 1 from sa_out (flow/knotrow_ctrl.sdc): setup at the edge that samples,
hold at the edge before. Setup slack at slow then 0.10 ns, on another path (valid).

## Detailed routing took most of the run

Seen: the whole run 7 to 8.5 minutes wall on 2 threads, 4.9 to 6.4 of them in detailed routing (about 1 minute of
maze search an iteration for 23 to 25 mm of wire), and pin access 30 s in each of global and detailed routing.
Cause: first-pass conflicts at the cells' pins, which grow with how tightly the cells sit: 40 % utilisation with a
placement density of 0.60 took 289 s, 60 % with 0.70 took 380 s, 35 % spread evenly (0.45) 169 s. With the
platform's own tracks pin access alone took 184 s (30 s with 0.48/0.42 um tracks, flow/make_tracks.tcl).
Fix: 35 % utilisation, density 0.45 and one site of padding either side of each cell (flow/config.mk): 34
violations after the first pass instead of 307, detailed routing in 1.5 minutes, the run in 3.7 minutes wall and
5.4 minutes of CPU. Slack moved by under 25 ps.

## Tools not where ORFS looks

Seen: the flow's default OPENROAD_EXE and YOSYS_EXE are under $FLOW_HOME/../tools/install, which is empty here.
Fix: scripts/flow.sh passes the openroad and yosys on PATH, and runs make -f $FLOW_HOME/Makefile from its own work
folder (make -C $FLOW_HOME would leave the extraction's files in the flow's tree).

## An input left out of the SDC passed the flow

Seen: with chal_mode in the RTL and not yet in flow/knotrow_ctrl.sdc, `make test`'s flow run and the Liberty view
passed, slacks and violations as before; timing/slow/check_setup.rpt read 'Warning: There is 1 input port missing
set_input_delay. chal_mode', which nothing read, and the view had no pin chal_mode.
Cause: an unconstrained input has no timed path, so no slack shows it.
Fix: benches/flow_measure.py fails the flow on any line of check_setup.rpt at either corner (case
tests/cases/flow/unconstrained), so `make flow`, `make liberty` and the flow bench stop on such an input.
