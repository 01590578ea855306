# knotrow

knotrow is a power-gated 16 x 16 6T SRAM challenge-response PUF macro on IHP SG13G2 (sg13_lv devices),
for a sensor node that sleeps almost always: it answers one challenge with a 16-bit response within
200 ns of leaving sleep. Its technique is sequence-dependent row shorting: two rows holding
complementary data are opened together onto floating bitlines, each column resolves by the mismatch of
its twelve transistors, and both rows are left equal; a chain of such steps, each new row shorted
against the last resolved one, makes the response (the final row) depend on the order of the rows.
Technique after "A sequence dependent challenge-response PUF using 28nm SRAM 6T bit cell" (section
Proposed PUF design).

```
 vdd ───────────────┬──────────────────────────────────────────────┐
                    │ knotrow_header: PMOS 24/0.3 um, slewed gate    │
 pd, rst_n ─▶ ctrl ─┼─ sleep ─▶┤hdr├──┬── vddv (gated) ── decap 1.0 pF (cap_cmim)
                    │                  │
 clk, start ─▶ ┌────┴─────┐ addr_a, addr_b, en_b, wl_en  ┌──────────────┐ wl[15:0] ┌──────────────────┐
 chal_* ─────▶ │knotrow_  │─────────────────────────────▶│knotrow_      │─────────▶│ knotrow_array    │
 selftest ───▶ │ctrl      │ preb, eqb, wen, wd, saen     │decoder       │          │ 16 x knotrow_    │
               │(vddc and │──────────────────────────────┼── drivers ───┼─────────▶│ column: 16 cells,│
               │ vddl,    │◀──────────────── sa_out[15:0] ◀──────────────┼──────────│ precharge/eq,    │
               │ stdcell) │                                               │          │ write driver,    │
               └────┬─────┘                                               │          │ StrongARM        │
   response[15:0], valid, ready                                                      └──────────────────┘
```

Always on (vddc): hand-drawn devices only, no kit cell and no flop: pd's buffer, the wake switch and its
rail detector, sleep, the isolation enable and the output clamps (cells/knotrow_wake_switch.spice,
knotrow_iso_clamps.spice). Switched on pd: vdda, the wake part (synchroniser and wake count, 5 kit flops)
and the clock's first inverter; vddl, behind knotrow_logic_switch, the controller's operation machine,
response, valid and ready. Switched on sleep: vddv, the array, column periphery, decoder and their drivers.
Asleep nothing holds state, every output and every control into the core sits at 0 V, and a running clock
moves nothing (doc/controller_split.md).


## Results

The core is drawn: the array (16 drawn columns between two dummy columns that hold cells), the decoder with its
wordline drivers, the power switches with their decaps, each a layout script in layout/ signed off alone
(signoff/knotrow_array.toml, knotrow_decoder.toml, knotrow_power.toml), and the core assembled from the decoder, the
array, the sense timer and the control buffers (layout/knotrow_core.tcl, knotrow_core.toml: DRC, LVS, and a write
and two reads on the whole core's flat extraction, bench core_read; doc/results.md: The drawn array, The drawn power switches,
The drawn decoder, The drawn core; doc/core_floorplan.md). Every bench of the macro (signoff/knotrow.toml) simulates
the drawn array's flat extraction, with the coupling between neighbouring columns, the drawn decoder's extraction
(its NAND2 pull-down stacks as one finger each: notes/decoder-narrow-fingers.md) and the drawn header, logic switch
and wake switch extracted with wire resistance; the sense timer and the six control buffers (kit cells and a few
devices) are their schematics there, and drawn and extracted in core_read.

