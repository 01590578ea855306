# The drawn macro awake answers the wrong row at ss, 1.08 V

Seen: the whole drawn macro's flat extraction (`make macro`; Magic, capacitance only: the core, the three switches,
the domain drivers and clamps, the routed controller with its clock tree and buffers, the top-level wire), simulated
awake on the kit's corner models with mismatch sample 1 (gear, reltol 1e-3, klu, a 50 ps step limit). vdd and vddc
from the supply; clk at 200 MHz from a 50 ps edge through a sg13g2_buf_4; every chip input through a sg13g2_buf_2;
each output into a sg13g2_buf_1 and 10 fF. pd falls 2.5 ns before a rising edge, start held high, the 2-row
challenge rows 3 then 8 (chal_rows 20'h00083), chal_bg 0, chal_mode 0. That deck is not one of the benches in
signoff/.
- At ss, 1.08 V, -20 C and at ss, 1.08 V, 85 C valid rises with a response that is not the final row: both writes go
  to row 0, the short to rows 0 and 2 and the read to row 0, so the response is row 0's background. Rows 3 and 8 are
  never addressed.
- At tt, ff_hot, sf_hot, fs_hot, tt at 1.08 V and ff at 1.32 V, -20 C the drawn macro answers rightly.
- The same corner, sample and stimulus on cells/knotrow_macro.spice's top level with every block's schematic and the
  routed controller's netlist, with no wire, answers rightly: the drawn wire makes the difference.
- With the controller's registers saved at ss_cold: vddl runs at about 0.94 V mean while operating, under the routed
  controller's 0.89 mA from vddc, where cells/knotrow_logic_switch.spice is sized for 0.24 mA (the synthesised
  netlist's charge). The row register takes 0x83 at the accepting edge and 0x03 at the next edge, where only the
  state moves; the address register never takes row 3. With the logic switch's width tripled, as a trial (not kept),
  vddl held about 1.03 V mean and rows 3 and 8 were written and shorted, but at the first short's edge the row
  register took another value and the read went to row 9.
- Against the Liberty view on the drawn macro at the 1.08 V corners: clock to valid and clock to ready are longer
  than the slow view's, valid comes less than the SDC's 1.5 ns before the next rising edge, and pd 2.5 ns before a
  rising edge (more than the slow view's recovery) gives sleep at the third rising edge, not the second.

Why the benches in signoff/ passed: they run the blocks' extractions under the schematic top level with the
controller as logic (d_cosim) or its synthesised netlist, never the drawn macro awake; the flow and the Liberty view
time the routed block with its cells at the kit's corner libraries at the full supply.

Cause, as far as traced: registers that should hold take new values at edges where their enables change, as a race
of the routed block's clock against its own data would; the drop of vddl across the logic switch, which was sized for
the synthesised controller and not for the routed block with its added buffers and clock tree, makes it worse and is
not the whole cause (the wider switch still failed). No path has been named yet.

Fix, not built: size the logic switch on the routed controller's clocked current (design review M4); time the routed
block's hold and clock-to-output paths at the supply vddl reaches on the drawn macro, not only at the full supply;
and a bench of the drawn macro awake at the corners, so that the sign-off simulates what is drawn. On pending as
macro_wire_estimates.
