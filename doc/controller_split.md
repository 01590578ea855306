# Controller split: an always-on part and a gated part

Asleep at ff_hot (1.32 V, 85 C) the controller, all of it on the always-on supply vddc, leaked 4.09 uA (sleep
bench, all transistors, 611 cells of which 77 flops), 350 times the header's 11.7 nA. Only what must live through
sleep stays always on; the rest moves onto vddl, a rail of its own behind a second power switch on the same sleep,
and is reset by the wake-up.

## The two parts

knotrow_ctrl (rtl/knotrow_ctrl.sv, the same ports as before) holds two modules, each in its own file:

- u_aon, knotrow_ctrl_aon (rtl/knotrow_ctrl_aon.sv), on vddc: 68 kit cells, 26 of them flops:
  - the reset synchroniser (2 flops, asynchronous assert from rst_n, release on clk);
  - the pd synchroniser, awake (2 flops, cleared by awake_clr_n = rst_sync_n & ~pd, with no clock);
  - the switches' driver input: sleep = ~awake, to the header and to the logic switch;
  - the wake counter wake_count (3 bits) and wake_done (1 flop), both cleared by awake_clr_n: wake_done rises at the
    3rd rising edge after sleep falls (the 8th when the split was built; doc/controller_timing.md cut it);
  - gated_rst_n = wake_done (through one buf_1): the gated part's asynchronous clear, low while asleep, through the
    vddl ramp and through the wake count; it falls with pd at once (no clock) and rises at a clock edge;
  - iso_n = wake_done, the isolation enable (below);
  - the response register (16 flops), loaded from g_word at the capture edge (g_capture high), reset only;
  - valid, a double-edge register of 2 flops (below), reset only; response and valid hold through sleep;
  - ready = iso_n & g_ready;
  - the last gate of each array control: preb = eqb = iso_n & g_pre, wl_en = iso_n & g_wl_en, wen = iso_n & g_wen,
    saen = iso_n & g_saen (and2_1 cells on vddc), so the controls sit at 0 V while vddl ramps or decays;
  - wl_keep = ~iso_n, the decoder's wordline keepers' enable: on asleep, through the ramps and the wake count.
