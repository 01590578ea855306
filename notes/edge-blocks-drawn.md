# The macro's edge blocks drawn: domain drivers and isolation clamps

layout/knotrow_edge.tcl draws knotrow_domain_drivers (13.20 x 8.59 um), the clamp unit knotrow_iso_clamp (1.92 x 2.40
um) and a test row of 18 abutted units, knotrow_iso_clamp_row18 (`make layout`, build/layout/edge/; sizes and pins in
doc/macro_floorplan.md, Edge blocks as drawn). No signoff/ configuration lists them yet: they were checked by hand
with a configuration of kind analog on the three cells, not committed (the drivers against
cells/knotrow_domain_drivers.spice, the unit and the row against tests/cases/iso_clamp/knotrow_iso_clamp_row.spice).

## Runs (by hand)

- `signoff run --only drc,lvs`: DRC (the kit's KLayout deck) and LVS pass for all three: the drivers 10 devices (14
  fingers) and 8 ports, the unit 1 device and 3 ports, the row 18 devices and 20 ports; about 6 s.
- The whole `signoff run` with a deck on the two cells' extractions at the macro's five corners (the drivers into the
  loads below; one unit with keep at the supply and out held at 0.1 V, and one with keep at 0 and out at the supply):
  SIGNOFF PASS in 6 s, the bounds the deck's own (10-90 % edges on clk_logic under 0.8 ns, on clk_wake under 0.5 ns,
  wake_done to gated_rst_n under 1.5 ns, the clamp under 30 kohm on and 1 nA off). The clamp unit on, kohm at 0.1 V:
  3.33 tt, 4.62 ss_cold, 3.23 ff_hot, 4.77 sf_hot, 4.20 fs_hot (cells/knotrow_iso_clamps.spice's comment gives about 20
  at ss_cold); off with its net high, nA: 0.0034 tt, 0.53 ff_hot, 0.17 fs_hot, 0.014 sf_hot (awake only: asleep the
  clamp is on and its net at 0 V). Areas 113.39 um2 (the drivers) and 4.752 um2 (the unit, with its tie implant's
  0.03 past each side).
- `signoff extract`: the wire loads in doc/macro_floorplan.md; the drivers' wire is 14.95 fF in all (each capacitor
  once), the unit's 0.69 fF, the row's 10.92 fF.
- A transient deck on the drivers alone (not in benches/; clk a 4 ns pulse with 50 ps edges, wake_done a 50 ps step,
  loads 15 fF on clk_wake, 230 fF on clk_logic, 400 fF on gated_rst_n), the schematic against the extraction, ps:

| corner | view | clk to clk_logic rise / fall | clk_logic 10-90 % rise / fall | clk to clk_wake rise | clk_wake 10-90 % rise | wake_done to gated_rst_n | gated_rst_n 10-90 % |
|---|---|---|---|---|---|---|---|
| tt | schematic | 262.6 / 269.9 | 401.2 / 368.3 | 158.3 | 178.2 | 429.9 | 691.7 |
| tt | extracted | 260.0 / 265.7 | 404.0 / 371.3 | 162.8 | 198.4 | 420.8 | 693.3 |
| ss_cold | schematic | 396.7 / 412.2 | 582.3 / 550.0 | 241.7 | 263.3 | 655.6 | 1004.9 |
| ss_cold | extracted | 394.8 / 408.4 | 586.6 / 554.4 | 250.7 | 293.6 | 644.2 | 1007.5 |
| ff_hot | schematic | 190.4 / 202.8 | 290.7 / 300.6 | 116.4 | 129.4 | 309.5 | 500.8 |
| ff_hot | extracted | 187.4 / 199.1 | 292.4 / 303.1 | 118.3 | 143.4 | 301.0 | 501.2 |

The cell's wire moves the large drivers' edges by under 1 % (their loads are 100 times its wire) and slows clk_wake's
rise by 11 to 12 % (2.1 fF of wire on a 0.6/0.3 inverter's 15 fF). The schematic's comment gives clk_logic 'edges
near 0.2 ns at tt'; its 10-90 % edge into 230 fF is 0.40 ns on both views, its delay from clk 0.26 ns. Not run: the
macro's benches with these extractions, mismatch, this comparison at sf_hot and fs_hot.

## clk_nb on a channel track loaded the input inverter with 3.7 fF of wire

Seen: the first drivers put clk_nb and clr_b on Metal3 tracks like the pin nets (seven tracks, 9.41 um tall): clk_nb
had 3.65 fF of wire (three stubs of 4.6 um and a 4.5 um track) against its 12 fF of gates, and clk_wake rose 180.0 ps
after clk at tt against 158.3 on the schematic (+14 %), 278.8 against 241.7 at ss_cold.
Cause: every stub climbed from the gate band at y = 2.20 past the PMOS row to the channel, and the three Metal3 tracks
of clk_nb, clk and clk_wake ran side by side.
Fix: clk_nb on Metal1 from the input inverter's drain to the wake inverter's gate and on Metal2 across the well gap to
the logic driver's gate, all in the band between the rows, the wake inverter's output stub moved up onto its PMOS
half to clear it; clr_b on Metal1 between the clear inverters. clk_nb 1.98 fF, clr_b 1.01 fF (2.50 before), five
tracks, the cell 8.59 um tall; clk_wake 162.8 ps at tt and 250.7 at ss_cold.

## The Metal2 bar under the wake inverter ended at its Via1 cuts

Seen: with that bar, the kit's deck gave two M2.c1 errors (Metal2 endcap over Via1) at (2.895, 2.20) and (6.54, 2.20),
Magic's own check 8.
Cause: the horizontal bar was 0.20 tall and stopped 0.10 past each cut's centre, so no side of the cut had the 0.05
endcap.
Fix: the bar runs 0.15 past each end cut's centre.

## The large drivers' outputs on one cut a level

Seen: at 200 MHz clk_logic carries about 0.28 mA rms through its output (0.28 pC an edge into 230 fF in about 0.4 ns,
both edges), near the 0.4 mA a cut the power cells take (design review F10), with one Via1 and one Via2 on it.
Cause: the stub pattern draws one cut a level.
Fix: clk_logic and gated_rst_n get a second Via1 up the drain strap and a second Via2 along the track.

## A generator cell made twice

Seen: the first script made the two-finger devices twice, the second time while the drivers' cell was being drawn
(the kit's generator disturbs the edit cell while it makes one).
Cause: the cache key held the finger width as 2 (integer division before the cell was loaded) and as 2.0 in the
inverter's procedure.
Fix: both compute it as a double; each device is made once, before the cell is loaded.
