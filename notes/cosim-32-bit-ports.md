# d_cosim with Icarus: the controller never answered

Seen: with knotrow_ctrl_logic in a deck, sleep never fell and ready never rose; the same wrapper in Icarus alone woke up
in 47.5 ns.
Cause: Icarus's d_cosim carries at most 32 bits a port; a 45-bit input vector lost its top bits (clk, rst_n, pd).
A width sweep (8, 32, 33 bits) showed the cut at 33. A wrapper with `logic` ports or several roots was not the cause.
Fix: rtl/knotrow_ctrl_cosim.sv splits each side into ports of at most 32 bits, in the order the node lists run, and
is compiled with -s so that it is the only root.