The whole macro is drawn too (layout/knotrow_macro.tcl, `make macro`; doc/macro_floorplan.md, reviewed before it was
drawn): the core, the power switches, the domain drivers and isolation clamps, and the controller laid out by the
stock OpenROAD flow from the project's own netlist in its two supply domains (make ctrl-layout: the gated block on
vddl, the wake block on vdda), with its wires, TopMetal2 supply straps and every signal pin on the bottom edge;
182.92 x 212.5 um (38,870 um2). signoff/knotrow_macro.toml signs it off: DRC in the kit's deck, LVS of the flattened
macro against cells/knotrow_macro.spice with the routed controller's netlist, the LEF abstract, macro_area and the
extracted macro asleep at ff_hot (11.49 nA from vdd, 31.32 nA from vddc), and a planted wiring fault: SIGNOFF PASS
in the CI run of a602c1c (doc/results.md, The whole macro). The function benches above run on the blocks' netlists under the
schematic top level; the drawn whole macro, awake, fails its wake-up challenge at ss, 1.08 V (doc/datasheet.md, What
was not run; signoff/pending, macro_wire_estimates).

The latest run of `bash .ci/run` is the CI run of c64adfd (a fresh clone beside ../shared with an empty HOME, 8 cores, alone, 2026-12-23): `make test` 66 passed; `signoff run signoff/knotrow.toml` ended SIGNOFF OPEN (the rows that failed, model_bits_agree at ff_hot (93.12 %), pair_balanced_decided and read_settle, and the stretch row reversed_sequence_hd, stand on signoff/pending; the three planted faults caught); knotrow_array, knotrow_column, knotrow_core, knotrow_decoder, knotrow_macro and knotrow_power SIGNOFF PASS. 127 minutes wall, 599.2 core-minutes, 64.9 hd-runs on a host where one hd run took 9.23 core-minutes (doc/results.md, CPU; that of a602c1c, on a host where it took 4.26, 60 minutes, 299.3 core-minutes, 70.2 hd-runs). The macro's function benches simulate the same netlists as in the CI run of 949ffc8 and gave the same figures on the same seeds: the wake-up 80.06 to 85.07 ns, energy 0.791 to 0.793 pJ a bit at tt, the whole macro asleep 34.26 nA at ff_hot with the clock stopped, inter-instance HD 48.97 %, first-risen share 53.00 %, flips 4.69 % and 4.30 %, the model's bits 93.12 to 98.12 %. Those runs are on the blocks' netlists; the drawn macro asleep (its own configuration) draws 42.81 nA from both supplies (signoff/pending, wake_done_floating_asleep).

The per-row, per-corner table of that run is below (generated). The record of the runs behind each block and
decision, each drawn block's sign-off, the before and after tables of earlier steps and the CI's CPU are in
doc/results.md; what is not met or not built stands in signoff/pending (CI prints it) and in the datasheet's
What was not run.

