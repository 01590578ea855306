# pair_noise: the operating point slides off the pair's metastable point

Seen: with the wordlines up and the precharge released (the sources' dc values), ngspice's operating point of the
shorted pair at its balance point landed on a stable state (q3 = q8 = 1.2 V) even from a .nodeset of all four cell
nodes and both bitlines within 0.1 mV of the metastable point (0.5404 V at 1.2 V 27 C). Cause: the direct Newton
iteration from the nodeset does not converge on the whole netlist (decoder, buffers, the other fourteen cells start
from zero), so gmin stepping takes over and ends on a stable state; itl1 = 2000 did not help.
Tried: a 1 Ohm pin with ac=1e15 on q3 (the resistor's ac value is not used by .ac or .noise: the gain from the gate
stayed that of a pinned node); one pin on q3 alone (cell 8 is a latch of its own and flipped, q8 = 1.05 V).
Fix (benches/pair_noise_op.sp): q3 and q8 pinned by two bench-side sources through 1 MH inductors (a short at the
operating point, open at the noise frequencies), and a damped 2-D Newton iteration on the two pin voltages that
brings both pin currents to zero (under 1e-14 A in 6 steps at 1.2 V 27 C), so the pinned point is an equilibrium of
the free circuit. From mid-rail the first step left for the stable state with both q low; it now starts from the
balanced decision transient's nodes where they come closest together, each step held to 20 mV.
