# memtest: a run over 15 minutes on the full macro

Seen: in a CI run of commit 293777c (eight runs on the 8 cores), memtest took up to 16.6 minutes a run at its five
corners (80.3 core-minutes), with the new timing's 555 ns deck: the controller's reset and wake-up (55 ns), then two
selftests of 49 cycles and a cycle between; at ff_hot with seven runs on the machine it had taken 13.3 minutes
(31,130 transient iterations at 9,619 time points, about 43 points a half cycle).
Cause: the cost is the time points the edges ask for, not the step limit (the 100 ps limit alone would give 10 a
nanosecond): every half cycle the controller moves a control into the core through its pin cells, and 16 columns'
bitlines, sense amplifiers and the decoder follow. A window of fine steps around each edge (as the statistics decks
have) would leave under a tenth of the points coarse.
Fix: memtest runs on the core behind its header (benches/make_memtest.py), its controls driven through the
controller's output pin cells in the controller's order of events, as the statistics decks are, and held to the RTL
half cycle by half cycle over both selftests (tests/test_memtest_timing.py). The wake-up span (the model's and the
wakeup bench's subject) and the controller's co-simulation and pin cells drop out: a 510 ns deck. The controller's
selftest mask, read from the response on the full macro, is left to the RTL and netlist benches (tests/ctrl_tb.sv,
which plants a bad cell in each background).
