# The power switches drawn: header, logic switch and wake switch

layout/knotrow_power.tcl draws the three cells from the kit's generators (`make layout`, build/layout/power/);
signoff/knotrow_power.toml signs them off on their extractions (wire resistance in all three): DRC, LVS, and the locked
rows vddv_ramp and vddl_ramp from benches/power.sp, the header into the core and the logic switch into the controller,
at the five corners; the planted fault power_decap_via (the decaps' TopVia1 cuts left out) fails LVS.

| cell | size (um) | pattern |
|---|---|---|
| knotrow_header | 39.52 x 33.46 | driver in three slots and its pull-down stack, the 12-finger switch beside it; 2 x 18.26 um MIM above |
| knotrow_logic_switch | 54.60 x 68.60 | the same driver, the 24-finger switch (48/0.3 um); 2 x 2 MIM of 25.8 um above |
| knotrow_wake_switch | 69.00 x 22.85 | 16 PMOS and 18 NMOS in alternate slots, the 3-finger switch at the right, one Metal3 track a net; the 8.16 um MIM above |

Wells and currents: one NWell a cell (the header's on vdd, the others' on vddc), 0.90 or more inside the outline, so two
cells abutted keep NW.b1's 1.80 between wells of different nets (floorplan review F6); a substrate tie strip under
the vss rail and an NWell tie strip under the PMOS rail along each cell. At the kit's 1 mA/um (Metal1), 2 mA/um
(Metal2 to 5) and 0.4 mA a cut (review F10) for the logic switch's 3.6 mA peak: source and drain Metal1 0.44 wide over
each contact column, the drain bus Metal2, 3 and 4 over the fingers (1.80 tall each), the output's riser on Metal4 2.4
wide, 12 TopVia1 cuts into the decaps, vss from the decaps' plate on Metal5 2.0 wide (the vss port is there) with 12
cuts a level down to the rail. The decaps sit in the switch cells, not over the array (review F5).

## Runs

`signoff run signoff/knotrow_power.toml -j 2` by hand, twice: on the tree of commit acfcbc7 before its last comment
edits, and on acfcbc7 itself after `make layout` from an empty build/layout/power (`make ctrl` before): SIGNOFF PASS
both times, every figure the same to the digit. DRC, LVS and extraction of the four cells (the three switches and the
drawn column) took 13 to 24, 3 to 9 and 8 to 9 s, the fault 5 to 10 s, the bench's five runs 404 and 518 s wall. Ramps in ns, extracted switches,
the column's extraction in the core:

| corner | vddv_ramp (max 12) | vddl_ramp (max 15) | ngspice elapsed, s (of it analysis), first and second run |
|---|---|---|---|
| tt | 5.27 | 8.25 | 119.5 (97.7), 152.4 (122.0) |
| ss_cold | 7.91 | 12.50 | 118.8 (96.6), 165.0 (122.9) |
| ff_hot | 4.33 | 7.29 | 116.5 (94.2), 164.1 (137.4) |
| sf_hot | 6.93 | 12.19 | 114.7 (92.4), 158.4 (122.2) |
| fs_hot | 6.98 | 12.25 | 129.4 (95.6), 146.8 (114.4) |

CPU (user and system time of signoff and its tools): 11.1 core-minutes for the first whole run, 14.9 for the second
(8 min 50 s wall, the machine's load average near 4.5 beside other projects' runs); of it about 95 % the bench's five
runs, one ngspice thread each, and the rest DRC, LVS, extraction and the fault. The aim was 5 core-minutes. The bench's cost is the controller's 555 gated cells as
transistors: on the schematic the controller and logic switch alone took 120 s of analysis at tt (419 time points),
the core and header alone 24 s; a still load does not stand for the clocked one (below). What would cut it: a smaller
time window is set by the row's 15 ns; the 100 ps step limit (200 ps stopped on 'timestep too small' at tt).

On the schematics (`signoff sim signoff/knotrow_power.toml power --schematic`, the same deck and cells, the column's
schematic too, which has no wire): vddv_ramp 5.05, 5.62, 3.68, 6.68, 6.46 ns and vddl_ramp 8.10, 11.36, 7.42, 10.94,
10.82 ns at tt, ss_cold, ff_hot, sf_hot and fs_hot; 142 to 168 s of ngspice a run. The drawn switches' wire and the
column's extracted bitlines add 0.2 to 2.3 ns to vddv_ramp and up to 1.4 ns to vddl_ramp.

## The wake switch's first order of devices loaded pd_b with 28 fF of wire

Seen: the first wake switch, its devices in the schematic's order along one 64 um row, put 27.7 fF of wire on pd_b
(pulled up by a 0.6/0.3 PMOS, sized for 5.5 fF of gates) and 17 fF on logic_sleep; in benches/power.sp at tt
logic_sleep fell 2.06 ns after pd's source edge against 1.34 ns with the schematic, which delays vdda, the detector and
the wake part's clear by as much.
Cause: each net's track spanned the devices of every gate that used it, and a net on a high track carried long
stubs across the tracks below.
Fix: the devices ordered so that each gate's inputs and output sit together, and the nets with the most stubs on the
lowest tracks: pd_b 12.4 fF, logic_sleep 7.0 fF of wire. The schematic's comments still give pd_b's and the other
nets' loads without wire; the macro's benches simulate the drawn cells' extraction (signoff/knotrow.toml lists
their layouts).

