# Controller: a hand-drawn always-on edge, a wake part and a gated part

Asleep at ff_hot (1.32 V, 85 C) the macro drew about 897 nA: the header and all it feeds 11.6 nA, the controller's
always-on part 885.7 nA (26 kit flops, 17 muxes, 23 and2 cells on vddc: sleep bench, CI run of 401e6a4). And the
datasheet let clk run while pd was high: a kit flop clocked at 200 MHz draws about 3.8 uA, so the always-on part's
26 flops would have drawn on the order of 100 uA asleep. Now nothing that holds state stays powered while pd is high,
and the clock stops at the macro's first inverter, whose rail is off. The change was reviewed before it was built
(doc/design_review.rst, Review of the sleep current, P1 to P8).

## Three switched domains and an always-on edge

| supply | switch | what it feeds |
|---|---|---|
| vddv | header (cells/knotrow_header.spice) on sleep | the core: array, decoder, sense amplifiers, its control buffers |
| vddl | logic switch (cells/knotrow_logic_switch.spice) on logic_sleep (pd, buffered) | the gated part, knotrow_ctrl_gated (72 kit flops): operation machine, challenge registers, the array's controls, the response, valid and ready; the gated clock and clear drivers |
| vdda | wake switch (in cells/knotrow_wake_switch.spice) on logic_sleep | the wake part, knotrow_ctrl_wake (5 kit flops): the pd and reset synchroniser and the wake count; the clock pin's first inverter |
| vddc | none | hand-drawn devices only: cells/knotrow_wake_switch.spice's gates, the switches' drivers, the 23 output clamps |

vddv, vddl and vdda are internal; vdd and vddc are the macro's supply pins (one rail on chip).

Every signal that leaves a switched domain has 0 V as its asleep level, so an unpowered domain reads as asleep where
it lands: awake and wake_done (vdda) into vddc's gates; the gated part's outputs, which are also clamped to 0 V from
vddc (below). Every net that enters a switched domain only drives gates.

## The hand-drawn always-on edge (cells/knotrow_wake_switch.spice, on vddc)

| net | function | asleep | why |
|---|---|---|---|
| pd_b | not pd | 0 | |
| logic_sleep | pd, buffered | 1 | wake switch and logic switch off; vdda's discharge NMOS on, so vdda sits at 0 V |
| vdda_low | vdda below about half the supply | 1 | the rail detector; latched low once the clear releases, until pd or rst_n clears again |
| wake_clr_n | NOR3(pd, vdda_low, not rst_n) | 0 | the wake part's asynchronous clear: released only with pd low, vdda up and rst_n high |
| sleep | NAND2(pd_b, awake) | 1 | the header's driver; 1 at once on pd, and while vdda is down or the synchroniser counts |
| clamp | NAND3(pd_b, rst_n, wake_done) | 1 | the 23 output clamps' gates; 1 at once on pd or rst_n |
| iso_n | not clamp | 0 | the gated part's isolation ANDs: three gates after pd, ahead of every clear through the wake part |
| wl_keep | NOR2(pd, wake_done) | 0 | the decoder's wordline keepers: on from pd falling to the end of the wake count, through both ramps |

The wake switch is a 6/0.3 um PMOS (3 fingers of 2 um) with 0.1 pF of MIM on vdda: the clear releases 0.72 ns after
pd falls at ff_hot, 1.31 ns at ss_cold and 1.41 ns at ss, 1.08 V, 85 C (make rail-ramps by hand on 2349640,
pd_to_clear_ns; notes/wake-rail-clear.md), inside the half cycle the benches give pd before a rising edge. Its off current is
2.8 nA at ff_hot. Each device that has the full supply across its gate oxide asleep is minimum or near it: an NMOS on
with 1.32 V on its gate draws 4.8 nA per um2 of gate at ff_hot (0.01 nA at 0.15/0.13 um; notes/sleep-gate-leakage.md).

cells/knotrow_iso_clamps.spice: an NMOS pull-down (0.3/0.13 um) on each of response[15:0], valid, ready, preb, eqb,
wl_en, wen and saen, its gate on clamp. While vddl is off or ramping the gated part's ANDs drive nothing, and the
clamps hold the pins and the core's controls at 0 V; from the end of the wake count they are off. The macros place them
after every other device, so no mismatch draw before them moves.

