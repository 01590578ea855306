# knotrow datasheet

Power-gated 16 x 16 6T SRAM challenge-response PUF macro, IHP SG13G2 (sg13_lv devices). It answers one challenge
with one 16-bit response, valid 80.06 to 85.07 ns after leaving sleep at 200 MHz over the five corners (the
specification's limit is 200 ns), on the blocks' netlists under the schematic top level; the drawn whole macro,
awake, fails its wake-up challenge at ss, 1.08 V (What was not run). It takes 0.792 pJ a bit at tt. Asleep the whole
macro takes 34.26 nA at ff_hot with the clock stopped and 34.48 nA with it running at 200 MHz. Inter-instance
Hamming distance 48.97 %, flips 4.69 % at 1.08 V -20 C and 4.30 % at 1.32 V 85 C. All of these are transistor figures on the drawn blocks' extractions, from the CI run
of commit e59673a (the drawn whole macro asleep, on its own extraction: 42.81 nA; Layout); where every figure of this datasheet comes from, and what each view means, is in Sources of the
figures, near the end.

## Features

- 256 6T cells in 16 columns of 16 rows; the drawn column is 3.00 x 68.5 um (220.5 um2), with a dummy row at each
  end, precharge and equaliser, write driver and StrongARM sense amplifier.
- Sequence-dependent row shorting: two rows of complementary data are opened together onto floating bitlines and
  each column resolves by the mismatch of its twelve transistors; each later row is shorted against the last
  resolved one. Challenge: 2 to 5 distinct rows in order, a background bit and a mode bit (chal_mode: in mode 1 the
  rows from the third on are written with their checkerboard value's complement, doc/sequence_mode.md). Response: the
  final row.
- Power gating with three switches: a PMOS header (24/0.3 um, slewed gate, 1.0 pF of MIM on vddv) on sleep for the
  array, periphery and decoder; a logic switch (34/0.3 um, slewed gate, 4 pF on vddl; notes/power-switches-drawn.md) on pd for the controller's
  operation machine, response and valid; a wake switch (6/0.3 um, 0.1 pF on vdda) on pd for its synchroniser and
  wake count. Asleep only the three switches and the hand-drawn always-on edge (no kit cell, no flop) leak, and a
  running clock stops at the macro's first inverter, whose rail is off.
- Single supply 1.08 to 1.32 V, -20 to 85 C, 200 MHz clock, nothing trimmed.
- Built-in memory test of all 256 cells (selftest), both backgrounds.
- Views: SPICE subcircuits (cells/); synthesisable SystemVerilog controller (rtl/knotrow_ctrl.sv: its kit-cell part,
  rtl/knotrow_ctrl_std.sv, and the logic views of its two hand-drawn cells);
  the timed SystemVerilog model of the macro for the chip's simulations (model/knotrow_macro.sv, module knotrow_macro
  with the macro's pins and supplies, around model/knotrow_macro_model.sv); the
  controller's OpenROAD flow and SDC (flow/); the whole macro drawn: GDS and LEF abstract, 182.92 x 212.5 um, every
  signal pin on Metal2 at the bottom edge (`make macro`, build/macro, not committed; Layout, The whole macro); a
  Liberty timing view of the macro's logic pins at the slow and fast corners, its area the LEF's (`make liberty`,
  built in build/liberty, not committed: Liberty view below). The LEF's pins, the Liberty view's and the model's
  ports are one list, tested against cells/knotrow_macro.spice (tests/test_macro_views.py). The sign-off does not
  read the Liberty view (signoff/knotrow.limits.toml, locked, still names none).

## Block diagram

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

Always on (vddc): the controller's hand-drawn edge, cells/knotrow_wake_switch.spice (pd's buffer, the wake switch and
its rail detector, the wake part's clear, sleep, the isolation enable iso_n, the clamps' enable, wl_keep), and the
output clamps, cells/knotrow_iso_clamps.spice. Switched on pd (vdda): the wake part, knotrow_ctrl_wake (synchroniser and
wake count, 5 kit flops), and the clock's first inverter. Switched on pd (vddl, behind knotrow_logic_switch): the gated
part, knotrow_ctrl_gated (operation machine, response, valid, ready, the controls into the core). Switched on sleep
(vddv): array, column periphery, decoder and their drivers. Asleep, every control into the core and every output sits
at 0 V (the clamps), nothing holds state, and the clock moves nothing (doc/controller_split.md).

## Pins

Ports of cells/knotrow_macro.spice (bus bit i is name_i there); the logic ports are those of rtl/knotrow_ctrl.sv.
vdda and vddl are internal: the wake switch and the logic switch make them from vddc inside the macro.

| pin | direction | received by | description |
|---|---|---|---|
| vdd | supply | - | header source: feeds vddv through the header, 1.08 to 1.32 V |
| vddc | supply | - | the hand-drawn always-on edge (the wake switch, hence vdda; the clamps) and the logic switch (hence vddl); the same rail as vdd on chip, apart in the macro so that the benches measure the two currents |
| vss | ground | - | ground of all three domains |
| clk | in | the domain drivers' first inverter (vdda) | 200 MHz. Needed from pd falling to the end of an operation; while pd is high it may run, stop or glitch: its first inverter's rail is off and held at 0 V, so it moves nothing of the macro's (sleep bench: the clock stopped low, running and stopped high); pd rising and rst_n falling clear response and valid without it |
| rst_n | in | vddc | 0 = reset: asserts asynchronously and, like pd, clears response and valid at once, turns the header off and clears the wake and gated parts (the logic and wake switches follow pd and stay on). Releases through pd's two-flop synchroniser: with pd low, sleep falls at the 2nd rising clk edge after the release and ready 3 edges later, as from pd falling |
| pd | in | vddc | 1 = power down. Falling: the wake and logic switches turn on, the wake part's clear releases once vdda is up (0.7 to 1.3 ns, make rail-ramps: pd_to_clear_ns), then wake-up through a two-flop synchroniser; for sleep to fall at the 2nd rising edge after it, pd falls at least its recovery time before a rising edge (Liberty view, which times the routed controller with its cells at the full supply: on the drawn macro at 1.08 V pd's recovery is longer than the slow view's). Rising: ends any operation at once with no clock: the isolation closes (response, valid, ready and every control into vddv to 0), the switches turn off, the wake part is cleared and with it gated_rst_n, which clears the gated part |
| start | in | vddl | sampled at each rising edge while ready is 1; 1 takes the challenge (or selftest) at that edge |
| chal_bg | in | vddl | background: 0 = checkerboard, cell (r, c) written with (r + c) mod 2; 1 = its complement |
| chal_mode | in | vddl | sampled with the challenge: 0 = every challenged row written with its background value; 1 = the rows in slots 2 to 4 (chal_rows bits 19:8) with its complement, slots 0 and 1 as in 0. Ignored by selftest; at length 2 both modes are one challenge |
| chal_len[2:0] | in | vddl | number of rows in the challenge, 2 to 5 |
| chal_rows[19:0] | in | vddl | the rows in shorting order, row k in bits 4k+3:4k; slots past chal_len are ignored |
| selftest | in | vddl | sampled with start: 1 = run the memory test instead of a challenge |
| response[15:0] | out | vddl (clamped to 0 V from vddc asleep) | the final row as read, bit c from column c (1 = the cell holds q = 1); after selftest, the failing columns. Loaded at the capture edge (where ready rises), held until the next capture; 0 from pd rising or rst_n falling, asleep and through the wake-up: nothing is held through sleep, so the chip takes it after valid and before raising pd |
| valid | out | vddl (clamped as response) | 1 = response answers the last accepted start. Falls at the accepting edge; rises at the falling clk edge after the capture edge, half a cycle after ready and response; stays 0 after an invalid challenge; 0 from pd rising or rst_n falling, asleep and through the wake-up, so valid = 1 always comes with a complete response |
| ready | out | vddl (clamped as response) | 1 = awake and idle: a start is taken at the next rising edge. 0 while asleep, waking and busy |

The receivers of start, chal_* (chal_mode among them) and selftest are kit cells on vddl, unpowered while the macro
sleeps; the sleep bench holds these inputs low (What was not run). Set-up and hold against clk follow from the
controller's SDC (Controller timing).

Internal nets (not pins): sleep (1 = header off), logic_sleep (1 = logic switch off: pd, buffered), vddv, vdda, vddl,
wake_clr_n (0 = wake part cleared), gated_rst_n (0 = gated part cleared), iso_n (0 = the gated part's outputs at 0), preb
and eqb (0 = precharge and equalise), wl_en, wen, wd, saen, addr_a[3:0], addr_b[3:0], en_b, sa_out[15:0]
(doc/interfaces.md gives their polarities).

## Challenge format

A challenge is valid when all three hold; the controller checks them in the cycle after the accepting edge:
- 2 <= chal_len <= 5;
- the chal_len rows are distinct;
- rows 0 and 1 (bits 3:0 and 7:4) are of opposite parity, so they start with complementary data.

Rows 2 to 4 may have either parity. An invalid challenge returns ready after 1 cycle with valid low and response
unchanged. A valid one writes every challenged row with its background (row r gets chal_bg xor r[0], column c xor
c[0]: the checkerboard; with chal_mode = 1 the rows of slots 2 to 4 get its complement), in ascending row order,
then shorts (row 0, row 1), then (row 1, row 2) and so on, each step on the pair just resolved and the next row,
then reads the final row. The answer depends on the rows, their order, the background, the mode (from length 3 on)
and the mismatch, not on what the array held before (row powerup_independent).

Example: rows (3, 8), length 2: chal_len = 3'd2, chal_rows = 20'h00083. chal_mode changes no count of cycles
below.

## Timing

Cycle counts from the accepting edge E0 (the rising edge at which ready and start are both 1), from
rtl/knotrow_ctrl_gated.sv and rtl/knotrow_ctrl_wake.sv. The capture edge loads the response and raises ready; valid
rises at the falling edge after it, half a cycle later:

| operation | phases after E0 | capture edge (ready, response) | valid | at 200 MHz (valid) |
|---|---|---|---|---|
| L-row challenge, L = 2 to 5 | check 1, writes 2L, shorts 3(L - 1), read 2 | E(5L) | E(5L) + half a cycle | 52.5 ns (L = 2) to 127.5 ns (L = 5) |
| invalid challenge | check 1 | ready at E1, response unchanged | stays 0 | - |
| selftest | start 1, 8 double-row writes 16, 16 reads 32 | E49 | E49 + half a cycle | 247.5 ns |
| wake-up | sleep falls at the 2nd edge after pd falls; ready 3 cycles later | - | - | 15 ns + synchroniser |

A write takes 2 cycles with its wordline up for half a cycle; a short takes 3 cycles with both wordlines up for
1.5 cycles (7.5 ns); a read takes 2 cycles, its wordline up from the falling edge of the first to the falling edge of
the second, and the sense amplifiers fired by the core's sense timer (knotrow_sense_timer) once the last of saen,
wl_en, preb and eqb has reached the core, so in that order whatever the controller's outputs' skew: the bitlines are
then 155.6 mV apart at the least (sf_hot) and the sense outputs settle 1.10 ns (ff_hot) to 2.47 ns (ss_cold) after
the falling edge (benches/read_split.sp with the routed controller's launch, 2 samples a corner; notes/read-order.md). An address changes only half a cycle after the
wordline enable fell and half a cycle before it rises. The next start is taken at E(5L + 1) at the earliest: a 2-row
challenge every 11 cycles (55 ns). With start held high the macro takes a new challenge at each such edge: valid is
then high for half a cycle, from the falling edge after the capture edge to E(5L + 1), and a receiver clocked on the
rising edge sees it at E(5L + 1) alone (the SDC's output hold of 0 ns).

A 2-row challenge, rows (3, 8), from E0. High is `=`, low `_`; `X` marks a bus change.

```
                E0    E1    E2    E3    E4    E5    E6    E7    E8    E9    E10
clk       /==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__
start     ======\_________________________________________________________________
chal_*    XstableX-----------------------------------------------------------------
ready     ======\___________________________________________________________/=====
valid     ======\______________________________________________________________/==
response  X                                previous                         X new
phase     IDLE  CHK   W0    W1    W0    W1    S0    S1    S2    R0    R1    IDLE
addr_a    X-----------X     3     X     8     X        3        X     8     X-----
en_b      ____________________________________/=================\_________________   addr_b = 8
preb      ____________/========\__/========\_____/==============\__/========\_____
wl_en     _______________/==\________/==\___________/========\_____/=====\________
wen       ____________/========\__/========\______________________________________
saen      _________________________________________________________/=====\________
```

preb = 1 is precharge and equaliser off; addr_a and addr_b select the wordlines that wl_en raises. Wake-up, with
pd falling half a cycle before an edge and start high from then at least until E0 (the wakeup bench holds it high
for a repeat challenge); A marks the rising edges after pd falls:

```
               A1    A2    A3    A4    A5    E0    E1        E9    E10   E11
clk      /==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__ ~~ /==\__/==\__/==\__
pd       ===\____________________________________________ ~~ __________________
sleep    ============\___________________________________ ~~ __________________
ready    ______________________________/=====\___________ ~~ ______/===========
start    ___/===================================\________ ~~ __________________
valid    ________________________________________________ ~~ _________/========
state    asleep            wake count  IDLE  CHECK W0
```

The wake and logic switches turn on with pd falling; sleep (internal) falls at A2 and the header turns on. The wake
part counts A3 to A5 with the gated part held cleared; at A5 gated_rst_n and the isolation release and ready rises. At tt vddv reaches 95 % 5.43 to 5.58 ns
after sleep falls and the first wordline rises 22.12 to 22.27 ns after vddv and every bitline are at 95 %; over the
five corners the ramp is 4.45 (ff_hot) to 8.40 ns (ss_cold) and the margin at least 19.42 ns (ss_cold) (wakeup bench,
2 samples a corner, extracted column; row wakeup_margin, at least 10 ns). vddl reaches 95 % 6.70 (ff_hot) to 11.17 ns (fs_hot)
after sleep falls over the five corners and 13.50 ns at ss, 1.08 V, 85 C, inside the count's 15 ns by 1.57 ns there
(make rail-ramps: the whole macro as transistors, nominal; notes/rail-ramps.md). Response and valid read 0 from pd rising, asleep and through the wake-up, up to the first capture. From pd falling, the first
valid of an L-row challenge comes t(pd to A1) + (5L + 5.5) cycles plus the clock-to-output delay later: 77.5 to
82.5 ns at 200 MHz for L = 2 (80.0 ns in the RTL bench, pd 2.5 ns before A1); L = 3 to 5 were not simulated from a
wake-up. A pd rising in any cycle ends the
operation: the array's controls, response and valid go to 0 with no clock, and the next wake-up starts from IDLE with
response and valid 0, so the chip takes the response after valid and before raising pd. valid = 1 always comes with a
complete response (tests/ctrl_tb.sv: pd stepped in 50 ps across the capture edge and the falling edge after it, 71
times, response and valid watched from the accepting edge on; logic).

## Controller timing

scripts/flow.sh (the flow bench, `make flow`) takes the controller's kit-cell part (knotrow_ctrl_std: the wake and gated
parts; the hand-drawn cells stay out, their delays are the SDC's budgets) through the stock OpenROAD flow (ORFS,
ihp-sg13g2) to a routed block (710 cells, 84 flops, 10,603 um2 after synthesis, 12,010 um2 routed, 41 % utilisation)
and times it at the kit's slow (1.08 V, 125 C, extracted RC + 11 %) and fast (1.32 V, -40 C, RC - 11 %) Liberty
corners, 200 MHz, 5 % derate early and late. `make flow` on commit ffcc583, flow view; before the sleep-current
change, the CI run of 401e6a4 (the always-on and gated parts routed together); limits (rows flow_*): slacks at least
0, violations 0.

| figure | value | before | worst path |
|---|---|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns | 0.0753, 0.4475 | 0.0838, 0.5598 | gated_rst_n's release (the clear buffer's 0.3 ns after wake_done's budget) to a falling-edge flop's recovery, slow |
| hold_slack_slow_ns, hold_slack_fast_ns | 0.2314, 0.0522 | 0.1914, 0.0477 | gated_rst_n's release to a gated flop's removal, fast |
| route_violations | 0 (no unrouted net) | 0 | - |

The gated part's clear now enters as a port (gated_rst_n, from the hand-drawn clear buffer on vddl): its release,
0.9 ns after the rising edge at the latest by the SDC's budget, is timed against the falling-edge flops' recovery
half a cycle later (the worst setup path at slow; those flops' D equals their cleared value at that edge) and the
rising-edge flops' removal (the worst hold path at fast). The flow fails on any line of
OpenSTA's check_setup report at either corner, such as an input with no input delay (benches/flow_measure.py). What
flow/knotrow_ctrl.sdc assumes, and so what the chip gives:
- clk: 5.0 ns from a sg13g2_buf_4, uncertainty 0.10 ns (set-up) and 0.05 ns (hold); every port budget counts from
  the mean arrival of clk at the macro's registers, so the chip's clock tree is balanced to them.
- start, chal_* (chal_mode among them), selftest: from a sg13g2_buf_2, settled up to 1.5 ns (30 % of the period) after
  a rising edge and changing no sooner than 0 ns after it. The macro's set-up time is thus at most 3.4 ns (the period
  less that budget and the uncertainty) and its hold time at most 0 ns, against that mean arrival.
- rst_n, pd: they reach the routed block only through the hand-drawn wake switch, as wake_clr_n (a false path into the two-flop synchroniser), iso_n and gated_rst_n (their falls, pd's and rst_n's clears with no clock, false paths; their rises timed from wake_done's edge).
- response, valid, ready: 12.3 fF each (a sg13g2_buf_1 and 10 fF of wire), needed 1.5 ns before the next rising
  edge (met by the routed block at the full supply; missed on the drawn macro at ss, 1.08 V), held 0 ns after it.
  valid leaves a falling-edge register, so it has 1.0 ns less the uncertainty: the slow corner's worst path.
- inside: each control into the core is due 1.0 ns before either clock edge (8.3 to 17.2 fF with 6 fF of wire);
  sa_out settles 2.75 ns after the falling edge that raises saen and is sampled two rising edges later (the
  read_split bench with the routed launch: 1.02 to 2.53 ns over the corners and at ff 1.32 V -20 C and ss 1.08 V
  85 C; the row read_settle's first-cut 2.0 ns is missed at the 1.08 V corners and stands on signoff/pending).
The routed block is timed by OpenSTA; the function benches run the Yosys netlist (make ctrl) with estimated wires
(What was not run, macro_wire_estimates).

What the chip must give the asynchronous inputs, and when it may act on ready (design review D8; from
rtl/knotrow_wake_switch.sv, rtl/knotrow_ctrl_wake.sv and the kit's Liberty for sg13g2_dfrbpq_1, read, not simulated):
- rst_n low and pd high for at least 1.0 ns, each edge under 0.5 ns. Both reach the wake part's flops' RESET_B pins
  through the wake switch's wake_clr_n = rst_n AND NOT pd (the synchroniser's and the wake count's),
  whose shortest reset pulse at the slow corner (1.08 V, 125 C) is 0.17 ns at a sharp edge and 0.85 ns at a 0.52 ns
  edge. A shorter pulse can leave those flops, and with them wake_done, gated_rst_n and the isolation, part way.
- Their release needs no timing: rst_n and pd release into one two-flop synchroniser (0.20 to 0.40 ns recovery at
  slow), and the wake count's flops hold their state while awake is 0.
- ready rises at the capture edge, valid at the falling edge after it: ready is 1 for half a cycle (2.5 ns at 200
  MHz) before valid. A chip that raises pd on ready inside that half cycle ends the answer before valid rises (valid
  stays 0 and the response is cleared with pd): wait for valid, and take the response before raising pd.

### Liberty view and timing table

`make liberty` (scripts/liberty.sh) writes build/liberty/knotrow_macro_slow.lib and knotrow_macro_fast.lib: the
cell knotrow_macro, its logic pins as cells/knotrow_macro.spice has them (clk, rst_n, pd, start, chal_bg, chal_mode,
chal_len[2:0], chal_rows[19:0], selftest in; response[15:0], valid, ready out), vdd, vddc and vss as pg_pins
(every signal pin on vddc). It takes the routed controller of build/flow (running scripts/flow.sh first when that
is missing or older than the flow's inputs) and times it as the flow's corner timing does (flow/liberty.tcl): the
corner's kit Liberty, the extracted RC x 1.11 (slow) or x 0.89 (fast), flow/knotrow_ctrl.sdc against the propagated
tree. OpenSTA's write_timing_model writes the block's model; it sets the SDC's derate aside (notes/liberty-view.md),
so scripts/liberty_view.py puts it back: each set-up, hold, recovery and removal arc is the worst path end measured
in the same session with the 0.95/1.05 derate (the same measurement without derate must equal the model's arcs
within 1 ps, or no view is written), and each clock-to-output table and the clock's longest tree path is scaled
by 1.05 (the shortest by 0.95), as every delay on those paths is derated alike.

What the view holds: set-up and hold of start, chal_bg, chal_mode, chal_len, chal_rows and selftest against clk's
rising edge; recovery and removal of rst_n and pd (the SDC's false path from them is lifted for the view: both stay
asynchronous, each enters a two-flop synchroniser, and a release that misses them moves by a cycle); clock to
response, valid (from both clock edges) and ready at the controller's output ports, as tables of the load; clk's
tree latency (min and max clock tree path); clk's minimum high and low pulse and min_period; rst_n's minimum low
pulse and pd's minimum high pulse. What it does not hold: the array (the sense outputs into the controller and the
read and short timing, which the transistor benches simulate at 200 MHz), the wake-up latency (a count of clock
cycles: Timing above), the outputs' asynchronous clearing by rst_n and pd (write_timing_model gives no arc through a
flop's clear), power and leakage, the macro's area, and the output path's wire beyond the controller's ports. The
view's min_period is 5.0 ns at both corners: the macro is specified and simulated at 200 MHz, though the controller
alone closes faster (below). Timed with an ideal clock, OpenSTA takes the macro's clock tree latency off its arcs:
the chip's timing reads the view with a propagated clock, as the read-back test does.

The view times the routed controller with its cells at the full supply; the drop across the logic switch is not in
it, and on the drawn macro at 1.08 V clock to valid, clock to ready and pd's recovery are longer than the slow
view's.

Timing at the macro's pins, ns (clk's edge at the clk pin; the SDC's 0.10/0.05 ns clock uncertainty is not in them:
the chip's own STA adds its clock's). From `make liberty` on commit ffcc583 (the routed block of `make flow` on the
same commit: the kit-cell part knotrow_ctrl_std alone, the hand-drawn edge in the SDC), routed controller, STA; the
worst over each bus's bits, both data edges and every path end; outputs at the SDC's 12.8 fF (12.3 fF and the
clamp's drain). The macro's pins reach the block through the hand-drawn edge: clk through the clock input, 0.10 to
0.20 ns (the SDC's estimate: its least delay off every set-up, its largest on every hold and clock-to-output
figure); rst_n and pd onto wake_clr_n through the wake switch. pd's recovery is the wake part's clear's plus the
2 ns by which, at the latest, the wake switch releases that clear after pd falls (once vdda has passed its
detector's trip: 0.72 to 1.41 ns over the corners and at ss, 1.08 V, 85 C in make rail-ramps on 2349640, all
transistors, under the 2 ns the view takes); rst_n's counts its
inverter, 0 to 0.1 ns. Response, valid and ready are cleared by pd and rst_n with no clock and read 0 from pd's
rise through sleep and the wake-up; the view has no arc for that clearing. Against the previous block (5911202,
always-on and gated parts routed together) most figures moved by the clock input's 0.1 to 0.2 ns and a new
placement:

| figure | slow (1.08 V, 125 C, RC + 11 %) | fast (1.32 V, -40 C, RC - 11 %) |
|---|---|---|
| set-up: start | 1.401 | 0.425 |
| set-up: chal_bg | 0.499 | 0.111 |
| set-up: chal_mode | 0.488 | 0.108 |
| set-up: chal_len | 0.837 | 0.245 |
| set-up: chal_rows | 0.484 | 0.113 |
| set-up: selftest | 0.786 | 0.204 |
| hold: start | 0.332 | 0.293 |
| hold: chal_bg | -0.119 | 0.097 |
| hold: chal_mode | -0.108 | 0.100 |
| hold: chal_len | 0.399 | 0.312 |
| hold: chal_rows | 0.315 | 0.279 |
| hold: selftest | 0.414 | 0.328 |
| clock to response (rising edge) | 1.393 | 0.717 |
| clock to valid (rising edge; falling edge) | 1.554; 1.572 | 0.787; 0.798 |
| clock to ready (rising edge) | 1.561 | 0.770 |
| rst_n: recovery; removal | 0.393; -0.096 | 0.125; 0.117 |
| pd (its fall): recovery; removal | 2.293; -0.596 | 2.025; -0.383 |
| rst_n minimum low pulse | 0.289 | 0.143 |
| pd minimum high pulse | 0.289 | 0.143 |
| clk minimum high; low pulse | 0.240; 0.248 | 0.083; 0.086 |
| controller's shortest period (register to register; maximum clock) | 4.767 ns, 209.8 MHz | 1.943 ns, 514.6 MHz |

The shortest period is that of the controller's register-to-register paths with the SDC's derate and uncertainty
(same-edge paths need the period less their slack at 5 ns, opposite-edge ones the period less twice it); its
ports' budgets to the chip and the array are not in it, and the macro runs at 200 MHz only. The pulse widths are
OpenSTA's minimum pulse width checks at the registers' clock and RESET_B pins, taken back to the pin through the
paths' rise and fall delays (wake_clr_n timed as a probe clock for this, rst_n's and pd's being its); they are narrower than the 1.0 ns
asked of the chip above, which keeps its margin for the edges' slew. The
read-back test (tests/run_tests.sh: scripts/check_liberty.sh reads both files with OpenSTA's sta, times an instance
with a set-up and a hold check on every synchronous input, and must fail on a missing, a garbled and six broken
views, one without chal_mode's hold) costs 5 s with the routed block in place.

## Timed model

model/knotrow_macro.sv is the macro for the chip's simulations: module knotrow_macro, with the macro's pins and
supplies as cells/knotrow_macro.spice has them (vdd, vddc, vss; clk, rst_n, pd, start, chal_bg, chal_mode,
chal_len[2:0], chal_rows[19:0], selftest in; response[15:0], valid, ready out), around model/knotrow_macro_model.sv: the
controller's RTL (every event keeps its cycle) and, behavioural in their equations, the header, the array, the
sense amplifiers and the output pins.

Instantiating it: `knotrow_macro #(.PARAMS(""), .SEED(0)) u_puf (.vdd, .vddc, .vss, .clk, ...)`. With no parameter
file the model takes the typical corner's timing, the pair's typical weights and its typical noise, and draws every
cell device from SEED (0: a seed hashed from the instance's path, so two instances are two chips); PARAMS names a
file of one corner and sample (the format is in the model's header; a sign-off run leaves one in
spec/wakeup/CORNER_sample_N/params.txt), and the plusarg +params=FILE overrides PARAMS for every instance (the
benches' route), with a warning for each instance whose SEED or PARAMS it overrides. In a file each device and each
weight is given once: a repeated line, a device or weight left out of device lines, or a weight left out of weight
lines stops the load with a `$fatal` naming the file and the line's key (a draw with no weight lines takes the
typical weights); so does a sense delay that would end after the read's capture. The supplies are levels: vddc or vss not up makes every output X; vdd not up loses the array and
keeps vddv down.

Unknowns and timing. X or Z on rst_n, on pd or clk while rst_n is not low, on start at a rising edge of a ready
macro, or on chal_*, selftest at the edge that accepts a start, is an error (`$error`), and every output and every
cell is then X until rst_n is low again with the supplies up. So is a timing violation:

| check | figure | from |
|---|---|---|
| setup of start, chal_* (chal_mode among them), selftest to clk's rising edge (at the edges that sample them) | 1.9 ns (1.7 ns before chal_mode) | the Liberty view's worst at slow (start, 1.662 ns on 5911202; 1.705 on 3f5c809) with the SDC's 0.10 ns uncertainty |
| hold of the same | 0.35 ns | chal_rows 0.266 ns at slow, with 0.05 ns |
| clock period; high and low phase | 5.0 ns; 2.4 ns each | 200 MHz, the speed every bench runs the macro at; the array acts at both edges |
| pd high, rst_n low, shortest | 1.0 ns | the datasheet's pulses (the flops' own 0.64 and 0.26 ns at slow) |
| recovery; removal of rst_n and pd (a warning: both enter synchronisers, the release moves by a cycle) | 0.6 ns; 0.3 ns | pd 0.388 ns, rst_n 0.237 ns at slow on 5911202 (0.421, 0.229 on 3f5c809), with the uncertainty |
| clock inside an operation (start accepted to ready): no rising edge more than two periods late, the period the last one seen (an error when it is due) | 3 periods from the last rising edge | the array's pulses, precharge and sense wait on the clock (clk: needed to the end of an operation); a stop asleep, in the wake count or idle is not flagged (the count only ends later) |
| sense delay of the parameter file (sense_ps): the read's word out before its capture (a read captured first is an error; a longer delay stops the load) | under 7.4 ns after saen | saen rises at R0's falling edge, the capture is a low phase (2.4 ns) and a period (5.0 ns) later at the shortest clock allowed |

The checks stand twice: in a specify block for simulators that run timing checks, and as processes that every
simulator runs (Icarus ignores timing checks); a simulator that runs the specify block takes CHECKS = 0 (the clock
and sense checks have no specify form and run always). Each figure is a module parameter. The RTL itself refuses a
challenge whose check, background or mode is unknown, or with an unknown bit in a row within its length (its CHECK
state takes the accepting branch only on a definite chal_ok, chal_bg, chal_mode and used rows), and a refused check
leaves no register unknown (in simulation only; the netlist holds the check alone and is the same without these
branches), so the model never answers from an unknown challenge input.

Wake-up. The controller's count ends when it ends, whether vddv is up or not: a count shorter than the ramp is an
error with its margin, and the writes that follow meet a half-powered array, whose cells become X (a ramp of 60 ns
against the 15 ns count answers X, never a late correct answer; model/hostile_tb.sv). The model's latency therefore
does not depend on the ramp until the ramp outlasts the count: model_agreement compares the controller's cycle count
and the sense and output delays, not the ramp.

The fight. Where a short's two cells differ, both keep the value of the pair's balance, in mV of the high cell's
bl-side access threshold:

    margin = S1[y] - S0[x] + N[n_blb] - N[n_bl] + offset + noise,    q = 1 when margin > 0,
    S1[cell] = sum over d, m of weight[d][m] x[cell][d][m],    S0[cell] = the same with x mirrored (q side for qb),

y the cell holding 1 and x the one holding 0; x[cell][d][m] the cell's drawn quantities: each of its six devices'
threshold shift (mV), ln factuo, ln w and ln l against the drawn size, as the transistor run draws them. The 24
weights are the high cell's, from benches/model_pair.sp at the corner: two nominal cells on the drawn column's
bitline load, in copies each moving one device of one cell by a small step, their splits against the nominal copy's
over the reference copy's (the high cell's pg_q threshold), read at the latest time every copy is still within
150 mV of the nominal one (0.6 ns after the drivers' input edge at tt); the low cell's are the high cell's mirrored
and negated, which the deck must show (benches/model_bench.py fails it otherwise). The neighbour term: in the drawn
array column c's bl couples 0.468 fF to column c - 1's blb and its blb to column c + 1's bl; n_bl is the number of
column c - 1's two shorted cells holding 1 (they pull its blb), n_blb of column c + 1's holding 0 (they pull its bl),
the dummy columns -1 and 16 taken as written (the checkerboard of those columns) and a dummy cell left by a fight
there as half a pull, since the model draws no dummy device. N[0] = 0, N[1] and N[2] from the same deck's copies
with the nominal pair between two nominal neighbour columns in each state (27.9 and 40.9 mV at tt), linear between
them; a short from the background fights in every column and both dummies, so the term cancels in every column
there. The offset (the column's
periphery) is 0: no block deck measures it. The noise term is white, drawn for each fight: noise_mv of the
parameter file (0 in every sign-off run: the transistors' transient has no noise), 0.155 mV with no file.

Noise and majority votes (an estimate from .noise, not a transient noise simulation): `make pair-noise`
(benches/pair_noise.sp, notes/pair-noise.md) runs .noise on the drawn column's shorted pair at its metastable
balance point, referred to the same threshold, and integrates the white part over the decision window taken from
the transient; the 1/f part is kept apart. `make model-sweeps` runs the model with that white noise in each fight
(Statistics below, and doc/model_sweeps.md).

| figure (model view unless named) | value | row, limit | run |
|---|---|---|---|
| model_wake_ns, pd falling to valid | 80.17 (ff_hot) to 80.40 ns (ss_cold), 80.24 ns at tt (transistors 80.09 to 80.11) | printed | wakeup, five corners, 2 samples each |
| model_error_pct, latency against the transistors | 0.08 (ff_hot) to 0.38 % (ss_cold), 0.18 and 0.18 % at tt | model_agreement, at most 10 % | same |
| model_bits_agree_pct: 16 bits of the wake-up challenge and 64 of four shorts on a core (benches/shorts.sp) a sample, the model on the same draw | mean of the two samples 96.25 % (tt), 96.88 % (ss_cold), 95.00 % (ff_hot), 96.25 % (sf_hot), 95.63 % (fs_hot); 93.75 to 98.75 % a sample (84.38 to 93.75 % on the wake-up challenge's 16 bits alone before, the race rule) | model_bits_agree, mean of 2 samples at least 95 % at each corner: met | same |
| model_wake_bits_agree_pct, model_shorts_agree_pct (the two parts) | wake-up bits 87.5 to 100 % a sample, the shorts 93.75 to 98.44 % | printed | same |
| model_pair_read_ns, the time the pair's weights are read at | 0.4 ns (ff_hot), 0.6 ns (tt), 0.75 ns (ss_cold, sf_hot, fs_hot) | printed | same |
| model_pair_lead_mv_per_ps, the balance a ps of the high cell's wordline leading | 1.66 (ss_cold) to 5.76 mV a ps (ff_hot), 3.75 at tt | printed (not in the rule) | same |
| model_agree_pct, the hd bench's 256 bits a seed | 96.58 % (mean of 16 seeds; 94.14 to 97.66 % a seed; 84.45 % with the race rule) | model_statistics_agree, mean of 16 seeds at least 95 %: met | hd, tt, 16 seeds |
| model_wake_ns in the wake_count runs | 80.17 (ff_hot) to 80.39 ns (ss_cold), 80.24 ns at tt | model_wakeup_latency, at most 200 ns | wake_count, five corners |
| model_count_short | 0 at the five corners | wake_count_covers_ramp, at most 0 | same |

The hostile bench (model/hostile_tb.sv, `make hostile`, and in `make test`): X on each of pd, rst_n, clk, start,
selftest, chal_bg, chal_mode and every bit of chal_len and chal_rows where the macro takes it in (an error each time
and no definite answer, then a reset and the clean twin's answer), X on the challenge inputs with start low (no
error), pd and rst_n pulses of 5 ns at 24 half cycles of a 2-row challenge (no error; the next answer right), 10 ps pd
and rst_n glitches, 250 and 400 MHz clocks, the challenge changed 1 ps after and set 1 ns before the accepting edge
(errors, no definite answer), start held high through two challenges (both right, no error), a 60 ns ramp (the count
counted short, unpowered writes, no definite answer), vdd lost in a challenge and vddc lost (no definite answer, X
outputs until a reset), two instances on their default draws answering one challenge differently and two on one seed
alike, three mode-1 challenges against the write rule on the instance's own strengths (in the 47 of 48 columns whose
fights are 2 mV or more from balance; the rule's mode-0 answer differs in 16 of them), the clock stopped for 1 us in a
write, a short and the read (an error while stopped, no definite answer; one edge missed in a short, a 1 us stop
while idle and a 100 MHz clock no error), sa_out X while the sense amplifiers resolve and a sense delay raised past
the capture (an error, no definite answer): 264 checks, 0 failures; and eight parameter-file runs (a repeated device
line, a repeated weight line, device lines with no weight lines, a draw with a repeated weight line and a sense
delay slipped by ten, 10880 ps, each stopping the load with its file and key; three good files loading with a
warning for each instance whose SEED or PARAMS +params overrides), 0 failures (make test on commit 3e1ea38; 242
checks on commit 3f5c809, 232 in the CI run of d0e502e, before chal_mode). The logic bench (model/logic_tb.sv, row
logic_bench) runs around the model in both modes, checking the array's cells against its own copy of the write rule
and the fight: 8,589 checks, 0 failures (make test on commit 3f5c809; 5,089 before chal_mode; logic); the planted
wd_no_row_parity must fail it. The planted header_two_fingers (the drawn header with 2 of its 12 fingers, layout and schematic
alike) slows the ramp about sixfold; wake_count_covers_ramp must catch it.

What the model leaves out: from the fight, the column's periphery (a common offset; pair_balanced's balance point,
4.5 mV at tt), the two rows' wordline skew (the deck prints its weight, about 3 to 4 mV a ps, but the rows' own
delays are not in the model), vddv's droop in the full macro, the 1/f noise (printed apart in the votes); the vddl
ramp; supply currents, energy and leakage. The strengths it took before (a race of each cell's read current against
its flip level, w and l moved as beta) agreed 84.4 % on the hd bench's bits: notes/bit-agreement-fit.md and
notes/model-pair-balance.md give the fit and the attempts.

## Selftest

start with selftest = 1 writes the checkerboard of chal_bg into all 256 cells (same-parity row pairs (0, 2), (1, 3)
... (13, 15)), reads the 16 rows and compares each bit with it: response bit c is 1 when column c read wrong in any
row; all 0 is a pass. The array is left holding the checkerboard, which a later challenge overwrites. It takes 49
cycles after the accepting edge (245 ns at 200 MHz). memtest runs the selftest's writes and reads of both
backgrounds on the core behind its header, in the controller's order of events, at the five corners, every cell
starting opposite to the first background: row write_read 0 wrong bits, sense outputs within 32 mV of their
rails (19.3 mV at ff_hot to 31.2 mV at fs_hot; CI run of commit f893f0e, extracted column). The mask logic itself is checked in the RTL and netlist
benches (tests/ctrl_tb.sv: a bad cell in each background shows in its column's bit).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd = vddc | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock (the cycle counts above assume it) | - | 200 | 200 | MHz |

The five sign-off corners (signoff/knotrow.limits.toml); rows with samples run 2 mismatch samples a corner unless
the table says otherwise:

| corner | process | vdd, V | temperature, C | what it bounds |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical: energy, the statistics |
| ss_cold | ss | 1.08 | -20 | headroom: highest thresholds, lowest supply |
| ff_hot | ff | 1.32 | 85 | leakage, sleep current, fastest edges and races |
| sf_hot | sf | 1.08 | 85 | memory skew: slow NMOS hot at the lowest supply |
| fs_hot | fs | 1.08 | 85 | memory skew: slow PMOS (header, precharge) hot at the lowest supply |

## Electrical characteristics

Each row of the macro's sign-off with a unit, over every corner and mismatch sample it ran at (the corners of
Operating conditions; "2 samples a corner": the least and greatest of both), its typical value at tt (the mean of tt's
samples), the specification's limit, and the bench and view it comes from; rows bounded on a mean of samples give that
mean. The flow's and the logic's figures are in Controller timing. From the CI run of commit e59673a (Sources of the
figures); generated by scripts/plots.py --characteristics:

<!-- generated by scripts/plots.py --characteristics from build/signoff/knotrow of the CI run of commit e59673a; do not edit -->
| parameter (row) | min | typ (tt) | max | unit | limit | conditions | view |
|---|---|---|---|---|---|---|---|
| wakeup_latency | 80.06 | 80.08 | 85.07 | ns | at most 200 | tt, ss_cold, ff_hot, sf_hot, fs_hot; 2 samples a corner | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic |
| sleep_current | 11.5 | - | 11.5 | nA | at most 50 | ff_hot | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic |
| controller_leakage | 22.76 | - | 22.76 | nA | none (printed) | ff_hot | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic |
| energy_per_bit | 0.7906 | 0.792 | 0.7934 | pJ | at most 1.1 | tt; 2 samples a corner | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic |
| inter_instance_hd | 48.97 | 48.97 | 48.97 | % | 42 to 58 | tt; the mean of the samples | hd, transistors, knotrow_array, knotrow_decoder extracted (capacitance only), other blocks schematic |
| flips_low_cold | 4.688 | 4.688 | 4.688 | % | at most 15 | tt; the mean of the samples | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic |
| flips_high_hot | 4.297 | 4.297 | 4.297 | % | at most 15 | tt; the mean of the samples | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic |
| flips_low_cold_stretch | 4.688 | 4.688 | 4.688 | % | at most 8 (aim) | tt; the mean of the samples | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic |
| flips_high_hot_stretch | 4.297 | 4.297 | 4.297 | % | at most 8 (aim) | tt; the mean of the samples | ber, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic |
| reversed_sequence_hd | 17.97 | 17.97 | 17.97 | % | at least 20 (aim) | tt; the mean of the samples | sequence, transistors, knotrow_decoder, knotrow_array extracted (capacitance only), other blocks schematic |
| model_agreement | 0.1131 | 0.2062 | 5.482 | % | at most 10 | tt, ss_cold, ff_hot, sf_hot, fs_hot; 2 samples a corner | wakeup, model against the transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic |
| model_wakeup_latency | 80.17 | 80.24 | 80.39 | ns | at most 200 | tt, ss_cold, ff_hot, sf_hot, fs_hot | wake_count, model, its timing from block decks on the transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch extracted, other blocks schematic |
| model_bits_agree | 93.12 | 98.12 | 98.12 | % | at least 95 | tt, ss_cold, ff_hot, sf_hot, fs_hot; the mean of the samples | wakeup, model against the transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic |
| macro_asleep | 34.26 | - | 34.26 | nA | at most 50 | ff_hot | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic |
| macro_asleep_clocked | 34.48 | - | 34.48 | nA | at most 50 | ff_hot | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic |
| macro_asleep_clock_high | 34.14 | - | 34.14 | nA | at most 50 | ff_hot | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic |
| macro_asleep_aim | 34.48 | - | 34.48 | nA | at most 35 (aim) | ff_hot | sleep, transistors, knotrow_header, knotrow_logic_switch, knotrow_decoder, knotrow_array extracted, other blocks schematic |
| gated_controls_ramp | 0.005327 | - | 0.006499 | V | at most 0.05 | ff_hot, ss_cold | gated_outputs, transistors, knotrow_logic_switch, knotrow_header, knotrow_decoder extracted, other blocks schematic |
| gated_controls_decay | 0.0002116 | - | 0.0003375 | V | at most 0.05 | ff_hot, ss_cold | gated_outputs, transistors, knotrow_logic_switch, knotrow_header, knotrow_decoder extracted, other blocks schematic |
| wordline_ramp_lift | 0.04944 | - | 0.07017 | V | at most 0.2 | ff_hot, ss_cold | gated_outputs, transistors, knotrow_logic_switch, knotrow_header, knotrow_decoder extracted, other blocks schematic |
| pair_resolve_margin | 5.939 | 6.532 | 6.785 | ns | at least 0.5 | tt, ss_cold, ff_hot, sf_hot, fs_hot; 2 samples a corner | pair, transistors, knotrow_column, knotrow_header extracted, other blocks schematic |
| pair_balanced_margin | 1.661 | 4.142 | 5.16 | ns | at least 0.5 | tt, ss_cold, ff_hot, sf_hot, fs_hot | pair_balanced, transistors, knotrow_column, knotrow_decoder extracted (capacitance only), other blocks schematic |
| read_split | 186 | 266.5 | 333.4 | mV | at least 78 | tt, ss_cold, ff_hot, sf_hot, fs_hot; 2 samples a corner | read_split, transistors, knotrow_header, knotrow_decoder, knotrow_array extracted, other blocks schematic |
| read_settle | 1.115 | 1.564 | 2.541 | ns | at most 2 | tt, ss_cold, ff_hot, sf_hot, fs_hot; 2 samples a corner | read_split, transistors, knotrow_header, knotrow_decoder, knotrow_array extracted, other blocks schematic |
| wakeup_margin | 18.96 | 22.01 | 23.08 | ns | at least 10 | tt, ss_cold, ff_hot, sf_hot, fs_hot; 2 samples a corner | wakeup, transistors, knotrow_array, knotrow_decoder, knotrow_header, knotrow_logic_switch, knotrow_wake_switch extracted, other blocks schematic |
| first_risen_share | 53 | 53 | 53 | % | 45 to 55 | tt; the mean of the samples | hd, transistors, knotrow_array, knotrow_decoder extracted (capacitance only), other blocks schematic |
| model_statistics_agree | 96.14 | 96.14 | 96.14 | % | at least 95 | tt; the mean of the samples | hd, model against the transistors, knotrow_array, knotrow_decoder extracted (capacitance only), other blocks schematic |

## Figures per corner

Every row of signoff/knotrow.toml, with the specification's limit, the figure at each corner (the two samples'
range where a row has samples), the bench and view, and the sign-off status ("stretch": a stretch row; "none
(printed)": reported, not bound). Rows with no figure were not measured (What was not run).

The per-corner table is generated from the CI run of commit e59673a by scripts/plots.py --table. The wordline-order
rows are evidence outside CI (make wordline-order; Wordline order).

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

The rows' full wording is in signoff/knotrow.limits.toml and signoff/knotrow.toml; README.md (Results) gives the
rest of what each bench printed.

## Wake-up, sleep and energy

![wake-up latency, vddv ramp, wake-up margin and energy per bit per corner](knotrow_wakeup.png)

Plot: wakeup bench, CI run of commit c10cc48, extracted column, 2 samples a corner: the latency moved 0.02 ns over
the corners (80.09 to 80.11 ns); the vddv ramp (4.10 ns at ff_hot to 7.83 ns at ss_cold, with 1.0 pF of decap) and
the bitlines' precharge left at least 20.07 ns before the first wordline (wakeup_margin: 10).

| budget | figure | corner | bench, run, view |
|---|---|---|---|
| sleep current of the gated core (sleep_na): header and all it feeds, full supply across the header, clock stopped | 11.62 nA (limit 50; 11.634 in the CI run of c10cc48) | ff_hot | sleep, CI run of 6ce7271, extracted column |
| controller asleep (controller_na) from vddc: the hand-drawn edge, the wake switch, the logic switch, the clamps | 21.98 nA (reported, no limit; 885.7 nA with the always-on part of kit cells, CI run of 401e6a4) | ff_hot | sleep, CI run of 6ce7271, all transistors, extracted column |
| the whole macro asleep (macro_asleep, macro_asleep_clocked, macro_asleep_clock_high): vdd and vddc | 33.60 nA with the clock stopped low, 33.78 nA with it running at 200 MHz, 33.47 nA stopped high (limit 50, aim 35; about 897 nA and, with the clock running, on the order of 100 uA before) | ff_hot | sleep, CI run of 6ce7271, all transistors, extracted column |
| energy per bit (pj_per_bit): vdd through the header from pd falling to valid rising, over 16 bits; vddc (both controller parts) apart | 0.723 and 0.724 pJ (limit 1.1, target 0.75); 11.6 pJ a response (0.852 and 0.853 pJ before the energy step, 1.071 and 1.075 pJ with 4 pF of decap; the steps in notes/energy-budget.md) | tt | wakeup, CI run of c10cc48, extracted column |
| the same at the other corners (printed; the specification holds energy at tt) | 0.582 (ss_cold) to 0.903 pJ (ff_hot, 1.32 V) | all | wakeup, CI run of c10cc48, extracted column |
| vddv droop at the short and at the read | 8.82 to 9.16 % at tt; 7.23 (ss_cold) to 10.98 % (ff_hot) over the corners, deepest at the read, which releases its precharge, raises its wordline and fires the sense amplifiers in one half cycle (9.61 to 9.63 and 7.64 to 11.52 % before the energy step, with 1.5 pF; 7.68 to 7.85 and 6.38 to 9.52 % with 4 pF) | all | wakeup, CI run of c10cc48, extracted column |
| vddl: 95 % after its switch's input falls (logic_sleep, pd buffered) | 9.29 ns at tt, 8.74 to 14.16 ns at the five corners, 16.71 ns at ss, 1.08 V, 85 C | all | make rail-ramps by hand on 2349640, all transistors (notes/rail-ramps.md) |
| the wake count's margin over vddv and vddl (wake_done less each rail at 95 %) | vddv 7.02 ns, vddl 6.07 ns at the least (ss, 1.08 V, 85 C); at least 7.38 and 8.56 ns at the five corners | all | make rail-ramps by hand on 2349640 |
| pd falling to the wake part's clear released | 0.72 (ff_hot) to 1.31 ns (ss_cold), 1.41 ns at ss, 1.08 V, 85 C | all | make rail-ramps by hand on 2349640 |

The array's controls through the ramps: the last gate of preb, eqb, wl_en, wen and saen is the gated part's and2_1
with iso_n (from vddc, three gates after pd), and an NMOS clamp on each, on clamp from vddc, holds it at 0 V while
vddl is off or ramps; wl_keep (the wordline keepers' enable) is high from pd falling through the wake count.
gated_outputs bench (the controller as transistors, the three switches, the clamps, the header, the decoder and the
core's input stages; CI run of 6ce7271, nominal): at ss_cold and ff_hot the controls stay under 6.0 mV while
vddl and vddv ramp and under 0.34 mV while they decay after pd (rows gated_controls_ramp, gated_controls_decay: at
most 50 mV), the wordlines under 85 mV in the ramp (wordline_ramp_lift: at most 0.2 V). The decays run through
20 kohm bench bleeds (about 100 ns in place of microseconds to milliseconds); the levels depend on the rails' voltage.

Asleep nothing of the controller holds state or is powered but its hand-drawn edge on vddc; the whole macro takes
33.60 nA at ff_hot, 3.7 % of the 897 nA before the change, and a running clock adds 0.18 nA (its first
inverter's rail is off). The logic switch keeps the gated flops' clock charge off vddv, so vddv, its droop and
pj_per_bit carry none of it. Sleep current is simulated at ff_hot only.

## Statistics

![inter-instance Hamming distance over 16 seeds](knotrow_hd.png)

hd bench, CI run of commit c10cc48, extracted column, tt: two cores a seed, each its own mismatch draw, shorting
(0,1), (2,3) ... (14,15), 128 bits an instance. Mean 48.8 % over the 16 seeds (39.8 to 56.3 % a seed; the
specification's 42 to 58 % is on the mean; 50.3 % and 44.5 to 58.6 % in the CI run of f893f0e, before the energy
step); ones 48.6 % (43.8 to 53.9 % a seed), first-risen share 52.1 % (52.4 %); every resolved cell split by the full
supply. The bench also runs the timed model on each draw: its bits agree 84.45 % with the transistors' (85.03 %
before; model against transistors).

![flips against supply and temperature](knotrow_flips.png)

ber bench, CI run of commit c10cc48, extracted column: one core a seed shorts (3, 8), 16 bits, at the golden 1.2 V
and 27 C and the two other conditions, on the same draw. Flips 4.3 % at 1.08 V and -20 C (0 to 18.8 % a seed) and
3.9 % at 1.32 V and 85 C (0 to 12.5 %), against 15 % (on the mean) and the stretch 8 % (4.7 and 2.3 % in the CI run
of f893f0e, before the energy step); they carry the solver's floor,
0.98 % (the golden condition at half the step limit, on (3, 8) and (12, 5); `make statistics-evidence` on commit
293777c, the same seeds). There too the golden condition run again moved no bit (ber_draw_kept). With the fight's
fine-step window held to the wordlines' fall, the same 16 seeds gave the same cell levels, 0 of 1,536 apart (`make
statistics-window`). Thermal noise is not in the figure: ngspice's devices are silent in transient.

The sequence bench (CI run of commit 464be2f, extracted column, 16 seeds at tt, one core, the same draw for each
order and mode; mode 0 from the background, mode 1 with the challenge's last row at its complement) and
sequence_long (`make statistics-evidence` on commit 293777c, the same seeds, mode 0). CI's sequence bench now runs
the two mode-1 conditions alone; the mode-0 rows below come from the evidence bench sequence_mode0 (`make
statistics-evidence`), whose deck is the one the CI run of 464be2f ran:

| challenges compared | distance, mean of 16 seeds | range a seed | run |
|---|---|---|---|
| (0,1,2) against (2,1,0), chal_mode 1: row reversed_sequence_hd, stretch at least 20 % | 17.58 % (missed) | 6.25 to 25 % | sequence, CI |
| (0,1,2) against (2,1,0), chal_mode 0 | 0 % | 0 to 0 % | sequence, CI |
| (0,1,2) against (1,0,2), chal_mode 0 | 18.36 % | 6.25 to 37.5 % | sequence, CI |
| each of (0,1,2) and (2,1,0): mode 1 against mode 0 | 38.48 % | 21.9 to 56.3 % | sequence, CI |
| (9,10,12,11) against its reversal | 30.5 % | | sequence_long, evidence |
| (3,4,6,8,5) against its reversal | 39.1 % | | sequence_long, evidence |

A reversed length-3 challenge gives the same fights with the same data, so the same answer, by the scheme's logic
(doc/results.md, Statistics); order shows where a later fight meets data a cell did not start with. chal_mode = 1
(doc/sequence_mode.md) writes the rows from slot 2 on with their complement, so the two orders end in different
fights: 17.58 % of the bits differ on transistors, 15.36 to 19.84 % on the model over every reversible length-3
challenge (below), under the stretch row's 20 %, since a cell's strengths holding 1 and holding 0 are
anti-correlated. It reaches no fight that mode 0 does not (below), and at length 2 it is mode 0. Responses lean
to a background by parity class in either mode: within the challenges of one class (the parities of their rows in
order), the first or the second row's background predicts 66 to 71 % of the bits on the model's strengths (75 %
under fair-coin fights; the review of the sequence mode, design review S9, on the CI run of 5e0522e's parameters), so
a verifier should not take a response's bits as unbiased within a class.

### Sequence-length sweep, challenge counts and majority votes (timed model)

Filled from doc/model_sweeps.md, which `make model-sweeps RUN=build/signoff/knotrow LABEL="the CI run of 6ce7271"`
(scripts/model_sweeps.py) writes with build/model/sequence_sweep.csv (length, hd_pct, flips_pct, mode 0; `make plots`
draws doc/knotrow_sequence_sweep.png from it), running the model on the parameters that the CI run of 6ce7271 made at
each corner and sample (the pair-balance rule). Per length 2 to 5, 400 random valid challenges (fixed seeds), each in
chal_mode 0 and 1: the Hamming distance between the two tt samples, each corner's flips against tt on the same
sample, and the share of bits that the first row's background predicts; then every valid challenge of lengths 2 and
3 on tt sample 1 (model). A length-2 challenge is the same in both modes:

| length | chal_mode | HD tt sample 1 against 2 (%) | flips ss_cold (%) | ff_hot | sf_hot | fs_hot | bits the first row's background predicts (%) |
|---|---|---|---|---|---|---|---|
| 2 | 0 and 1 | 50.8 | 4.12 | 5.90 | 2.91 | 2.59 | 50.1 |
| 3 | 0 | 43.1 | 3.55 | 6.07 | 2.45 | 2.23 | 48.7 |
| 3 | 1 | 44.0 | 3.95 | 6.05 | 2.70 | 2.40 | 48.0 |
| 4 | 0 | 39.9 | 3.71 | 5.80 | 2.75 | 2.23 | 47.7 |
| 4 | 1 | 41.3 | 4.09 | 5.92 | 2.55 | 2.24 | 51.2 |
| 5 | 0 | 40.0 | 3.93 | 5.93 | 2.72 | 2.13 | 50.4 |
| 5 | 1 | 39.3 | 3.97 | 5.95 | 2.99 | 2.47 | 49.0 |

![Sequence-length sweep](knotrow_sequence_sweep.png)

| length | chal_mode | valid challenges | distinct responses | of the 896 reversible pairs, answering alike |
|---|---|---|---|---|
| 2 | 0 and 1 | 256 | 127 | - |
| 3 | 0 | 3,584 | 1,626 | 896 |
| 3 | 1 | 3,584 | 2,068 | 24 |
| 3 | 0 and 1 together | 7,168 | 2,967 | - |

In chal_mode 1 the reversed bits differ in 15.36 to 19.84 % of the columns over the ten corner samples (19.84 and
16.22 % on tt samples 1 and 2), under the stretch row's 20 %: a cell's strengths holding 1 and holding 0 are
anti-correlated, so a pair's two data states tend to resolve alike (design review S1, W13; doc/model_sweeps.md).

Independent fights: each short decides a fight between two cells of a column that hold opposite data, so a column
has 120 row pairs, each in two data states: 240 fights a column, 3,840 in the macro. Every response follows from
these (the counts above are of challenges, not of independent fights): an attacker who learns the 3,840 fights
predicts every response, and in chal_mode 0 the answers of reversible length-3 challenges follow from the length-2
ones (design review D23). Mode 1 adds no fight to these: a
short of two rows each holding the other's checkerboard value is that pair's checkerboard short at the other
background (design review S2); it changes which function of the same 3,840 fights a challenge computes.

Majority votes, an estimate from .noise (make pair-noise: the white noise of the shorted pair at its metastable
balance, integrated over the decision window from the transient; not a transient noise simulation). 400 random
length-2 challenges a sample read nine times (noise seeds 1 to 9) with the white noise in each fight and the pair's
weights at each condition, the majority of the first n reads against the golden condition's noiseless answer; in
brackets the rate the model's equation gives on the same fights (each read errs with Phi(-|margin| / sigma), the
majority of n by the binomial sum):

| condition | sample | white sigma (mV) | single read (%) | 3 votes (%) | 5 votes (%) | 9 votes (%) |
|---|---|---|---|---|---|---|
| golden, 1.2 V 27 C | 1 | 0.155 | 0.031 (0.065) | 0.016 (0.044) | 0.031 (0.032) | 0.031 (0.020) |
| 1.08 V -20 C | 1 | 0.039 | 3.406 (3.4) | 3.406 (3.4) | 3.406 (3.4) | 3.406 (3.4) |
| 1.32 V 85 C | 1 | 0.642 | 4.000 (4.0) | 4.094 (4.1) | 4.016 (4.1) | 4.062 (4.1) |
| golden, 1.2 V 27 C | 2 | 0.155 | 0.000 (0.033) | 0.016 (0.018) | 0.016 (0.011) | 0.000 (0.005) |
| 1.08 V -20 C | 2 | 0.039 | 3.281 (3.3) | 3.281 (3.3) | 3.281 (3.3) | 3.281 (3.3) |
| 1.32 V 85 C | 2 | 0.642 | 2.828 (2.8) | 2.766 (2.8) | 2.797 (2.8) | 2.781 (2.8) |

At the golden condition votes help little: the errors come from fights within a fraction of a millivolt of
balance, which err on nearly every second read. At the extremes the error is the balance's shift with supply and
temperature (the weights at that condition), which no vote removes; the transistors' ber bench gives 4.30 and 3.91 %
there (16 seeds). The 1/f part, kept apart since it does not average over votes read close together: 0.038 mV at
the golden condition, 0.008 mV at 1.08 V -20 C, 0.179 mV at 1.32 V 85 C (from 1 MHz, one read to the next at 1 us, to
the decision window's bandwidth; windows 0.76, 0.72 and 0.67 ns). Not in these: the wordline skew's own noise, the
sense amplifier (a short reads its cells, not a sensed bit).

## Wordline-order sensitivity

![wordline-order sensitivity, decoder skew and skew flips per corner](knotrow_wordline_order.png)

`make wordline-order` on commit 293777c (the same figures as in the CI run of 2be5509, where these benches still ran
in CI); printed rows, no limit. wordline_skew (extracted column, nominal): rows 3 and 8 of
column 0 shorted through copies of the row driver, row 8's wordline -10 to +10 ps against row 3's; the balance point
on row 3's access threshold moves -2.56 mV/ps at tt, -1.11 (ss_cold) to -4.22 (ff_hot). decoder_skew (schematic
decoder, drawn wordline loads, mismatch): skew sigma within the short pairs 1.14 (ff_hot) to 2.16 ps (ss_cold).
wordline_skew_flips (extracted column, 4 columns a sample): 10 ps moved 1 of 4 columns in 8 of the 10 samples.
The share of bits the order sets, (2/pi) atan(|S| sigma_skew / sigma_column), is 1.3 to 3.4 % (2.3 % at tt;
doc/results.md, Wordline order), with sigma_column (100 mV at tt) from column_sigma, run by hand on the schematic column:
an estimate, not a figure of a run.

## Layout

![the drawn column](knotrow_column_layout.png) ![its periphery and first cells](knotrow_column_periphery.png)

The column as drawn by layout/knotrow_column.tcl (`make layout`; pictures by `make layout-png`): from the top a
dummy row, rows 15 to 0, a dummy row, precharge and equaliser, write driver and StrongARM; 3.00 um pitch, abutted
sixteen times; bl and blb on Metal2, mirror images about the centre line; wordlines and controls on Metal3.

From `signoff run signoff/knotrow_column.toml`, CI runs of commits 293777c and f893f0e (build/signoff/knotrow_column/report.json):

| check | result |
|---|---|
| DRC (the kit's KLayout deck) | pass: no violation. Density rules not run (the column is not marked for them); antenna rules not run |
| LVS (Magic extraction, netgen) | pass: 142 devices and 24 ports match |
| area | 220.5 um2 |
| extraction | 109.6 fF of wiring, capacitance only (resistance not extracted) |
| bitline_cap_match | 0.088 % (limit 1 %): bl 22.03 fF, blb 22.05 fF |
| column_function, column_write_read | 0 at all five corners, 2 samples each, extracted column (column_write_read in `make column-rw` since) |
| wordline_order_ratio (printed; `make wordline-order` on 293777c) | the drawn column's sensitivity 51.7 to 53.0 % of the schematic's |
| planted layout fault (column_wordline_via) | caught by LVS |

The array (layout/knotrow_array.tcl) is the drawn column abutted 16 times between two dummy columns, 54.00 x 68.48
um (3,713 um2): `signoff run signoff/knotrow_array.toml` SIGNOFF PASS by hand (array_function 0 errors at tt, ss_cold
and ff_hot, 2 samples each; array_bitline_balance 0.585 %, the end columns' bl - blb within 0.006 fF of an inner
column's; the planted data-bus via fault caught by LVS).

![the drawn array](knotrow_array_layout.png)

The power switches (layout/knotrow_power.tcl): header 39.52 x 33.46 um with its 1.0 pF decap, logic switch (34/0.3
um, 54.60 x 68.60 um, 4.0 pF), wake switch 69.00 x 22.85 um (0.1 pF): signoff/knotrow_power.toml SIGNOFF PASS in the
CI run of 949ffc8 (vddv_ramp 4.39 to 7.96 ns, vddl_ramp 7.82 to 13.12 ns at the five corners, extracted with wire
resistance; the planted fault caught). At 32 um vddl_ramp had been 15.09 to 15.24 ns at fs_hot.

The decoder (layout/knotrow_decoder.tcl) is 35.40 x 64.95 um, its 16 row slices at the strip's 2.40 um pitch, each
driver meeting its wordline on Metal3 with no jog, wl_en's spine fed at its centre: `signoff run
signoff/knotrow_decoder.toml` SIGNOFF PASS by hand (decoder_pair_skew 0.148 to 0.249 ps on its capacitance-only
extraction against 0.5 ps; with the wire's resistance six pairs at tt reach 1.31 ps, signoff/pending).

![the drawn core](knotrow_core_layout.png)

The array's dummy columns hold the column's 16 cells on the array's wordlines, written as columns -1 and 16, so that
the end columns' outer bitlines are pulled in a short as an inner column's neighbours pull them
(notes/array-dummy-columns.md).

The core (layout/knotrow_core.tcl) is 118.88 x 74.65 um (8,874 um2): the decoder and the array abutted so that every
wordline and rail runs straight on, the sense timer and the six control buffers in one row of kit cells right of the
array, the input buses and every pin on Metal2 at the bottom edge, vddv on a Metal4 rail over the top dummy row and
on straps at the right edge, vss on a Metal4 rail under the periphery (doc/core_floorplan.md). signoff/knotrow_core.toml:
DRC and LVS pass (2,660 devices, 34 ports); its bench core_read writes a row and reads two on the whole core's flat
extraction: no errors, the least split 226.6, 185.0 and 262.4 mV at tt, ss_cold and ff_hot (the CI run of 949ffc8,
no mismatch; doc/results.md, The drawn core): SIGNOFF PASS.

What the macro's benches simulate: the drawn array's flat extraction (the coupling between neighbouring columns and
the dummy columns included), the drawn decoder's extraction with its NAND2 pull-down stacks as one finger each (their
ten 0.4 um fingers stopped memtest at ss_cold: notes/decoder-narrow-fingers.md), and the drawn header, logic switch
and wake switch extracted with wire resistance; the sense timer's and the control buffers' schematics (drawn and
extracted in the core's bench). They do not simulate the whole macro's top-level wires nor the routed controller
(signoff/pending, macro_wire_estimates).

### The whole macro

![the whole macro](knotrow_macro_layout.png)

| item | value |
|---|---|
| outline | 182.92 x 212.5 um, 38,870 um2 (macro_area at most 40,000); origin at the lower-left corner |
| views | build/macro/knotrow_macro.gds and knotrow_macro.lef (`make macro`, not committed); the Liberty view's area is the LEF's outline (make liberty) |
| signal pins | Metal2, 0.20 x 0.50 um, on the bottom edge: pd and rst_n at x = 0.48 and 0.96, the 27 chip inputs from x = 12.00 at 1.92 (start, chal_bg, chal_mode, chal_len[0..2], chal_rows[0..19], selftest), the 18 outputs from x = 72.00 at 1.92 (response[0..15], valid, ready), clk at x = 181.92 (every pin on the 0.48 um Metal2 grid from the origin) |
| supply pins | TopMetal2: vss the whole bottom edge (y = 0 .. 2.0), vddc on the right edge (x = 154.82 .. 182.92, y = 113.5 .. 116.5), vdd a strap to the top edge (x = 151.82 .. 154.82); vdd and vddc are the same rail on chip |
| blocks | the gated controller 179.0 x 93.0 um along the bottom (vddl), the core above it, the logic switch and the header on the right, the wake switch and the wake block (vdda) at the top; doc/macro_floorplan.md |
| routing layers | Metal1 to Metal5 and TopMetal1 inside, TopMetal2 for the supplies; the LEF obstructs every layer but the pins |
| sign-off (`signoff run signoff/knotrow_macro.toml`, CI run of a602c1c and by hand) | DRC in the kit's KLayout deck: no violation (density and antenna rules not run); LVS of the flattened macro against cells/knotrow_macro.spice with the routed controller's netlist: pass; LEF: pass; the extracted macro asleep at ff_hot, clock stopped: 11.49 nA from vdd (limit 50), 31.32 nA from vddc (reported; 8.9 nA of it from wake_done floating asleep, notes/wake-done-floating.md); the planted wiring fault macro_iso_n_via caught by LVS: SIGNOFF PASS |

## Sources of the figures

The summary at the top, Electrical characteristics and Figures per corner are the **CI run of commit e59673a**
(2026-12-22; the CI runs of a602c1c and of c64adfd, the final tree, gave the same figures on the same seeds: `bash .ci/run` on a fresh clone beside ../shared, 8 cores): `signoff run` of each configuration in
signoff/, SIGNOFF OPEN for the macro's function (its unmet rows on signoff/pending, What was not run) and SIGNOFF PASS
for the drawn column, array, decoder, power switches, core and whole macro; the function benches gave the figures of
the CI run of 949ffc8 on the same seeds (the same netlists). Every other figure names its run beside it: the sections
Wake-up, sleep and energy, Statistics, Timed model, Controller timing and Wordline-order sensitivity keep the figures
of the earlier CI runs and runs by hand they name (doc/results.md holds each run's record), made before the array,
decoder and power switches were drawn into the macro's benches, so they are not this run's.

Views, as each figure names its own:
- "transistors, X extracted, other blocks schematic": a transistor bench on the drawn blocks X (Magic's extraction:
  the array flat with the coupling between neighbouring columns and its dummy columns; the decoder with each row's
  NAND2 pull-down stack as one finger of 4 um, notes/decoder-narrow-fingers.md; the header, logic switch and wake
  switch with the wire's resistance where their current flows; capacitance only elsewhere), the rest as schematics
  (the sense timer, the control buffers) and the controller's synthesised netlist (in Icarus through d_cosim in the
  full-macro decks, as transistors in the sleep and gated_outputs benches).
- "extracted column": the earlier runs' view, the drawn column's extraction inside the schematic array, decoder,
  header and controller.
- "schematic": no drawn block. "model": the timed SystemVerilog model (Timed model) on the parameters of the same
  run's block decks at the corner and sample. "logic": Icarus on the RTL or its netlist. "flow": the routed
  controller timed by OpenSTA (Controller timing).
signoff's own summary lines read 'on the schematic' for every row of the macro's configuration whatever the netlist
(signoff/pending, summary_netlist_label): the views here come from the cells.spice of each bench's run folders.

## What was not run

The items of signoff/pending, with their reasons there:

| item | state | reason |
|---|---|---|
| pair_balanced_decided | missed at ss_cold and sf_hot | the runs 35 nV either side of the found balance point gave equal rows: the test sits at the solver's resolution on the drawn bitlines (notes/pair-balanced-precision.md); pair_balanced_resolves and pair_balanced_margin hold at every corner |
| read_settle | missed at the 1.08 V corners | sa_out settles 2.13 to 2.53 ns after the read's falling edge at ss_cold, sf_hot and fs_hot against 2.0 ns (2.53 ns at ss_cold on the drawn core's extraction too, core_read); the capture comes 7.5 ns after the edge and the SDC takes 2.75 ns (notes/read-order.md) |
| model_bits_agree | missed at ff_hot | the timed model's bits against the transistors' on the drawn blocks: under 95 % at ff_hot (93.1 % by hand with the drawn decoder), met at the other corners; the misses are inner columns within about 20 mV of balance |
| reversed_sequence_hd (stretch) | missed, 17.97 % in chal_mode 1 | a cell's strengths holding 1 and holding 0 are anti-correlated, so its two data states tend to resolve alike (design review S1); one lever found (a slower wordline edge in the short), not built |
| decoder_pair_skew_resistance | missed with the wire's resistance | six pairs at tt by hand up to 1.31 ps against 0.5 ps: rows 0 and 15 about 1 ps late, cause not found; met on the capacitance-only extraction (0.142 to 0.226 ps) |
| decoder_fingers_in_macro | an approximation | the macro's and the core's benches simulate the decoder's NAND2 pull-down stacks as one finger of 4 um each (ten 0.4 um fingers stopped memtest at ss_cold); the wordline's edges move by up to 17 ps (notes/decoder-narrow-fingers.md) |
| decoder_select_settling | no row bounds it | at ss_cold some writes' select lines reach 90 % 0.30 to 0.39 ns after wl_en begins to rise, behind adjacent predecode tracks switching in opposite directions; writes pass, the shorts set their addresses a cycle ahead (notes/decoder-select-settling.md) |
| read_precharge_release | no row bounds it | the array-side precharge release against the read's wordline is the core's own path: 209 ps of margin at ss_cold and 94 ps at ff_hot in read_split (notes/read-order.md) |
| sense_pair_dummies | not drawn | the StrongARM input pair has no dummies: at the 3.00 um pitch they need a redrawn sense amplifier |
| attack_neighbour_term | not run | the attack bench's fight table is the model's only for shorts from the background since the model's neighbour term; doc/attack.md's tables are from the model without it |
| macro_wire_estimates | fails at ss | the drawn macro, simulated awake, answers the 2-row wake-up challenge with valid high and a response that is not the final row at ss, 1.08 V, -20 C and 85 C (the challenged rows are not addressed); it answers at tt, ff_hot, sf_hot and fs_hot (notes/drawn-macro-awake-ss.md); the function benches run the blocks' extractions under the schematic top level with its estimated wires and the synthesised controller; the drawn macro's long nets carry 54, 32, 87 and 56 fF (logic_sleep, sleep, clamp, wl_keep) against 3, 3, 12 and 9; gated_outputs at ss_cold on the drawn loads stopped on 'timestep too small'; the drawn macro's own configuration simulates it asleep only (signoff/knotrow_macro.toml) |
| wake_done_floating_asleep | above the aim | the drawn macro asleep draws 42.81 nA at ff_hot from both supplies (31.32 nA from vddc) against 34.26 nA on the blocks' netlists: wake_done, from a flop on the collapsed vdda, floats at about 0.1 V and leaves the always-on clamp stack conducting; held at 0 V, 22.39 nA from vddc (notes/wake-done-floating.md); a hold NMOS on pd not built |
| summary_netlist_label | tool | signoff's summary lines read 'on the schematic' for every row of the macro's configuration, whose benches simulate the drawn blocks' extractions; README.md's tables name each figure's netlist |
| ci_time | over budget | the CI run of c64adfd took 127 minutes wall and 599.2 core-minutes on 8 cores of a host where one hd run took 9.23 core-minutes, 64.9 hd-runs against at most 42 (aim 35), its longest run 18.9 minutes (memtest; 10.2 at an hd run of 5); that of a602c1c (one hd run 4.26) 60 minutes, 299.3 core-minutes, 70.2 hd-runs, a 2-core host about 150 minutes against CI's 120; the whole macro's configuration about 2 core-minutes against its 15, make ctrl-layout about 7.5 in the build (doc/results.md, CPU) |

Also not run, or not in the runs named here:
- statistics on the schematic (the specification's view): the runs simulate hd and the flips on the extracted column;
- thermal noise in a transient (ngspice has none): the flips hold the mismatch and the solver's floor only; the
  votes' noise is an estimate from .noise (make pair-noise);
- sleep current at corners other than ff_hot, or with the challenge inputs high into the unpowered gated part (the
  sleep bench holds them low); challenges of length 3 to 5 from a wake-up;
- the wake-up at ss, 1.08 V, 85 C (not a CI corner): 107.6 ns and 41.3 ns of margin on the schematic column before
  the column was drawn and before the split (`make wakeup-ss-hot`, notes/wakeup-ss-hot.md);
- the evidence benches outside CI (ber_floor, ber_window, sequence_long, the wordline-order benches, column_rw after
  f893f0e): run by hand, make targets, recorded in doc/results.md;
- the cut wake count (`make model-wake-cut`) and the wake-up at ss, 1.08 V, 85 C were not rerun with the new timing;
- column_sigma and the header, precharge, write driver, sense-offset and ctrl_smoke benches: run by hand outside CI;
- wire resistance: extracted for the power switches only (the array, the decoder, the core and the whole macro
  capacitance only);
- the whole macro's extraction awake fails its wake-up challenge at ss, 1.08 V (macro_wire_estimates); its own
  configuration simulates it asleep only (macro_sleep); the function benches run the blocks' extractions under the
  schematic top level with estimated wires and the synthesised controller, not the routed controller (signoff/pending,
  macro_wire_estimates); the routed blocks are timed by OpenSTA at slow and fast.

## Files

| path | what |
|---|---|
| cells/ | one SPICE subcircuit a block; cells/knotrow_macro.spice is the macro, cells/knotrow_logic_switch.spice the gated logic's switch |
| rtl/ | the controller: knotrow_ctrl.sv (the top), knotrow_ctrl_std.sv (its kit-cell part: knotrow_ctrl_wake.sv and knotrow_ctrl_gated.sv), the logic views of its hand-drawn cells knotrow_wake_switch.sv and knotrow_domain_drivers.sv (doc/controller_split.md) |
| model/ | the macro's timed model (knotrow_macro.sv around knotrow_macro_model.sv), its wake-up, logic, sweep and hostile benches |
| flow/ | the controller's ORFS configuration and SDC (knotrow_ctrl.sdc); scripts/flow.sh runs it |
| flow/liberty.tcl, scripts/liberty.sh, scripts/liberty_view.py | the Liberty view (`make liberty`); scripts/check_liberty.sh reads it back |
| layout/ | the drawn blocks, a script each (column, array, decoder, power switches, edge cells, core) and the whole macro (knotrow_macro.tcl, `make macro`: build/macro/knotrow_macro.gds and .lef); doc/macro_floorplan.md |
| flow/blocks/ | the controller's two blocks as laid out for the macro (`make ctrl-layout`) |
| signoff/ | the configurations, locked limits and the pending list |
| doc/knotrow_*.png | the plots above, generated by `make plots` (scripts/plots.py) from a sign-off run's own outputs; each names its run and view |
| doc/controller_split.md, doc/model_sweeps.md | the controller's two parts; the model's sweeps (`make model-sweeps`) |
| doc/interfaces.md | block interfaces and polarities |

Technique after "A sequence dependent challenge-response PUF using 28nm SRAM 6T bit cell" (section Proposed PUF
design).

## Security

Each mode, in short (the view and the run of each figure in its own section: Sequence dependence, Sequence-length
sweep, and below). A weak PUF in either mode: an attacker who learns the 3,840 fights predicts every response.

| figure | chal_mode 0 | chal_mode 1 | view |
|---|---|---|---|
| (a,b,c) against (c,b,a), share of bits differing | 0 % by the scheme's logic | 17.97 % (16 seeds, CI run of 401e6a4); 15.36 to 19.84 % over all 896 reversible challenges | transistors; model |
| (a,b,c) against (b,a,c) | 18.36 % | not run | transistors (CI run of 464be2f's deck) |
| flips at the worst corner against tt, lengths 2 / 3 / 4 / 5 | 5.90 / 6.07 / 5.80 / 5.93 % (ff_hot) | 5.90 / 6.05 / 5.92 / 5.95 % (ff_hot) | model |
| distinct responses, length 2 / 3 (tt sample 1) | 127 of 256 / 1,626 of 3,584 | the same 127 / 2,068 of 3,584 | model |
| chosen length-2 and length-3 queries that learn all but 14 to 37 of the 3,840 fights | 443 to 505 in one mode | the same; 405 to 437 using both modes (all but 1 to 3) | model (CI run of 5e0522e) |

Mode 1's reversed share is set by the cell: in a study on transistors the driver's size, the decoder's mismatch, the
supply's dip and wider cells left it at 17 to 22 %; only a slower wordline edge in the short moved it, and that drive is
not built (design review W1 to W15, notes/sequence-drive-lever.md).

From `make attack` (scripts/attack.py, doc/attack.md) on the parameters of the CI run of 5e0522e: figures of the timed
model, not of the transistors (the model's bits follow the transistors' in 95.0 to 96.9 %, model_bits_agree). tt
samples 1 and 2, ss_cold and ff_hot sample 1; 600 held-out challenges of lengths 3 to 5 a mode, none of them queried.

What an attacker must learn: the 3,840 fights (120 row pairs by two data states, 16 columns); chal_mode = 1 reaches
no other fight (design review S2) and moves the counts below by at most one rung of the ladder. A
length-2 challenge meets only opposite-parity pairs: the 128 distinct ones teach 2,048 fights. The 1,792 fights of
same-parity pairs are met from length 3 on, only in the columns where the chain leaves the pair holding opposite
data (only a reversible length-3 answer follows from length-2 ones). A chosen-challenge attacker learned all but
14 to 37 of the 3,840 with 443 to 505 length-2 and length-3 queries in one mode, all but 1 to 3 with 405 to 437 in
both.

Attackers: the table attacker learns fights by the scheme's logic and predicts by it, guessing a fight it has not
learned by a coin or by a linear fit of the column's known fights on the fight's first-order form (each cell a
strength holding 1 and one holding 0: strength); the linear learner is a linear support vector classifier a column
on the challenge's rows, their order and the background (the source paper's kind of attack, "A sequence dependent
challenge-response PUF using 28nm SRAM 6T bit cell", section Analysis & measured results). CRPs to 90 % and 99 % of
the held-out bits (the first rung of a ladder of 16 to 2,000, 10,000 for length 5; - not reached):

| attacker, queries | mode 0 | mode 1 | noisy reads at 1.08 V -20 C or 1.32 V 85 C, against the golden answers |
|---|---|---|---|
| table, coin, random lengths 2 and 3 | 480, 1,400 | 320, 1,400 | 480, - |
| table, coin, chosen | 176, 320 to 480 | 176, 320 to 472 | 176 to 240, - |
| table, strength, random lengths 2 and 3 | 96 to 128, 480 to 640 | 128, 480 to 640 | 128 to 176, - |
| table, strength, chosen | 96, 240 | 96, 240 | 128, - |
| table, eavesdropped random length 5 (tt sample 1) | coin 480, 1,400; strength 176, 640 | the same | - |
| linear, random lengths 2 and 3 | -, - (84.4 to 84.9 % at 2,000) | -, - (81.7 to 82.7 %) | - |
| linear, random length 5 (tt sample 1) | 10,000, - (91.0 % at 10,000) | 10,000, - (90.7 %) | - |

Noise (the white sigma of make pair-noise in each fight, single reads): against the same condition's noiseless
answers the counts are within one rung of the noiseless ones; against the golden answers the extremes stop at 95.7 to
96.7 % of bits after 2,000 queries, the flips between the conditions, not noise.

For a protocol (a verifier that sends each challenge once, in the clear): an eavesdropper on random length-5 CRPs
(tt sample 1, mode 0, strength guess) predicts a new response within 3 wrong bits of 16 (the tolerance a verifier
needs for the flips) for 19.5 % of challenges after 16 CRPs, 60.0 % after 64, 87.0 % after 128 and 97.5 % after 240
(coin guess: 20.5, 28.5, 43.0 and 62.0 %); a blind guess gets 1.06 %. An instance's CRPs therefore last tens of
challenges, not thousands, before its remaining responses are predictable; a verifier that must keep an
eavesdropper's pass rate near the blind guess's cannot spend even 16 on one instance with a 3-bit tolerance. The
macro serves as a weak PUF (its fight table a key source behind helper data, responses kept inside the chip) rather
than as a strong one.