<!-- generated by scripts/plots.py --table from build/signoff/knotrow of the CI run of commit e59673a; do not edit -->
| row | limit | unit | tt | ss_cold | ff_hot | sf_hot | fs_hot | bench, view | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 |  |  |  |  | challenge, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| rows_equal_typical | at most 0 |  | 0 |  |  |  |  | challenge, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| powerup_independent | at most 0 |  | 0 |  |  |  |  | challenge, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| order_independent | at most 0 |  | 0 |  |  |  |  | challenge, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| function_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic | met |
| rows_equal_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic | met |
| wakeup_latency | at most 200 | ns | 80.0777 to 80.0781 | 85.067 to 85.068 | 80.079 to 80.080 | 80.06 to 80.07 | 80.07 | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic | met |
| sleep_current | at most 50 | nA |  |  | 11.5 |  |  | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| controller_leakage | none (printed) | nA |  |  | 22.76 |  |  | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | measured (stretch) |
| energy_per_bit | at most 1.1 | pJ | 0.7906 to 0.7934 |  |  |  |  | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic | met |
| write_read | at most 0 |  | 0 | 0 | 0 | 0 | 0 | memtest, transistors, knotrow_header, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| inter_instance_hd | 42 to 58 | % | 48.97 (mean of 16) |  |  |  |  | hd, transistors, knotrow_array, knotrow_decoder extracted (capacitance only), other blocks schematic | met |
| rows_equal_mismatch | at most 0 |  | 0 |  |  |  |  | hd, transistors, knotrow_array, knotrow_decoder extracted (capacitance only), other blocks schematic | met |
| flips_low_cold | at most 15 | % | 4.688 (mean of 16) |  |  |  |  | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic | met |
| flips_high_hot | at most 15 | % | 4.297 (mean of 16) |  |  |  |  | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic | met |
| flips_low_cold_stretch | at most 8 (stretch) | % | 4.688 (mean of 16) |  |  |  |  | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic | met (stretch) |
| flips_high_hot_stretch | at most 8 (stretch) | % | 4.297 (mean of 16) |  |  |  |  | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic | met (stretch) |
| reversed_sequence_hd | at least 20 (stretch) | % | 17.97 (mean of 16) |  |  |  |  | sequence, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic | missed (stretch) |
| model_agreement | at most 10 | % | 0.2022 to 0.2102 | 5.476 to 5.482 | 0.1131 to 0.1150 | 0.2806 to 0.2984 | 0.2985 to 0.3085 | wakeup, model against the transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic | met |
| logic_bench | at most 0 |  | 0 |  |  |  |  | logic, logic simulation, no transistors | met |
| logic_reset | at most 0 |  | 0 |  |  |  |  | logic, logic simulation, no transistors | met |
| flow_setup_slow | at least 0 | ns | 0.0753 |  |  |  |  | flow, logic simulation, no transistors | met |
| flow_hold_slow | at least 0 | ns | 0.2314 |  |  |  |  | flow, logic simulation, no transistors | met |
| flow_setup_fast | at least 0 | ns | 0.4475 |  |  |  |  | flow, logic simulation, no transistors | met |
| flow_hold_fast | at least 0 | ns | 0.0522 |  |  |  |  | flow, logic simulation, no transistors | met |
| flow_violations | at most 0 |  | 0 |  |  |  |  | flow, logic simulation, no transistors | met |
| wake_count_covers_ramp | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wake_count, model, its timing from block decks on the transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch extracted, other blocks schematic | met |
| model_wakeup_latency | at most 200 | ns | 80.24 | 80.39 | 80.17 | 80.3 | 80.31 | wake_count, model, its timing from block decks on the transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch extracted, other blocks schematic | met |
| model_bits_agree | at least 95 | % | 98.12 (mean of 2) | 96.25 (mean of 2) | 93.12 (mean of 2) | 96.88 (mean of 2) | 98.12 (mean of 2) | wakeup, model against the transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic | missed |
| macro_asleep | at most 50 | nA |  |  | 34.26 |  |  | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| macro_asleep_clocked | at most 50 | nA |  |  | 34.48 |  |  | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| macro_asleep_clock_high | at most 50 | nA |  |  | 34.14 |  |  | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| macro_asleep_aim | at most 35 (stretch) | nA |  |  | 34.48 |  |  | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met (stretch) |
| gated_controls_ramp | at most 0.05 | V |  | 0.005327 | 0.006499 |  |  | gated_outputs, transistors, knotrow_logic_switch, knotrow_header, knotrow_decoder extracted, other blocks schematic | met |
| gated_controls_decay | at most 0.05 | V |  | 0.0002116 | 0.0003375 |  |  | gated_outputs, transistors, knotrow_logic_switch, knotrow_header, knotrow_decoder extracted, other blocks schematic | met |
| wordline_ramp_lift | at most 0.2 | V |  | 0.04944 | 0.07017 |  |  | gated_outputs, transistors, knotrow_logic_switch, knotrow_header, knotrow_decoder extracted, other blocks schematic | met |
| pair_resolves | at most 0 |  | 0 | 0 | 0 | 0 | 0 | pair, transistors, knotrow_column, knotrow_header extracted, other blocks schematic | met |
| pair_resolve_margin | at least 0.5 | ns | 6.423 to 6.640 | 5.985 to 6.197 | 6.625 to 6.785 | 6.083 to 6.272 | 5.939 to 6.407 | pair, transistors, knotrow_column, knotrow_header extracted, other blocks schematic | met |
| pair_balanced_resolves | at most 0 |  | 0 | 0 | 0 | 0 | 0 | pair_balanced, transistors, knotrow_column, knotrow_decoder extracted (capacitance only), other blocks schematic | met |
| pair_balanced_decided | at most 0 |  | 0 | 1 | 0 | 1 | 0 | pair_balanced, transistors, knotrow_column, knotrow_decoder extracted (capacitance only), other blocks schematic | missed |
| pair_balanced_margin | at least 0.5 | ns | 4.142 | 3.499 | 5.16 | 3.876 | 1.661 | pair_balanced, transistors, knotrow_column, knotrow_decoder extracted (capacitance only), other blocks schematic | met |
| read_split | at least 78 | mV | 251.8 to 281.3 | 188.5 to 213.0 | 301.7 to 333.4 | 186.0 to 209.3 | 255.7 to 285.2 | read_split, transistors, knotrow_header, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| read_settle | at most 2 | ns | 1.558 to 1.571 | 2.523 to 2.541 | 1.115 to 1.128 | 2.117 to 2.152 | 2.135 to 2.159 | read_split, transistors, knotrow_header, knotrow_decoder, knotrow_array extracted, other blocks schematic | missed |
| read_right | at most 0 |  | 0 | 0 | 0 | 0 | 0 | read_split, transistors, knotrow_header, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| written_typical | at most 0 |  | 0 |  |  |  |  | challenge, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic | met |
| written_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic | met |
| wakeup_margin | at least 10 | ns | 21.89 to 22.12 | 18.96 to 19.52 | 22.93 to 23.08 | 20.07 to 20.45 | 20.20 to 20.49 | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic | met |
| first_risen_share | 45 to 55 | % | 53 (mean of 16) |  |  |  |  | hd, transistors, knotrow_array, knotrow_decoder extracted (capacitance only), other blocks schematic | met |
| model_statistics_agree | at least 95 | % | 96.14 (mean of 16) |  |  |  |  | hd, model against the transistors, knotrow_array, knotrow_decoder extracted (capacitance only), other blocks schematic | met |
| ber_rows_equal | at most 0 |  | 0 |  |  |  |  | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic | met |
| sequence_rows_equal | at most 0 |  | 0 |  |  |  |  | sequence, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic | met |