cells/knotrow_domain_drivers.spice: the clock pin's first inverter on vdda, then one clock driver in each domain
(clk_wake for the 5 wake flops, clk_logic, 4/2 um, for the 72 gated ones), and the gated part's clear: wake_done through
two inverters on vddl into its 72 RESET_B pins (0.4 pF), so that charge comes from vddl's 4 pF and not from vdda. Its
logic view (rtl/knotrow_domain_drivers.sv) passes the clock and the clear.

## The clock while asleep

The clock's first inverter runs on vdda, which logic_sleep holds at 0 V through the discharge NMOS: a running, stopped
or glitching clk moves only that inverter's gates, whose charge the chip's driver supplies, and nothing of the macro's
supplies. The review's first proposal, a NAND2 of clk and pd_b on vddc, drew 7.4 nA with the clock running (its
stack's inner node, pushed below ground at each falling edge, refilled from vddc; review P5), and 22 nA with its
devices at 0.3/0.6 um in a scratch run here.

## Wake-up

pd falls. pd_b rises and logic_sleep falls: the wake switch and the logic switch turn on; vdda passes the detector's
trip and wake_clr_n releases (0.7 to 1.3 ns); vddl ramps (to 95 % in 7 to 14 ns). The synchroniser's two edges
raise awake and sleep falls: the header turns on and vddv ramps. Three edges later wake_done rises: clamp falls,
iso_n rises, wl_keep falls, and gated_rst_n releases through the domain drivers; ready rises. So every event keeps its
cycle from pd falling, as before the change: sleep at the 2nd rising edge, ready 3 edges later, for pd falling at least
the clear's release time plus the flops' recovery before a rising edge (datasheet: pd recovery). vddl now ramps while
the synchroniser counts, 10 ns before the old logic switch on sleep would have started: the wake count's margin over
vddl grows by those 10 ns (review P3: 1.57 ns at ss, 1.08 V, 85 C before).

While vdda ramps the wake flops are cleared by wake_clr_n from vddc; while vddl ramps the gated flops are cleared by
gated_rst_n, driven low on vddl from wake_done = 0 (vdda is up within about 1 ns, vddl takes 7 to 14 ns), and the
clamps and iso_n hold every output at 0.

## Going to sleep, pd aborts and reset

pd rises. At once, with no clock: pd_b falls, so sleep rises (header off), clamp rises and iso_n falls (every isolated
output to 0), and the NOR3 clears the wake part (wake_done falls: gated_rst_n clears the gated part, response and
valid with it); logic_sleep rises (logic and wake switches off, vdda discharged). iso_n falls three gates after pd and
the gated flops clear through the wake flop and the clear buffer, later, so no double-edge pair clearing apart and no
runt clock edge at pd reaches a pin (review P1, P2). At pd rising wl_keep stays low: the decoder drives the wordlines
low, its wl_en already cleared by iso_n.

rst_n low does the same through rst_b and clamp, except that the logic switch and the wake switch stay on (pd low):
the wake part and the gated part are held cleared, the header off. Its release with pd low gives a wake-up as from pd
falling (rst_n releases through the same synchroniser as pd).

## Response and valid

Both live in the gated part now. The response loads at the capture edge; valid is the double-edge register it was
(v_rise at the accepting edge, v_fall at the falling edge after the capture edge), so valid rises half a cycle after
the response is complete. Both are cleared by gated_rst_n and pass the isolation ANDs: they read 0 from pd rising or
rst_n falling, while asleep and through the wake-up. Nothing is held through sleep: the chip takes the response
after valid and before raising pd (doc/datasheet.md).

## Leakage asleep (ff_hot, all transistors)

| part | nA | from |
|---|---|---|
| header and all it feeds (sleep_na, vdd) | 11.62 | sleep bench, CI run of 6ce7271 |
| logic switch with its driver | 15.38 | scratch run, each block on a supply of its own |
| wake switch (6/0.3 um) and vdda's discharge | 2.78 | the same run (1.86 at 4 um) |
| the edge's nine gates (pd_b, logic_sleep, detector, rst_b, NOR3, sleep, clamp, iso_n, wl_keep), with the clamps' gates | 3.61 (0.26 to 0.57 each) | the same run |
| the controller from vddc (controller_na) | 21.98 | sleep bench, CI run of 6ce7271 |
| whole macro, clock stopped low (macro_asleep) | 33.60 | sleep bench, CI run of 6ce7271 |
| whole macro, clock running at 200 MHz (macro_asleep_clocked) | 33.78 | the same |
| whole macro, clock stopped high (macro_asleep_clock_high) | 33.47 | the same |

