# CI over its budget after the timing change and the cuts

Seen: the CI runs of 293777c, f893f0e and 27e0d45 (fresh clones beside ../shared, empty HOME, 8 cores) took 45, 44
and 41 minutes and 333.0, 321.7 and 301.3 core-minutes, against a budget of 300 core-minutes and 40 minutes (96
minutes and 686.7 before); the same benches move by up to 10 % from run to run.
Per bench (f893f0e, core-minutes against its budget): hd 73.0 (100), memtest 65.2 (25), wakeup 45.3 (40; 39.3 in
293777c), sequence 36.1 (30), challenge 30.9 (16; one run of 15.7 minutes against the 15 a run), ber 25.4 (25), the
project's own rows 14.6 (20), sleep, logic and flow 7.2 (12), faults 9.4 (10), the column's configuration 21.1 (15).
Cause, from the runs' own ngspice rusage:
- the transistor benches' CPU is device evaluation at the time points their edges ask for. memtest: 30,400 to
  31,700 Newton iterations at 9,200 to 9,800 points for 510 ns, about 43 points a half cycle; the 100 ps step limit
  alone would give 25. On the core instead of the full macro the same selftests took the same iterations (31,130 at
  ff_hot on the full macro's 555 ns), 20 % less CPU for the devices and span dropped.
- hd's 256 core-shorts a run set are the specification's; a short costs about 17 s of CPU under load.
- the challenge set's 12 shorts take 36 of its 102 cycles at 3 cycles each; a 2-cycle short is not open while the
  pair near balance needs 6.46 ns of its 7.5 ns pulse at fs_hot on the drawn 22 fF bitlines.
Fix so far: the timing change (wake count 3 cycles, read 2), memtest on the core, ber and sequence cut to the rows'
conditions, the evidence benches and column_rw to make targets, the wakeup bench's ramp deck dropped. Not fixed: the
total (301.3 core-minutes and 41 minutes in the run of 27e0d45), memtest, challenge, sequence; and on a 2-core
machine the run takes about 2.5 hours, past CI's 120 minutes. Design changes that would cut more:
writes and reads of 1.5 cycles (falling-edge address and data registers: each selftest 49 cycles to 37); shorter
bitlines (design review D3), which could allow a 2-cycle short.
