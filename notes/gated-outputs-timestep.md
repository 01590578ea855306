# gated_outputs stopped on 'timestep too small' at ss_cold

Seen: the CI run of 5e0522e, gated_outputs at ss_cold: "Timestep too small; time = 2.70627e-08 ... trouble with
node xdrv_rst_n.net1" (the bench's rst_n driver), so rows gated_controls_ramp, gated_controls_decay and
wordline_ramp_lift had no value there; ff_hot ran. The same deck had passed at both corners in the CI run of 6c93875.
Cause: the controller's netlist changed. The RTL's CHECK state had been rewritten to take its accepting branch first
(so that an unknown check refuses), which Yosys maps to another set of cells (551 against 554; the a221oi, a22oi and
o21ai counts moved by 4 to 15); 27 ns in, as the gated part leaves reset and its flops switch together, the step
control of reltol 1e-3 and gear collapsed. Written as `chal_ok !== 1'b1` (refuse unless definitely 1) the netlist
differed again (546 cells) and the run stopped at the same point (27.05 ns).
Fix: the RTL takes its decision on chal_accept, which is chal_ok itself under SYNTHESIS and (chal_ok === 1'b1) in
simulation: the netlist is again the one of 6c93875 (the same cells, the same connections once the nets' numbers are
set aside), on which gated_outputs runs at reltol 1e-3, and the RTL refuses an unknown check.
Measured for the next netlist that trips it (by hand, ss_cold, the netlist of 5e0522e, each alone or two at a time):
reltol 1e-4 ran through in 255 s (420 s through signoff sim beside another run), reltol 3e-4 in 176 s (281 s),
trtol 1 in 216 s, against 166 to 220 s for a run at 1e-3 that passes; the rows' figures within 1 mV of each other
(controls 4.7 to 4.9 mV in the ramp, wordlines 66 to 67 mV).
