# The drawn array's flat extraction in the macro's benches: ber crawled, the model's agreement fell

Seen: with signoff/knotrow.toml simulating the drawn array's flat extraction (CI run of 7c9edd8, killed after 60
minutes), every ber run crawled from its first time points until the bench's 30-minute limit; by hand on its deck the
first 0.2 ns took 1,616 Newton iterations (59 s, with the dummy columns drawn whole too) against 157 iterations and
5.8 s for the first 6 ns on the columns extracted one by one. hd, wakeup, memtest, challenge and sleep ran through.
The wakeup bench's model_bits_agree fell to 90.0 to 94.4 % at the five corners (at least 95 %; 95.0 to 96.9 % on
the columns alone).

Cause of the crawl: the KLU solver on the flat array's matrix. Nothing moves in the deck's first nanosecond (every
node within 5 uV), yet on the first 60 ps (tt, sample 1, by hand) the transient took 1,253 iterations for 31 points
with KLU, and 30 iterations for 16 points with Sparse 1.3 on the same netlist, as on the columns alone with KLU;
whether a run crawled or stopped on 'timestep too small' at its first point moved with unrelated edits (coupling
capacitors moved to ground in one group of nets or another). Every node shunted to ground by 1e16 ohm (rshunt,
0.1 fS: about 1 pA over the whole macro at 1.2 V) makes KLU converge as Sparse does (30 iterations; 1e12 to 1e16 all
do): the matrix holds a node that KLU's pivoting takes as near-singular. The node was not found (no net of the array
touches only capacitors or only gates).
Fix: rshunt = 1e16 in signoff/knotrow.toml's options. The whole ber deck (three conditions, sample 1, by hand): 97.2 s
on the flat array with KLU and rshunt, 121 s with Sparse, 73.8 s on the columns alone with KLU: the flat matrix costs
22 % more a Newton iteration (the cross-column coupling and the dummies' capacitors) and 10 % more iterations.
The model's agreement: the model takes each column's fight alone, while in the drawn array each column's blb couples
0.468 fF to the next column's bl.

Then (CI run of 25f49a9): with rshunt 1e16 the planted fault bitcell_pullup_logic_width's pair deck at tt sample 2
stopped on 'timestep too small' at 8.94 ns (node xrow_0.xrow.wl_b), so the fault was not caught; the same deck ran
through with no rshunt and with 1e15 and 1e14 (by hand). The power configuration's deck at ff_hot stopped the same way
with no rshunt (the dummy columns' cells unpowered at its start) and ran through with 1e16 (vddv 4.39 ns, vddl 7.97 ns).
Kept: rshunt 1e15 (1 fS a node, about 15 pA over the macro at 1.2 V) in signoff/knotrow.toml (1e15 also cleared the
ber deck's first 60 ps, 30 iterations); the power deck at ff_hot stopped again with 1e15 at the same 4.21 ns (by
hand), so signoff/knotrow_power.toml keeps 1e16. The solver's trouble at these corners moves with the shunt's size:
it stands at a numerical edge (each stop names a driver's inner node that holds still, the first the check meets),
not at a circuit's; the node that KLU's pivoting loses was not found.