## The switches' driver wire slowed the slewed turn-on

Seen: in the first drawn header the gate (hdr_gate) had 12.1 fF of wire, sleep_b 10.6 fF and each node of the weak
pull-down stack 4 to 5 fF (the logic switch's alike); vddl reached 95 % 15.24 ns after logic_sleep at fs_hot (a
24 ns run), over the row's 15 ns, and 14.97 ns at ss_cold.
Cause: the three 0.15 um pull-down devices sat in separate slots with their inner nodes on tracks, and the channel
sat above the wide rail, 1.5 um higher than it needs to.
Fix: the stack in one diffusion (its inner nodes only shared contacts, 0.1 fF), the channel lowered to 6.80 and the
gate's nets on its lowest tracks: hdr_gate 7.0 fF, sleep_b 4.3 fF. vddl then reached 95 % 13.33 ns after logic_sleep at
ss_cold, but 15.09 ns at fs_hot, where the drawn 32/0.3 switch's highest vddl in a 17 ns run was 1.0273 V (95.1 %).

## The logic switch at 32/0.3 um left vddl at 95 % of vddc at fs_hot

Seen: at fs_hot (1.08 V, 85 C, slow PMOS) vddl through the drawn 32/0.3 um switch crossed 95 % 15.09 to 15.24 ns
after logic_sleep, over the 15 ns row; in a 24 ns run it averaged 94.3 % from 18 to 24 ns (its least 0.980 V), once
wake_done had released the gated part. benches/rail_ramps.sp had it at 14.16 ns with the schematic switch.
Cause: the clocked gated part's mean current across the switch's 200 ohm at fs_hot leaves vddl close to 95 %, so the
crossing sits in the ramp's slow tail.
Fix: the switch widened to 48/0.3 um (24 fingers of 2 um; Ron about 133 ohm at fs_hot): 12.25 ns at fs_hot and 12.50
at ss_cold, the slowest. Its off current rises from 15.4 to about 23 nA at ff_hot (the stretch row
macro_controller_leakage, not bound); the macro's benches have not been run with it.

## An earlier deck on the schematics stopped at ff_hot on 'timestep too small'

Seen: benches/power.sp before the challenge was set with pd, with the 32/0.3 logic switch, stopped on the schematics at
ff_hot at 3.78 ns, 2.6 ns after sleep fell, with reltol 1e-3 and again with 1e-4 (3.79 ns); a 200 ps step limit
stopped it at tt too. ngspice names the first node of its list (a static buffer's), not the one that failed.
Cause: not found. The committed deck, with the 100 ps limit, runs through at every corner on the schematics and on the
extractions.

## A still load does not stand for the logic switch's

The gated part is clocked while held cleared through vddl's ramp (the domain drivers' clk_logic runs on vddl), so its
flops' clock charge sets how close vddl comes to vddc. With the clock stopped the ramp was 8.35 ns at tt and 11.20 at
fs_hot against 10.16 ns clocked at tt: 1.8 ns short. benches/power.sp runs the clock, with the wakeup bench's
challenge (start, length 2, rows 0, 1 and 7) set with pd as benches/rail_ramps.sp does.

## The logic switch back at 32 um

Seen: with the logic switch at 48 um in cells/, the macro's gated_outputs bench stopped at ss_cold on 'timestep too
small' (node xdrv_rst_n.net1 at 22.1 ns, by hand on 7576ab2's tree), and the whole macro asleep took 41.3 nA at ff_hot
against 33.8 (the 35 nA aim missed). At 32 um gated_outputs ran through at ss_cold (ramp 5.5 mV, decay 0.3 mV, lift
60 mV).
Cause: the first, the gated part's ramp against the step control as in notes/gated-outputs-timestep.md; the second,
the wider switch's off current.
Fix: the switch back at 32 um (16 fingers in layout/knotrow_power.tcl; DRC and LVS by hand); vddl_ramp at fs_hot
(15.09 to 15.24 ns against 15) stands on signoff/pending with the clock held off through the ramp as the lever left.

## The logic switch at 34 um

Seen: at 32 um vddl's highest level at fs_hot was 1.027 V, 95.1 % of vddc, so the 95 % crossing sat in the ramp's
slow tail (15.09 ns); 48 um met the ramp and missed the 35 nA aim asleep.
Cause: as above, the clocked gated part's mean current across Ron; the crossing time falls steeply once the settled
level clears 95 % by a few mV.
Fix: 34 um (17 fingers of 2 um; the cell's outline is the decaps', unchanged at 54.60 x 68.60 um). By hand, one run
each, the drawn switches extracted with wire resistance: benches/power.sp at fs_hot vddl settled at 1.033 V and took
13.12 ns (36 um: 1.039 V, 12.92 ns); the whole macro asleep at ff_hot (benches/sleep.sp, on the tree before the
decoder's extraction joined the macro's benches) 34.25 nA with the clock stopped, 34.48 nA running, 34.14 nA stopped
high, against 33.3 at 32 um (36 um: 35.41 nA running, the aim missed). DRC and LVS pass at both widths.
