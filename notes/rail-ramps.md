# The gated rails' ramps with their real loads, against the wake count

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