- u_gated, knotrow_ctrl_gated (rtl/knotrow_ctrl_gated.sv), on vddl: 496 kit cells, 53 of them flops, every flop cleared
  asynchronously by gated_rst_n: the operation state machine (IDLE, CHECK, CHALLENGE, SELFTEST; IDLE is its reset
  state, the old SLEEP and WAKE states are gone with the wake count), the op sequencer, addr_a, addr_b, en_b, wd, the
  double-edge flops of preb, eqb, wl_en and wen and the saen flop (their raw values g_pre, g_wl_en, g_wen and g_saen go to
the always-on part's isolation gates), the challenge registers (bg, last, rows, written), the selftest's
  error mask and g_done. Its other outputs to the array (addr_a, addr_b, en_b, wd) stay in the gated domain; they act
  only under wl_en or wen. It reads sa_out straight (the same domain), forms the word (sa_out for a challenge, the error mask for
  a selftest) and offers it as g_word with the strobe g_capture; g_accept marks an accepting edge and g_done (a flop)
  is high for the cycle after the capture edge.

Every event keeps its cycle after sleep falls except valid: ready rises at the same edge (the capture edge, or the
wake-up's last counted edge), so the writes, shorts and read, and every transistor bench's stimulus, were unchanged by the split.

## Valid: half a cycle after the capture edge

Before the split a pd at the capture edge could leave valid 1 with a mixed or old response: iso_n falls within the
setup and hold of the 16 response flops and valid, on a net of 75 pins that takes up to 1.3 ns to switch at ss_cold
(design review of the split, S2). Now:

- the response is loaded at the capture edge, as before;
- valid is the XOR of two flops, v_rise (rising edge) and v_fall (falling edge): at the accepting edge v_rise copies
  v_fall (valid to 0, at the same edge as before); at the falling edge after the capture edge v_fall takes ~v_rise
  (valid to 1), only if iso_n & g_done is 1 then. Only one flop moves at a time, so the XOR cannot glitch, and it is
  ANDed with rst_sync_n as the double-edge controls are with their clear;
- a pd that cut the capture edge has cleared iso_n (and g_done, through gated_rst_n) 2.5 ns before that falling edge,
  so valid stays 0; a pd after the capture edge finds the response complete, and valid, 0 or 1, is consistent with it.
  Valid = 1 therefore always comes with a complete response.

Valid rose 2.5 ns later than before the split: the 2-row wake-up answer 110.0 ns after pd falls in the RTL bench
(107.5 ns before), 110.08 to 110.10 ns in the wakeup bench at tt (107.58 to 107.60 before), against the 200 ns limit
(80 ns since the timing change, doc/controller_timing.md). The full-macro decks (benches/make_decks.py) still find valid's rising edge and place every sample from the
capture edge behind it (knotrow_plan.VALID_DELAY_NS = 2.5 ns), so each sample lands where it did against the writes,
shorts and read; the wake-up's header charge was integrated from pd falling to the capture edge (to valid since
the timing change, as the row energy_per_bit says: design review D10).
tests/ctrl_tb.sv steps pd in 50 ps across the capture edge and the falling edge after it (71 times): valid 1 comes
with the new word every time, valid 0 with the held or the new word.

## The logic switch (cells/knotrow_logic_switch.spice)

The gated flops on the core's vddv would draw 5.9 and 10.3 fC each at the rising and falling clock edges (tt): for
53 flops 57 and 99 mV on the core's 5.5 pF, at the edges where the wordlines rise and the sense amplifiers fire, on
top of the core's 5.5 to 7.3 % droop (S3). The gated part therefore has a switch of its own from vddc, on the same
sleep, and vddv, its droop and the wake-up energy carry none of the logic's charge:

- sg13_lv_pmos, W = 32 um (16 fingers of 2 um), L = 0.3 um, the header's optimum of Ioff x Ron; off, 15.4 nA at
  ff_hot with the full supply across it (an operating point of the cell alone), which controller_na counts;
- a gate driver as the header's (an inverter, then a PMOS pull-up and a weak three-high NMOS pull-down stack) that
  turns the switch on slowly: 3.6 mA peak from vddc against about 9 mA with the gate stepped;
- 4 x 1 pF of kit MIM (cap_cmim) on vddl;
- the figures at tt, from benches/ctrl_smoke.sp (all transistors, the controller and the switch): see the table.

| figure (ctrl_smoke, tt, 1.2 V, 27 C) | value |
|---|---|
| vddl to 95 % after sleep falls | 8.6 ns |
| deepest dip of vddl at a clock edge, gated flops running (62.5 to 80 ns) | 63 mV (5.3 %) |
| mean drop of vddl, gated flops running | 26.5 mV (2.2 %) |
| mean current into the gated part, idle, 200 MHz | 187 uA |
| peak supply current during the wake-up ramp | 3.6 mA (the always-on part's clocking included) |

Before the array's controls moved to the always-on part's gates (the energy step; notes/gated-outputs-vddl-ramp.md),
while vddl ramped the gated part's output stages were not driven low until vddl passed the NMOS threshold: in
ctrl_smoke wl_en reached 0.34 V and preb 0.38 V 3.5 ns after sleep fell; in the wakeup bench (co-simulated logic,
pin cells on vddl, tt) wl_en 0.20 to 0.21 V, wen 0.15 to 0.16 V and the first wordline 0.20 V during the vddv ramp
(printed as wl_en_ramp_max, wen_ramp_max, wl_ramp_max). Now, in benches/gated_outputs.sp (the controller as
transistors) at ff_hot and ss_cold, the five controls stay under 4.6 mV through the ramps and 0.3 mV through the
decays (rows gated_controls_ramp, gated_controls_decay; CI run of c10cc48).

In the co-simulated controller (cells/knotrow_ctrl_logic.spice) the gated part's pin cells, its inputs and its outputs
into the core, sit on vddl; the macros (cells/knotrow_macro.spice, knotrow_macro_mixed.spice) place the switch XLSW
after XCORE, so the header's and core's devices keep their order and their mismatch draws.

## Power-up of the gated part

pd falls; two edges later awake rises and sleep falls; the header turns on and vddv ramps (7.6 ns at tt, 10.4 ns at
ss, 1.08 V, 85 C in the header bench), and the logic switch ramps vddl. All through the ramp gated_rst_n is held at
0 V by a vddc gate, so each gated flop is cleared as soon as its supply rises, and the always-on AND on each array
control holds it at 0 V; wl_keep holds the decoder's keepers on until the count ends. The isolation holds ready, the capture strobe, the accept strobe, g_done and the word
at 0 while vddl is low, so an unpowered or half-powered gated output cannot reach the always-on flops.

## Going to sleep and pd aborts

pd rises: awake_clr_n falls at once, which clears awake (sleep rises, both switches turn off), wake_done
(gated_rst_n and iso_n fall) and the wake counter, all without a clock. The gated part is reset and isolated while
vddl is still at the supply, then loses its supply. A pd in any state or half cycle ends the operation: the array's
controls go low, the response register and valid keep what they held (valid is 0 once a start was accepted and not
answered), and the next wake-up starts from IDLE with every gated flop cleared.

## Isolation as synthesised

Yosys keeps the hierarchy (scripts/synth_ctrl.tcl, no flatten), so nothing is optimised across the parts. Inside
knotrow_ctrl_aon each net from the gated part enters:

- g_ready, g_capture, g_accept, g_done: a 2-input and2 or nand2 whose other input is iso_n (wake_done);
- g_word[i]: the A0 input of the response bit's hold mux (mux2_1, A1 the bit itself), whose select is
  S = nand(iso_n, g_capture). The AND of each g_word bit with iso_n written in the RTL is folded into that select.

This isolates: while iso_n = 0, S = 1 and the mux passes A1, the held bit, whatever g_word[i] is. In the kit's
mux2_1 (an AOI of A0 & ~S and A1 & S, then an inverter) A0 drives only the gates of one PMOS, in series with a PMOS
gated by S, and one NMOS, in series with an NMOS gated by ~S; with S = 1 both series devices are off, so a mid-rail
g_word[i] (vddl ramping or decaying) opens no conducting stack: no crowbar and no change of the bit, only gate
leakage into A0. The 16 ANDs this saves would leak about 85 nA asleep.
scripts/check_ctrl_netlist.py (run by `make ctrl` and by tests/test_ctrl_netlist.py) fails the build if a gated
net enters anything else, or a mux whose select is not that gate of iso_n and g_capture.

## Checks

- scripts/synth_ctrl.tcl proves on the written netlist's always-on module, its flops cut out, that wake_done = 0
  forces preb, eqb, wl_en, wen and saen to 0 and wl_keep to 1, whatever the gated part's outputs are; and that the
  one flop driving wake_done has its RESET_B on awake_clr_n.
- scripts/check_ctrl_netlist.py: the isolation above, and every flop of knotrow_ctrl_gated cleared by its gated_rst_n
  port (no latch).
- tests/ctrl_tb.sv (RTL): every gated register is set to X while asleep; through the wake-up and a challenge after
  it no output and no gated register may be unknown. A gated flop on another clear keeps its X and fails it.
- tests/ctrl_reset_tb.sv (RTL and netlist) and the planted bugs in tests/planted/ (now against the part they change).

## Leakage asleep (sleep bench, ff_hot)

| figure | before the split | after |
|---|---|---|
| sleep_na (vdd: header and all it feeds; limit 50 nA) | 11.66 nA | 11.66 nA |
| controller_na (vddc: always-on part and the logic switch's off-current) | 4090 nA | 833 nA (about 817 the always-on part, 15.4 the switch) |

The aim for controller_na is 200 nA; the review's estimate for this always-on part was 783 nA, most of it the 26
kit flops and the response's hold muxes. Kit cells alone at ff_hot (inputs low, an operating point each): dfrbpq_1
20.9 nA, mux2_1 8.0, dlhrq_1 (latch with reset) 16.1, dlhq_1 14.9, and2_1 8.9. Kit latches for the 16 response bits
(loaded while iso_n & g_capture & ~clk) would save about 16 x 12.8 = 205 nA, to about 630 nA: still three times
the aim, and they close at the capture edge while the selftest's word changes after it, a race of about one gate
delay. They were synthesised (16 dlhrq_1, 51 cells) but not taken. The aim needs custom stacked-device latches for
the response and valid, with the word held past the capture edge (signoff/pending, controller_na).

The wake-up at tt (wakeup bench, 2 samples; before: the CI run of 5638b52): wake_ns 110.08 to 110.10 (107.58 to
107.60), pj_per_bit 1.065 to 1.068 (1.067 to 1.069), vddv_ramp_ns 7.45 to 7.61, vddv droop 6.57 to 6.60 %,
wake_margin_ns 45.08 to 45.24 (45.07 to 45.24), errors, write errors and unequal columns 0; vddl at 95 % 5.3 ns after
sleep falls (the co-simulated logic loads vddl with its pin cells only).

## What changed in the views

- rtl/: knotrow_ctrl.sv is the top of knotrow_ctrl_aon.sv and knotrow_ctrl_gated.sv; the cosim wrapper is unchanged
  in its ports and reads the hierarchical netlist.
- scripts/ctrl_to_spice.py flattens the hierarchy into one subcircuit and gives each module's cells their supply
  (--rail knotrow_ctrl_gated=vddl): knotrow_ctrl has the pins vdd vddl vss, vdd being vddc in the macro.
- The sleep bench reports sleep_na from vdd and controller_na from vddc, with vddv and vddl both starting at 0 V.
