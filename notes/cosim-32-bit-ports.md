# d_cosim with Icarus: the controller never answered

Seen: with knotrow_ctrl_logic in a deck, sleep never fell and ready never rose; the same wrapper in Icarus alone woke up
in 47.5 ns.
Cause: Icarus's d_cosim carries at most 32 bits a port; a 45-bit input vector lost its top bits (clk, rst_n, pd).
A width sweep (8, 32, 33 bits) showed the cut at 33. A wrapper with `logic` ports or several roots was not the cause.
Fix: rtl/knotrow_ctrl_cosim.sv splits each side into ports of at most 32 bits, in the order the node lists run, and
is compiled with -s so that it is the only root.

## A node list one short: a warning only

Seen: with chal_mode added, in_high's 32 bits were full. In a hand-run deck with knotrow_ctrl_logic's ALOGIC input
list one node short (45 for the wrapper's 46 bits), ngspice printed 'Instance: a.xdut.alogic Message: Warning:
mismatched XSPICE/co-simulator input counts: 45/46.' and ran on: the controller woke up (sleep fell, ready rose),
with every input bit after the gap one port over.
Fix: chal_mode has a third input port of one bit, in_mode, at the end of the wrapper's inputs and of the ALOGIC
list; tests/test_pin_lists.py holds the ALOGIC lists to the wrapper's vectors and every positional list to the
controller's ports, and benches/knotrow_measure.py fails a mixed bench's log that holds the warning.
