# wake_done floats asleep and opens the clamp stack: 8.9 nA more from vddc on the drawn macro

Seen: signoff/knotrow_macro.toml's macro_sleep (the drawn macro's flat extraction, ff_hot, clock stopped) drew
31.32 nA from vddc, against 22.76 nA in signoff/knotrow.toml's sleep bench on the blocks' netlists (CI run of
e59673a); from vdd both 11.49 nA.

How it was found, by hand on copies of the two run folders (ngspice alone, the same seed):
- the vddc current of the drawn macro was 22.58 nA before rst_n's release at 2 ns and 31.2 to 31.6 nA after it; the
  blocks' netlists gave 22.76 nA before and after;
- split by what each vddc device's other terminal is: the wake switch's switch 2.72 nA and the logic switch 15.40 nA,
  both unchanged by rst_n; the 18 small devices on vddc (the wake switch's gates, the logic switch's driver) 4.11 nA
  before and 12.29 nA after;
- the nodes that moved at rst_n's release: rst_b (as it should), the wake switch's clamp stack nodes clamp_1 and
  clamp_2 from 0.02 to 0.41 V, and the wake part's outputs, which float asleep: wake_done from 1 to 105 mV, clk_wake
  to 60 mV, awake to 20 mV (on the blocks' netlists wake_done sat at 12 mV);
- wake_done held at 0 V by a source in a copy of the netlist: 22.39 nA from vddc.

Cause: wake_done is the output of a flop on vdda, which the wake switch holds at 0 V asleep, so nothing drives it; it
settles where the leakage into it balances. It gates clamp_n3 (and wlk_n2) of the always-on wake switch: once rst_n
turns clamp_n2 on, the stack from clamp (held high) to vss is off only in clamp_n1, and a wake_done of 0.1 V leaves
clamp_n3 conducting enough that clamp_n1's leakage is no longer cut by the stack. Where the drawn macro's wake_done
floats higher than the blocks' netlists' is in its extraction (the routed wake block's cells as Magic extracts them,
the drawn wire); not traced further.

Fix, not built: hold the wake part's outputs into the always-on logic low while pd is high, as the gated part's
outputs are clamped: an NMOS 0.15/0.13 from wake_done to vss and one from awake to vss, gates on pd, in the wake
switch (cells/knotrow_wake_switch.spice, layout/knotrow_power.tcl), off before the wake flops drive them at pd's fall.
On pending as wake_done_floating_asleep.
