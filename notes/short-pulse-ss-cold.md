# Shorted pair unresolved at ss_cold in a 2.5 ns wordline pulse

Seen: benches/pair_balanced.sp (nominal devices, decoder and whole column) at ss_cold with the short's wordlines
up half a cycle: the pair 35 nV either side of its balance point (the imbalance at a 1e-6 miss rate) was 80 % of
the supply apart only 2.66 ns after the wordline rose, 0.13 ns after it fell, and both runs ended with the two rows
unequal. At tt the same pair resolved in 2.09 ns, 0.43 ns inside the pulse. The mismatch pair bench had passed at
every corner: its two samples draw an imbalance of order sigma, far from balance.
Cause: at 1.08 V and -20 C the two bitlines discharge through two access devices in series, so the pair reaches
its balanced state late and then regenerates slowly (a 35 uV pair took 2.24 ns); half a cycle left no room.
Fix: a short takes 3 cycles and holds the wordlines 1.5 cycles (7.5 ns), wl_en falling half a cycle before the
precharge returns, as before. The same pair at ss_cold now resolves in 3.39 ns with 4.13 ns left; fs_hot, the
slowest corner for it, takes 3.67 ns and keeps 3.85 ns. Each step costs one more cycle; a 2-row response is 5 ns
later (107.8 ns at ss_cold).