The views: "transistors, ... extracted" names the drawn blocks whose extractions a bench ran (the array flat with its
neighbours' coupling, the decoder with its NAND2 stacks as one finger, the switches with wire resistance); "other
blocks schematic" the rest (the sense timer, the control buffers, the controller's netlist, in Icarus through d_cosim
in the full-macro decks); "model" the timed SystemVerilog model (model/knotrow_macro.sv) on the parameters of the
same run's block decks; "logic simulation" Icarus or the flow. signoff's own summary reads 'on the schematic' for every
row of this configuration (signoff/pending, summary_netlist_label); the views here come from each bench's run folders.

## Build and sign off

Two commands on a fresh clone (with ../shared beside it, PDK_ROOT and FLOW_HOME set as .ci/run sets them):

    make test      # builds what the tests need (the controller's netlist, the drawn macro for its LEF) and
                   # runs them (tests/run_tests.sh)
    make signoff   # builds everything (controller, step control, every drawn block, the macro), then signs off
                   # every configuration in signoff/ one after another

Sign-off needs the installed command `signoff` (see `signoff help`); only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failure left stands on the list signoff/pending, which CI prints. `bash .ci/run` is CI:
it installs what is missing, builds from source, runs `make test`, then each configuration whole, and prints the
CPU of each bench. The configurations one at a time:

    signoff run signoff/knotrow.toml              # the macro: every locked row, on the drawn blocks' extractions
    signoff run signoff/knotrow_column.toml       # the drawn column
    signoff run signoff/knotrow_array.toml        # the drawn array
    signoff run signoff/knotrow_decoder.toml      # the drawn decoder
    signoff run signoff/knotrow_core.toml         # the drawn core: DRC, LVS, a write and two reads on its extraction
    signoff run signoff/knotrow_power.toml -j 2   # the drawn power switches (notes/power-switches-drawn.md)
    signoff run signoff/knotrow_macro.toml -j 2   # the whole macro drawn: DRC, LVS, LEF, area and sleep current

