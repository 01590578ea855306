# The gated rails' ramps with their real loads, against the wake count

## With the wake part behind its own switch (the sleep-current change)

vdda (the wake switch, 6/0.3 um, 0.1 pF) and vddl (the logic switch) now turn on at pd through logic_sleep, vddv at
sleep as before; the bench prints each ramp from its switch's input (vddl_ramp_ns and vdda_ramp_ns from logic_sleep
falling, vddv_ramp_ns from sleep falling), pd falling to the wake part's clear released (pd_to_clear_ns), vdda's least
once up (vdda_min_v), and each rail's margin inside the wake count (wake_done less the rail at 95 %). Runs: `make
rail-ramps` by hand on commit 2349640 (the five corners 3 at once, ss 85 C beside them), nominal; each log
says 'Doing analysis at TEMP' at its corner's temperature.

| corner | sleep after pd | vdda ramp | pd to clear | vddl ramp | vddv ramp | sleep to wake_done | vddv margin | vddl margin | vdda least (V) | wl_keep least (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.96 | 1.02 | 0.91 | 9.29 | 5.07 | 14.94 | 9.87 | 13.37 | 1.058 | 1.176 |
| ss_cold | 8.27 | 1.34 | 1.31 | 12.39 | 7.52 | 14.90 | 7.38 | 10.44 | 0.978 | 1.057 |
| ff_hot | 7.82 | 0.84 | 0.72 | 8.74 | 4.18 | 14.96 | 10.78 | 13.84 | 1.123 | 1.297 |
| sf_hot | 8.09 | 1.28 | 1.19 | 12.09 | 6.62 | 14.89 | 8.27 | 10.57 | 0.956 | 1.055 |
| fs_hot | 8.09 | 1.40 | 1.21 | 14.16 | 6.43 | 14.95 | 8.52 | 8.56 | 0.957 | 1.058 |
| ss, 1.08 V, 85 C | 8.25 | 1.56 | 1.41 | 16.71 | 7.88 | 14.90 | 7.02 | 6.07 | 0.967 | 1.054 |

Times in ns. The thinnest margin is vddl's at ss, 1.08 V, 85 C, 6.07 ns (1.57 ns before, with the logic switch on
sleep); every margin is at least the 2 ns asked. The clear releases 0.72 to 1.41 ns after pd, inside the half cycle
before the next rising edge. vddl's ramp from its switch's input is longer than before (8.74 to 14.16 ns at the five
corners, 16.71 ns at ss 85 C, against 6.70 to 13.50 ns): its load grew from 53 to 72 flops, the isolation ANDs and the
clock driver, and the flops are clocked (held cleared) through the ramp, so vddl approaches 95 % slowly against the
switch's resistance; the power configuration's locked vddl_ramp (at most 15 ns, the five corners) counts from the
switch's input. CPU (rusage all): 177 to 279 s of analysis a run, 202 to 321 s wall, 6 runs at once beside other
simulations.

## Before: the logic switch on sleep

The full-macro decks loaded vddl with the controller's pin cells only (95 % at 6.7 to 7.5 ns after sleep falls), and
the only figures with the gated part as transistors were benches/ctrl_smoke.sp's, run by hand (8.6 ns at tt, 11.1 at
ss 1.08 V -20 C, 13.5 at ss 1.08 V 85 C, against the count's end at 15 ns). vddv's figures in doc/ were the 4 pF
decap's.

benches/rail_ramps.sp (`make rail-ramps`) runs the whole macro as transistors (benches/macro_fixture.inc: header and
its 1.0 pF decap into knotrow_core, the logic switch and its 4 pF into the controller's gated part, the controller's
netlist, the kit's buffers driving every pin, the extracted column), nominal, from both rails at 0 V. pd falls at 10 ns
with a 2-row challenge and start; the clock runs at 200 MHz from 2.5 ns; the run ends 30 ns after pd. The core's
controls come from the controller itself (isolated at 0 V, wl_keep high until wake_done), sleep and wake_done are the
controller's own nets. Each ramp is sleep falling (half vddc) to the rail's first crossing of 95 % of its supply;
each margin is wake_done rising less that crossing.

Runs: `make rail-ramps` on commit e944f70, one ngspice run a core, 3 at once, then ss 85 C alone; each log says
'Doing analysis at TEMP' at its corner's temperature (27, -20, 85, 85, 85, 85). CPU from `rusage all`: Total analysis
time (operating point and transient; of it the transient) and Total elapsed time (the whole run, wall, on a machine
with 8 to 10 other runs).

| corner | vddv_ramp_ns | vddl_ramp_ns | wake_done_ns | vddv_count_margin_ns | vddl_count_margin_ns | CPU, s (transient) | wall, s |
|---|---|---|---|---|---|---|---|
| tt | 5.03 | 8.50 | 15.05 | 10.02 | 6.55 | 463.4 (431.7) | 519.8 |
| ss_cold | 7.43 | 11.12 | 15.06 | 7.63 | 3.94 | 445.2 (422.2) | 500.7 |
| ff_hot | 4.16 | 6.70 | 15.03 | 10.87 | 8.33 | 470.6 (441.4) | 527.1 |
| sf_hot | 6.62 | 10.97 | 15.04 | 8.42 | 4.06 | 340.8 (311.9) | 392.6 |
| fs_hot | 6.58 | 11.17 | 15.07 | 8.50 | 3.90 | 324.7 (283.2) | 375.4 |
| ss, 1.08 V, 85 C | 7.88 | 13.50 | 15.07 | 7.19 | 1.57 | 280.7 (259.0) | 319.6 |

wake_done_ns is sleep falling to wake_done; sleep fell 7.72 to 8.03 ns after pd. wl_keep stayed at 1.06 V or more
from sleep falling to wake_done at every corner.

- Every margin is positive: the count covers both rails at every corner. The thinnest is vddl's at ss, 1.08 V, 85 C:
  1.57 ns; at the five corners vddl's is 3.90 ns or more, vddv's 7.19 ns or more everywhere.
- Against the power switches' locked rows (a later drawn configuration): vddv_ramp at most 12 ns, 7.88 ns at worst
  (ss 85 C); vddl_ramp at most 15 ns, 13.50 ns at worst (ss 85 C, 1.50 ns inside), 11.17 ns at the five corners.
- vddl agrees with ctrl_smoke's hand runs (8.50 against 8.6 ns at tt, 11.12 against 11.1 at ss_cold, 13.50 against
  13.5 at ss 85 C): its load is the gated part's clocked flops, which ctrl_smoke has too; the pin-cell decks' 6.7 to
  7.5 ns leave that load out. vddv with the 1.0 pF decap: 7.43 ns at ss_cold, against 10.6 to 11.0 ns with 4 pF.
- A count of 2 (wake_done 10 ns after sleep falls) would still cover vddv at every corner but not vddl at ss_cold,
  sf_hot, fs_hot or ss 85 C (10.97 to 13.50 ns).

Step limit: 100 ps, the wakeup deck's. At tt a 500 ps limit ran through with the same figures (vddv 5.033, vddl 8.504
ns against 5.031 and 8.502; 347.8 s of analysis against 463.4), but 300 ps and 1 ns at tt, and 500 ps at ss 85 C,
stopped on 'timestep too small' at 21.18, 21.20 and 23.94 ns (3.3 to 5.9 ns after sleep falls, reported on the
header driver's xdut.xhdr.sleep_b), in the vddv ramp while the array's cells resolve their power-up state, as the
wakeup deck did above 100 ps (notes/macro-bench-cpu.md). The transient costs 6.5 to 11.0 s of CPU a simulated ns; the
rest of each run's wall time, 39 to 57 s, is expanding and parsing the 1.1 million deck lines.

signoff's summary calls each row 'measured on the schematic'; the column in these runs is its extraction (the
runs' cells.spice), as README.md says of every bench (signoff/pending, summary_netlist_label).
