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
