# Controller split: the gated controls rise to 0.3-0.4 V while vddl ramps

Seen: benches/ctrl_smoke.sp at tt with the gated part on vddl from knotrow_logic_switch: wl_en reached 0.34 V and
preb 0.38 V at 24 ns, 3.5 ns after sleep fell, in the vddl ramp (95 % at 29.1 ns); with the whole controller on
vddc these outputs were driven at 0 V throughout the wake-up.
Cause: each output's last stage runs on vddl. Below the NMOS threshold its pull-down is off whatever its input, and
the output follows the ramp through the PMOS's drain junction and leakage until vddl passes about 0.4 V.
Effect: the core's vddv ramps in the same nanoseconds, so wl_en, wen and saen are a few tenths of a volt at the
decoder, write drivers and sense amplifiers while they power up (the decoder's keepers already hold the wordlines
low against their own ramp, notes/decoder-wake-blip.md). preb low is the safe level, so its rise is harmless.
Open: the wakeup deck prints wl_en_ramp_max, wen_ramp_max and wl_ramp_max (the first wordline) over the vddv ramp.
Fixes to weigh: the double-edge controls' final ANDs with gated_rst_n in the always-on part (they are the isolation
of those nets, on vddc, about 4 x 5 nA asleep), or the logic switch one to two cycles ahead of the header.

Fixed: the last gate of preb, eqb, wl_en, wen and saen is now the always-on part's and2_1 with iso_n (wake_done), on
vddc, and the gated part hands over its raw values (g_pre, g_wl_en, g_wen, g_saen); scripts/synth_ctrl.tcl proves
on the netlist that wake_done = 0 forces all five to 0. benches/gated_outputs.sp (controller as transistors, the
header, decoder and the core's input stages, 20 kohm bleeds so the decays take about 100 ns) at ff_hot and ss_cold:
the controls reach 4.6 and 4.3 mV in the ramp and 0.30 and 0.13 mV in the decay (rows gated_controls_ramp and
gated_controls_decay, at most 50 mV; CI run of 6c93875, schematic blocks and the controller as transistors); the
wordlines 64 and 63 mV in the ramp (79 and 57 mV by hand before the bitlines' redraw), with the keepers now on vddc through
it (wl_keep, below). In the wakeup bench at tt: wl_en 5.4 to 5.6 mV, wen 2.3 to 2.4 mV, the first wordline 0.115
to 0.120 V (0.20 V before).
A first cut of the co-simulated pin for wl_keep left it at 0 V all through the wake-up: d_cosim starts every output
at 0 and passes no event for an output that is 1 from the first instant. Fix: wl_keep crosses as wl_keep_n
(wake_done) into an inv_1 pin cell, as sleep crosses as sleep_n.
