# Energy per bit: from 0.85 to under 0.75 pJ at tt, one change at a time

The budget measured from the wake-up bench's ramp deck (design review D2 to D6) put the 4 pF decap first (34 %),
the bitlines next (about 29 %), then the wl_en tree and rows (16 %), the control buffers (8 %) and the wordline
keepers (4 %). Each change below was run alone on top of the one before: the wakeup bench at tt, 2 samples
(`signoff sim signoff/knotrow.toml wakeup --corner tt --samples 2`, extracted column), energy_per_bit as the row
takes it (vdd through the header from pd falling to valid, over 16 bits).

| change | commit | energy_per_bit at tt | deepest dip at tt | other figures |
|---|---|---|---|---|
| decap 4 to 1.5 pF (CI run) | 58f4fc3 | 0.852, 0.853 pJ | 9.6 % | notes/decap-sizing.md |
| keepers off after the wake count, controls isolated on vddc | 2a0ad18 on the old layout | 0.812, 0.812 pJ | 9.6 % | first wordline 0.115 to 0.120 V in the ramp (0.20 before) |
| bitlines 22.0 to 17.6 fF (cut at their last vias, 0.38 um from the straps) | 2a0ad18 | 0.788, 0.789 pJ | 8.7, 8.8 % | |
| decap 1.5 to 1.0 pF | ed68d1c | 0.743, 0.744 pJ | 8.9, 9.2 % | 11.0 to 11.2 % at ff_hot; notes/decap-sizing.md |
| control buffers: preb buf_8 to buf_4, eqb and wen buf_4 to buf_1 (alone, on 2a0ad18 with 1.5 pF) | 4206757 | 0.7885 to 0.7686 pJ | | notes/control-buffer-sizing.md |
| all of them | c10cc48 (CI run) | 0.723, 0.724 pJ | 8.8, 9.2 % | 10.9, 11.0 % at ff_hot; 0.58 (ss_cold) to 0.90 pJ (ff_hot) over the corners |

What each saved, a challenge (16 bits): the keepers 0.64 pJ (24.7 uA a raised row against its driver, design
review D4; their gates now on wl_keep, high only asleep, through the ramp and the wake count), the bitlines 0.37 pJ
(4.4 fF a line at about 0.085 pJ a fF), the decap 0.72 pJ (0.5 pF charged from 0 V at each wake-up, C V^2), the buffers 0.32 pJ.

Bitlines: the review's aim was 13 fF with the lines 0.55 um from the vddv straps; the cell's wordline via stack
has to sit between bl and the vss line, 0.21 um from each, so bl can move at most 0.10 um; 0.38 um of the 0.48
reachable gave the least total (the rest of the gap goes to the vss line and the taller pads beside bl;
notes/column-layout-rules.md). The stubs past the last vias (10.1 um below the sense amplifier's input, 1.7 um above
the top dummy) are gone.
