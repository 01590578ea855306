# The drawn decoder in the macro's benches: the NAND2 stacks' narrow fingers stopped memtest at ss_cold

Seen: with the drawn decoder's extraction (fingers merged, notes/decoder-fingers-merged.md) in signoff/knotrow.toml,
memtest stopped at ss_cold on 'timestep too small' in all three runs (nominal at 32.2 ns, samples 1 and 2 at 21.6 ns;
`signoff sim ... memtest --corner ss_cold --samples 2`), each 1.5 to 3.7 ns after an address edge while the select
lines and the NAND2 stacks settle. The node named ("xdrv_sleep.net1", a buffer's inner node that holds still) is only
the first node of the matrix: every node failed the convergence test. The last accepted point is an ordinary one
(no node beyond -0.14 or 1.2 V); a 5 ps step from it converges, the 0.3 ns step ngspice tried next did not, and no
step after that, down to 6e-22 s.

Runs by hand on the failing run folders (samples 1 and 2, to 60 or 100 ns, one change each; "ran" = no stop):
- the decoder's capacitors removed: ran; its couplings between signal nets removed: ran; the couplings moved to
  ground: sample 1 ran, sample 2 stopped at 31.8 ns; couplings halved: stopped at 52 ns. The couplings are large (an
  address complement lane between two address lanes: 6.2 of its 7.9 fF; adjacent predecode tracks 13.6 fF of 40.7 fF)
  and kick the complement lanes 0.38 V past the rails when all four addresses switch, but they only move the stop.
- the schematic's devices with the extraction's capacitors: ran (both samples, 100 ns).
- the extraction's devices with ng = 1 (each device one finger of its total width): ran, both samples and nominal
  to 510 ns, 373 to 394 s a run (the schematic's decoder 402 to 470 s, beside other runs).
- the schematic's devices with the drawn finger counts (ng = 10, 4, 16): stopped (22.1, 161.6, 161.6 ns); the
  extraction's devices with the kit's own junction formulas (ad, as, pd, ps left out): stopped (21.6, 141.8 ns).
- ng = 1 on one group of devices at a time: the drivers (32), the predecode and wl_en buffer (4) or the NAND2 PMOS
  (32): stopped at 21.6 ns; the NAND2 NMOS (32: both devices of each row's pull-down stack, 10 fingers of 0.4 um):
  ran; the stack's wl_en_v device or its sel device alone: stopped.
- a 50 ps step limit 0 to 2.5 ns after each address edge: two of three runs ran through (550 to 565 s), sample 2
  stopped at 163.8 ns; 25 ps: ran (690 to 700 s, half as long again).

Cause: the NAND2 pull-down stack drawn as ten 0.4 um fingers, in PSP at ss and -20 C, as its inner node nand_s is
charged and discharged at an address change with wl_en low. Not found further inside the model.

Fix: the macro's benches simulate the decoder's extraction with each row's pull-down stack (the devices on nand_s_*)
written as one finger of its total width (scripts/merge_fingers.py --one-finger nand_s_, `make layout` writes
build/layout/knotrow_decoder_macro.spice); every other device keeps its fingers, every capacitor and junction is the
extraction's. The decoder's own configuration (signoff/knotrow_decoder.toml) simulates all fingers.

What the approximation costs (scratch deck by hand: one row selected, wl_en through the pin buffer, the header, a row
load as benches/decoder_pair_skew.sp's): one 4 um finger conducts 25 % more than ten of 0.4 um at ss_cold (1.071
against 0.857 mA at 1.08 V), 2 % for the 8 um PMOS. wl_en to the wordline's half-supply crossing at ss_cold: rise 313.6
ps against 318.2 with the fingers, fall 351.9 against 334.8 ps; at tt rise 192.5 against 192.8, fall 211.7 against
202.2 ps. So the macro's benches see the wordline rise up to 5 ps early and fall up to 17 ps late; the skew between
two rows, which every row shares, is the decoder configuration's. The schematic these benches simulated before
(wide single-finger devices, no wires) gave 354.2 and 398.8 ps at ss_cold.

## Then memtest stopped at fs_hot

Seen: in the CI run of 800e0ff (the stacks one finger, the rest as drawn) memtest stopped at fs_hot on 'timestep too
small' at 271.2 ns, 1.1 ns after an address edge; the other four corners and every other bench of the macro ran
through. By hand on that run's folder, to 300 ns, one change each: every decoder device one finger, stopped at the
same point; the decoder's capacitors removed, or its couplings moved to ground, ran; reltol 5e-4, trtol 7 or a 50 ps
step limit for 2.5 ns after each address edge ran. Over the whole deck at all five corners: trtol 7 stopped sf_hot at
261.6 ns, the couplings to ground stopped sf_hot at 331.2 ns, and the 50 ps windows ran all five (592 to 630 s a run
beside other runs, against 412 to 449 s in CI).
Cause: the decoder's couplings between its own signal nets (the predecode tracks and address lanes,
notes/decoder-select-settling.md) with the step free to grow to 0.5 ns while the select lines settle; which corner
stops moves with any change of the solver's path.
Fix: benches/make_memtest.py bounds memtest's step to 50 ps from each address edge to 2.5 ns after it
(benches/step_window.va), about 1.4 times the deck's time. The layout's couplings are the lasting fix (pending,
decoder_select_settling).
