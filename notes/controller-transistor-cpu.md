# Full macro with the transistor-level controller: 11.6 s of CPU per simulated ns

Seen: the wake-up deck with knotrow_macro (controller as 490 kit cells, 5,004 MOS; 7,700 MOS in all) covered
40 ns in 464 s at tt with reltol 1e-3, and the whole wake-up deck did not finish in 30 minutes; benches/ctrl_smoke.sp
alone took 11.0 s/ns.
Cause: the controller is two thirds of the devices, and its clocking sets a short time step for the whole circuit.
Fix: the full-macro benches use knotrow_macro_mixed, whose controller is the same synthesised netlist run in Icarus
through d_cosim, behind kit-cell pins; knotrow_macro (all transistors) serves the sleep bench and the controller's leakage.
