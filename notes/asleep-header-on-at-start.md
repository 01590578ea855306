# Full-macro benches: the header was on at the operating point

Seen: profiling the wake-up deck at tt (60 ns cut, ngspice `rusage all`): the initial transient solution had
xdut.sleep at 0 V and the header gate at 0 V, so the header was on at the "asleep" operating point, fighting the
.ic that held vddv at 0 V. Released at t = 0, vddv charged to 0.19 V in 0.5 ns and stayed there until the wake-up.
Cause: d_cosim sets every output to 0 for the operating point (Icarus has not run yet) and shows the
asynchronous clear only after its 100 ps delay; sleep, whose reset level is 1, therefore started at 0. The chip's
clear is level-sensitive and holds sleep at 1 from power-up.
Effect: the wake-up started from a part-charged domain. Energy read low: 0.741 and 0.742 pJ a bit at tt (both
samples) against 0.802 and 0.805 pJ with the fix, same seeds; the operating point took 1,238 Newton iterations
(SPARSE) against 166.
Fix: sleep crosses the d_cosim boundary as sleep_n (rtl/knotrow_ctrl_cosim.sv), restored by an inverting pin cell
(sg13g2_inv_2, the output stage of the buf_2 it replaces) in cells/knotrow_ctrl_logic.spice. Every other output
resets to 0, which is d_cosim's starting value. The operating point now has sleep at vdd and the header off.