Before: 897.3 nA with the clock stopped (11.63 + 885.7, CI run of 401e6a4). The scratch run's blocks add to 33.39
nA against the bench's 33.60.

## Views

- rtl/knotrow_ctrl.sv: the chip-facing top (ports as the macro's controller: clk, rst_n, pd, ... , sleep,
  logic_sleep, wl_keep, clamp). It instantiates the logic views of the two hand-drawn cells (rtl/knotrow_wake_switch.sv,
  rtl/knotrow_domain_drivers.sv: black boxes for synthesis) and knotrow_ctrl_std (rtl/knotrow_ctrl_std.sv), the kit-cell
  part: knotrow_ctrl_wake and knotrow_ctrl_gated. The logic views take vdda as up at once when pd falls.
- Synthesis (scripts/synth_ctrl.tcl) keeps the hierarchy and the two black boxes; scripts/ctrl_to_spice.py maps them
  onto their subcircuits and puts the wake part's cells on vdda and the gated part's on vddl (build/ctrl/knotrow_ctrl.spice,
  pins ... vddc vdda vddl vss).
- The full-macro benches co-simulate knotrow_ctrl_std in Icarus (rtl/knotrow_ctrl_cosim.sv) with the wake switch as
  transistors (cells/knotrow_ctrl_logic.spice, its pin cells on vdda and vddl); the domain drivers are modelled there
  (one digital clock, the clear straight from wake_done). The sleep, gated_outputs and rail_ramps benches run the whole
  controller as transistors.
- The OpenROAD flow routes knotrow_ctrl_std (flow/config.mk); its SDC gives the hand-drawn cells' delays as
  budgets (flow/knotrow_ctrl.sdc), and the Liberty view maps the macro's pins onto the block's ports
  (scripts/liberty_view.py).

## Checks

- scripts/synth_ctrl.tcl proves on the written netlist's gated module, its flops cut out, that iso_n = 0 forces
  response, valid, ready, preb, eqb, wl_en, wen and saen to 0, and that the one flop driving wake_done is cleared by
  wake_clr_n.
- scripts/check_ctrl_netlist.py: each isolated output's last gate is an AND with iso_n; every gated flop is cleared by
  gated_rst_n and every wake flop by wake_clr_n; no latch.
- tests/ctrl_tb.sv and tests/ctrl_reset_tb.sv (RTL and netlist): response and valid 0 from pd rising and with the clock
  stopped, asleep and through the wake-up; valid 1 only with the complete new word; clamp high and wl_keep low while pd
  is high, wl_keep high as vddv ramps; logic_sleep equal to pd.
- benches/gated_outputs.sp (CI, ff_hot and ss_cold): the core's controls through both ramps and the decay.
- benches/sleep.sp (CI, ff_hot): the whole macro asleep with the clock stopped low, running and stopped high.
- benches/rail_ramps.sp (make rail-ramps): vdda's and vddl's ramps from pd, vddv's from sleep, the clear's release
  and each rail's margin inside the wake count, at the five corners and at ss, 1.08 V, 85 C.

## The logic switch (cells/knotrow_logic_switch.spice)

Drawn at 34 um (32 um at the first split, 48 um for a while: notes/power-switches-drawn.md): a 34/0.3 um PMOS (17 fingers of 2 um) from vddc with a slewed driver and
4 pF of MIM on vddl; off, about 16.4 nA at ff_hot with the full supply across it (15.4 nA at 32 um). Its input is now logic_sleep (pd,
buffered) rather than sleep, and its load grew from 53 to 72 flops (the response, valid), the isolation ANDs and the
domain drivers' clock and clear drivers. The gated flops stay off the core's vddv (review S3 of the first split: they
would draw 5.9 and 10.3 fC each at the clock's edges).