## Use

    make ctrl osdi layout   # synthesise the controller, compile the statistics decks' step control, draw the
                            # column, array, decoder, power switches and core (make signoff does all of it)
    make layout-png         # the layout pictures in doc/ (KLayout's Python, $PYTHON_EXE)
    make wakeup-ss-hot      # the macro's wake-up at ss, 1.08 V, 85 C (not a CI corner; notes/wakeup-ss-hot.md)
    make flow               # the controller through the stock OpenROAD flow, as the flow bench runs it
    make ctrl-layout        # the controller's gated (vddl) and wake (vdda) blocks laid out from make ctrl's netlist
                            # to GDS and LEF in build/ctrl_layout/ (the gated one at the macro's 179.0 x 93.0 outline),
                            # timed at slow and fast, and the controller's SPICE as routed (notes/ctrl-layout.md)
    make macro              # the whole macro: build/macro/knotrow_macro.gds and .lef (runs make ctrl-layout when
                            # its blocks are missing or stale; notes/macro-layout.md); make macro-png its picture
    make liberty            # the macro's Liberty view at slow and fast (build/liberty, from the routed controller;
                            # the flow first if build/flow is stale; doc/datasheet.md, Liberty view and timing table)
    make plots RUN=build/signoff/knotrow   # the datasheet's plots from a sign-off run (matplotlib in build/)
    make model-sweeps RUN=build/signoff/knotrow   # the timed model's sweeps on that run's parameters, and its
                               # majority votes with make pair-noise's figures (NOISE=file)
    make pair-noise         # .noise of the shorted pair at its balance, three conditions (an estimate, not in CI)
    make attack RUN=build/signoff/knotrow   # the attack bench on the timed model's CRPs in both modes, with
                               # make pair-noise's noise (NOISE=file): doc/attack.md (scripts/attack.py)
    make hostile            # the hostile bench around the timed model (also in make test)
    make fit-bits RUN=build/signoff/knotrow   # the hd bench's fights fitted on 8 seeds, scored on 8 (scripts/fit_bits.py)
    make model-wake-cut     # the wake-up with the count cut below the vddv ramp: transistors and model, tt
    make statistics-evidence   # ber_floor (the golden condition again, the numerical floor), sequence_mode0
                               # (the length-3 challenge in chal_mode 0 against mode 1) and sequence_long
                               # (reversed length-4 and length-5 challenges) on the statistics benches' 16 seeds
    make statistics-window RUN=build/signoff/knotrow   # ber with the fight's fine-step window to the wordlines'
                               # fall, its bits against that sign-off run's ber bits (benches/compare_bits.py)
    make wordline-order     # the wordline-order benches at every corner, on the macro's and the column's netlists
    make column-rw          # every cell of the drawn column written and read with mismatch, every corner
    make rail-ramps         # vddv's and vddl's ramps with their real loads against the wake count, every corner and
                            # ss, 1.08 V, 85 C (benches/rail_ramps.sp; notes/rail-ramps.md)
    make read-split-extremes   # the read (benches/read_split.sp) at ff, 1.32 V, -20 C and ss, 1.08 V, 85 C, 2 samples
                               # each (not CI corners; notes/read-order.md)
    make launch-table       # benches/controller_launch.inc (committed): each array control's launch from the routed
                            # controller at slow, typical and fast (make flow first when build/flow has no timing)

