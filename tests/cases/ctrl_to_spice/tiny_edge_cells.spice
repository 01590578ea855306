* A hand-drawn cell in .subckt form, its supply pins named as the subcircuit's supplies; body left out.
.subckt tiny_switch a m vddc vdda vss
.ends
