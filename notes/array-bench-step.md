# The array bench stopped on 'timestep too small' at ss_cold with a 0.4 ns step limit

Seen: signoff/knotrow_array.toml's array bench (benches/array.sp, the drawn array between its dummy columns), ss_cold
sample 1: "Timestep too small; time = 8.60686e-08 ... trouble with node xrow_0.wl_b", in the second step's short;
the other five runs passed. The deck then took a 0.4 ns step limit, chosen on 16 columns extracted one by one at tt
(2 seeds: the same figures as at 0.1 ns, 13 % less CPU).
Cause: the step control of gear at reltol 1e-3 collapsing where long steps meet the short's edges, as on the other
decks that stop so now and then (notes/gated-outputs-timestep.md); the node named is a quiet one.
Fix: the column bench's 0.1 ns step limit. Measured on the same runs (ss_cold, both samples, by hand): at 0.1 ns both
ran through, 2.8 core-minutes a run; at 0.4 ns with reltol 3e-4 both ran through too at the same CPU, and were not
kept (one option for the configuration, as the other benches).