The timed model, model/knotrow_macro.sv, is the macro for the chip's simulations: module knotrow_macro with the
macro's pins and supplies, unknowns and timing violations reported as errors with the outputs X, the controller's
RTL with the header, array, sense amplifiers and pins behavioural; its timing and each cell device's draw and the
pair's weights read from a file that the wake-up bench writes at each corner and sample
(build/signoff/knotrow/spec/wakeup/*/params.txt; the format is in the model's header), or with no file the typical
corner and a draw seeded from the instance's path. doc/datasheet.md describes the macro's pins, timing and figures.

Tools used where they are installed: ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Yosys, Magic (the
column's layout, with the kit's device generators), OpenVAF (benches/step_window.va, the statistics decks' step
control), OpenROAD with the stock ORFS flow under $FLOW_HOME (the controller's flow bench), KLayout's Python module
(the layout pictures only), Python 3 (the standard library, and NumPy for scripts/fit_bits.py and scripts/attack.py, which .ci/run installs
where it is missing; `make plots` installs matplotlib into a virtual
environment under build/), the IHP SG13G2 kit under PDK_ROOT.

## Files

| path | what |
|---|---|
| cells/ | one SPICE subcircuit a block; sizes explained beside the devices; knotrow_column.spice is the drawn column's schematic (LVS), with its dummy rows (knotrow_dummycell.spice) |
| layout/knotrow_column.tcl | the column drawn in Magic from the kit's generators: the bitcell and the 16-cell strip between its dummy rows, the periphery, the column; `make layout` writes build/layout/ (GDS and .mag, not committed) |
| layout/knotrow_array.tcl | the array: the drawn column abutted 16 times between two dummy columns, the wd and wdb buses; `make layout` draws it after the column, whose procedures it sources |
| layout/knotrow_decoder.tcl | the decoder drawn in Magic from the kit's generators, flat: 16 row slices, metal dummy slices, tracks and spine, the predecode rows and the wl_en buffer; `make layout` draws it after the column |
| layout/knotrow_power.tcl | the three power switches drawn in Magic from the kit's generators (header, logic switch, wake switch, each with its MIM decap); `make layout` writes build/layout/power/ |
| layout/knotrow_core.tcl | the core: the drawn decoder and array abutted, the sense timer and the control buffers (kit cells) with their wires, straps and pins; `make layout` draws it last and extracts it (knotrow_core_extract.toml) for signoff/knotrow_core.toml's bench, as the decoder's extraction (knotrow_decoder_extract.toml) for the macro's |
| layout/knotrow_edge.tcl | the domain drivers and the isolation clamp unit drawn in Magic from the kit's generators; `make layout` writes build/layout/edge/ |
| layout/knotrow_macro.tcl | the whole macro: every drawn and routed block placed, the channel, gap and band wiring, the supply straps and the pins; `make macro` writes build/macro/knotrow_macro.gds and .lef (doc/macro_floorplan.md) |
| rtl/ | the controller: knotrow_ctrl.sv (the top), knotrow_ctrl_std.sv (its kit-cell part: the wake part knotrow_ctrl_wake.sv and the gated part knotrow_ctrl_gated.sv), knotrow_wake_switch.sv and knotrow_domain_drivers.sv (the logic views of its hand-drawn cells) (doc/controller_split.md); knotrow_ctrl_cosim.sv wraps the kit-cell part's netlist for d_cosim |
| model/ | the macro's timed model: knotrow_macro.sv (the macro's pins and supplies, the checks on unknowns and timing) around knotrow_macro_model.sv (the controller's RTL, header, array, sense and pins in their equations); its wake-up bench (wakeup_tb.sv), the self-checking logic bench around it (logic_tb.sv), the sweeps' bench (sweep_tb.sv) and the hostile bench (hostile_tb.sv, make hostile) |
| flow/ | the controller's ORFS configuration, SDC and the flow's Tcl steps (launch.tcl: each array control's arrival from the clock edges); scripts/flow.sh runs it, benches/flow_measure.py reads its reports, scripts/launch_table.py turns the arrivals into benches/controller_launch.inc |
| flow/blocks/ | the gated and wake blocks' ORFS configurations from the project's netlist (gated.mk, wake.mk, common.mk), the gated block's pins at the macro's places (knotrow_ctrl_gated_pins.tcl), their SDCs, power grid (pdn.tcl), dont_use list (dont_use.sh), the buffer kept through placement (keep_buffer.tcl, free_buffer.tcl) and corner timing (time_block.tcl); scripts/ctrl_layout.sh runs them, scripts/ctrl_layout_measure.py reads their figures, scripts/ctrl_routed_spice.sh writes the controller's SPICE as routed (checked by check_routed_spice.py) |
| scripts/ | controller synthesis (Yosys), its netlist to SPICE on kit cells and its netlist checks; the logic bench and reset test; the flow; layout_png.py and plots.py draw doc/'s pictures; model_sweeps.py runs the model's sweeps; attack.py the attack bench on the model's CRPs (make attack); ci_bench_times.py prints each bench's runs and minutes at the end of CI; hostile_bench.sh runs the hostile bench; liberty.sh, liberty_view.py and check_liberty.sh make and read back the Liberty view; fit_bits.py fits the hd bench's fights |
| benches/ | ngspice decks; make_decks.py writes challenge and wakeup from knotrow_plan.py, make_memtest.py writes memtest (the core alone, the controller's order of events), knotrow_measure.py turns their levels into figures and refuses another bench's log; make_statistics_decks.py writes hd, ber and sequence (and ber_floor, ber_window, sequence_long, the make targets') from statistics_plan.py, statistics_measure.py makes their figures, compare_bits.py holds two runs' cell levels against each other; make_column_rw.py writes column_rw (column_fixture.inc, also under pair.sp), column_measure.py; make_column_rw.py also writes column (the column configuration's locked row); row_driver.inc is the decoder's row circuit under the column fixtures; wordline_pair_fixture.inc under wordline_skew and column_sigma, skew_measure.py for the wordline-order benches; pair_measure.py for pair_balanced; device_bench.py runs the decks that alter one device of the extracted column (pair_balanced, wordline_skew, wordline_order); column_caps.py reads the extracted bitline capacitances; spice_cards.py joins a netlist's lines for both; step_window.va (Verilog-A, `make osdi`) bounds the statistics decks' time step in windows around each short; read_split.sp (from make_read_split.py) is the read's sense timing on the core behind its header, each control at its routed arrival (controller_launch.inc, generated); core_read.sp, from the same script, that read on the drawn core's flat extraction (signoff/knotrow_core.toml); gated_outputs.sp holds the array's controls through the gated rail's ramps (the controller as transistors); control_buffers.sp (make control-buffers) sizes the core's control buffers on the 16 drawn columns; rail_ramps.sp (make rail-ramps) both gated rails' ramps against the wake count, the whole macro as transistors; power.sp the power configuration's two ramps, each drawn switch into what it feeds; model_bench.py is the wakeup, wake_count and hd command benches (the model's block decks model_ramp.sp and model_pair.sp, written by make_model_decks.py, model_ramp.sp on macro_block.inc; shorts.sp, a core's four shorts, from make_statistics_decks.py; model_cell.sp, the older cell deck, for scripts/fit_bits.py); pair_noise.sp and pair_noise_op.sp the shorted pair's .noise (make pair-noise) |
| tests/ | unit tests of the scripts, controller benches in Icarus, the benches' timing against the RTL; tests/planted/ holds deliberate test bugs that the controller bench must catch, tests/planted/logic_figures/ those that the reset test and scripts/logic_figures.sh must fail on; tests/faults/ the circuit and layout faults that signoff plants ([[fault]]) |
| signoff/ | the sign-off configurations (knotrow.toml: the macro's function, kind models; knotrow_column.toml, knotrow_array.toml, knotrow_decoder.toml, knotrow_power.toml, knotrow_core.toml, knotrow_macro.toml: the drawn column, array, decoder, power switches, core and whole macro, kind analog), the locked limits (copied), the pending list |
| benches/evidence/ | configurations of the benches that are evidence rather than limits, run by make targets and recorded here, not in CI (knotrow_evidence.toml, knotrow_column_evidence.toml) |
| doc/ | the datasheet (datasheet.md) and its plots, the record of the runs behind each block and decision (results.md: earlier before and after tables, each drawn block's sign-off, statistics, CPU), block interfaces, design review tables, the controller split, the controller's timing (controller_timing.md), the model's sweeps (model_sweeps.md, generated), the sequence mode (sequence_mode.md), the attack bench's tables (attack.md, generated), the layout pictures |
| notes/ | design failures met, each with its cause and fix |
