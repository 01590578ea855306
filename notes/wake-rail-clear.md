# The wake part's rail and the release of its clear

The wake part (5 flops) runs on vdda, behind a switch on pd. Its clear (wake_clr_n) releases once vdda passes the
detector's trip; the synchroniser then counts two rising edges. For the wake-up to keep its cycle (sleep at the 2nd
rising edge after pd falls, as the logic views and the benches' plans have it), the clear must release, with the
flops' recovery time, before the rising edge half a cycle after pd (the benches place pd 2.5 ns before an edge).

Runs: benches/gated_outputs.sp's netlist in a scratch deck with the wake switch's nodes saved, ss_cold and ff_hot.

| wake switch, decap, detector | pd to clear (ss_cold) | pd to clear (ff_hot) | first edge counted |
|---|---|---|---|
| 4/0.3 um, 1 pF, 3 x 0.15 um NMOS against 0.6 um | 5.5 ns (vdda at 90 % 7 ns after pd) | - | two edges late at ss_cold |
| 6/0.3 um, 0.3 pF, the same detector (trip near 75 %) | 1.9 ns | 1.2 ns | one edge late at ss_cold (recovery) |
| 6/0.3 um, 0.1 pF, 2 x 0.6 um NMOS (trip near half), NOR3 at 1.2 um | 1.3 ns | 0.7 ns | on time |

Causes: the wake switch's on resistance at ss_cold (about 2 kohm at 6 um) into a decap sized for a clear buffer that
no longer draws from vdda; a detector tripping at three quarters of the supply; a NOR3 pull-up of 0.6 um into five
RESET_B pins (5.1 fF each). Fix as the last row; the detector's latch (a PMOS on wake_clr_n in its pull-up) keeps the
clear released through vdda's dips at the clock edges (down to 0.98 V at ss_cold and 1.12 V at ff_hot with 0.1 pF).
make rail-ramps prints pd_to_clear_ns at every corner (rows of benches/evidence/knotrow_evidence.toml).

The gated part's clear drives 72 RESET_B pins, about 0.4 pF: buffered in the wake part it would take that charge
from vdda at wake_done, and synthesis folds a buffer written in the gated part's RTL into the wire. It is now
hand-drawn on vddl (cells/knotrow_domain_drivers.spice): vdda is up within about 1 ns of pd, vddl ramps for 7 to 14 ns,
so the clear is driven low while the gated flops power up.
