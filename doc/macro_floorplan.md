# knotrow macro floorplan

The whole macro (cells/knotrow_macro.spice) as drawn and routed blocks placed by one layout script,
layout/knotrow_macro.tcl (`make macro`: build/macro/knotrow_macro.gds and .lef, not committed). Units um; x to the
right, y up; the origin is the macro's lower-left corner. The first floorplan (a full-width gated block under the
core, the switches and the wake part in a top row, the logic switch beside the core) was reviewed before it was
drawn by a reviewer with no part in it; its ten findings and what was done with each are under Review. Signed off by
signoff/knotrow_macro.toml: DRC, LVS, LEF, the locked rows macro_area and macro_sleep_current, and a planted wiring
fault, SIGNOFF PASS in the CI run of a602c1c (doc/results.md, The whole macro).

```
 y  212.5 +-------------------------------------------------------------------------+----------------+ vdd pin
          | top band: the wake switch's nets, one Metal3 track each, vdda's Metal5  | header         | (TopMetal2)
          |-------------------------------------------------------------------------| 39.52 x 33.46  |
          | wake switch 69.0 x 22.85 (vddc) | wake block 33.6 x 18.9 (vdda)         | (vdd in, vddv  |
    183.2 +---------------------------------+----------------------------------+gap+ out)           |
          | core 118.88 x 74.65: decoder | array | buffer row                   |   +----------------+
          |   x = 2.52 .. 121.40; pins on Metal2 along its bottom edge          | 4.9| logic switch   |
          |   vddv: a TopMetal1 bar over its top rail, stacked at five points   |   | 54.6 x 68.6     |
          |   vss: a TopMetal2 bar over its bottom rail, stacked at five points | um | (vddc in, vddl |
          |                                                                     |   |  out); drivers  |
    108.5 +---------------------------------------------------------------------+---+ in its corner --+ vddc pin
          | channel 9.0: Metal2 lines core pin -> block pin, Metal3 or Metal2 jogs; control clamps;     |
     99.5 |   the drivers' nets on Metal3 tracks; vddl on a TopMetal1 bar onto the block's straps         |
          +-----------------------------------------------------------------------------------------------+
          | controller's gated block (vddl), 179.0 x 93.0, x = 1.92 .. 180.92 (make ctrl-layout)       |
          |   top edge: sa_out, controls, addresses under the core's pins; clk, gated_rst_n, iso_n      |
          |   bottom edge: the chip's 27 inputs and 18 outputs at 1.92                                   |
      6.5 +-----------------------------------------------------------------------------------------------+
          | pin channel: 18 output clamps on the output lines; vss TopMetal2 bar 0 .. 2.0 (its pin)     |
      0.0 +-----------------------------------------------------------------------------------------------+
         x=0  (left channel: pd, rst_n)                                        (right channel: clk) 182.92
```

Outline 182.92 x 212.5 um, 38,870 um2 against macro_area's 40,000 (the gated block's 93.0 is the one free height; one
row less, 89.22, also routes, at 0.064 ns of setup slack at slow: notes/ctrl-layout.md).

## Placement

| block | where (lower-left) | why |
|---|---|---|
| gated block | (1.92, 6.50), 179.0 x 93.0 | the controller's cells are two thirds of the macro; a full-width block under the core leaves every core pin a short vertical line and every chip pin one on the bottom edge |
| core | its own origin at (40.92, 136.35): x = 2.52 .. 121.40, y = 108.50 .. 183.15 | its pins are all on its bottom edge (doc/core_floorplan.md), over the block's pins at the same x |
| logic switch | (129.32, 108.50), to x = 180.92 | beside the core; its drain bus (vddl) drops 10 um into the channel's vddl bar |
| domain drivers | in the logic switch's empty lower right corner (its cell x 27.0 .. 40.3, y 1.0 ..), mirrored | their vddl stages (the clock driver and the clear buffer) on the switch's drain bus; clk enters from the right channel; clk_logic and gated_rst_n go down into the channel (review 5) |
| header | (129.32, 178.50), above the logic switch | its vddv reaches the core's top rail through a TopMetal1 bar stacked onto it at five points over the array, and its vdd leaves at its right on a TopMetal2 strap to the top edge (review 1, 6) |
| wake switch | (5.52, 183.75), top left | always on (vddc); pd and rst_n enter at its left end from the left channel |
| wake block | (77.42, 184.85), right of the wake switch | vdda from the wake switch; under the wake switch's height so the top band runs over both (at 24.0 x 24.66 it put 1.1 um on the macro's height) |
| gap | x = 121.40 .. 126.32, the core's height | the long nets on Metal4 lines: wl_keep, clamp, logic_sleep, wake_done, clk_wake, iso_n, vdda, sleep |
| clamps | 18 units abutted on the output lines in the pin channel; wl_en's, saen's, eqb's and wen's units in a band under the core, preb's 2.70 lower (eqb's line is 1.40 away) | each clamp on the wire it holds |

## Wires

| nets | how |
|---|---|
| core to gated block (31) | Metal2 down from the core's pin; where the block's pin is off the core's x, a jog on a track of the channel: on Metal2 alone under 0.42 um (two Via2 cuts would be closer than V2.b), on Metal3 above; the decoder's nine inputs (the core's 0.41 pitch over the block's 0.48) take up to eight tracks in x = 10 .. 17 |
| chip pins (48) | Metal2 from each block pin straight down to the bottom edge; pd and rst_n up the left channel (x = 0.48, 0.96) to the wake switch, clk up the right channel (x = 181.92) to the drivers |
| wake switch's nets | Via3 on its pin, Metal4 up to the top band's track, Metal3 across; the long ones down the gap |
| drivers' nets | clk_logic and gated_rst_n down on Metal5 beside the drivers and left on Metal3 tracks of the channel to the block's pins; wake_done, clk_wake and vdda from their gap lines right on Metal3 tracks and up at the drivers' far side |
| clamp | from the gap onto the control clamps' keep line; down to the pin channel on TopMetal2 over the gated block |
| vss | TopMetal2: the bottom bar (the pin), the left strap, a bar over the core's bottom rail, the top row's bar, the header's strap; TopVia2 onto the block's TopMetal1 straps, stacks onto the core's rail, the switches' and the drivers' vss |
| vddc | the logic switch's Metal3 rail out to a stack right of its switch, a TopMetal2 bar to the right edge (the pin), up and across the core to the wake switch's stack |
| vdd | the header's Metal3 rail out to a stack right of its switch, a TopMetal2 strap to the top edge (the pin) |
| vddl | the logic switch's drain bus on Metal4 4 um wide down into the channel, a stack (12 TopVia1 cuts) onto a TopMetal1 bar over the block's top edge and onto its vddl straps; a Metal4 bar along the bus to the drivers |
| vddv | a TopMetal1 bar from the header's decap plates over the core's top rail, stacked onto it at five points |

Inner nets are labelled in the top cell (vddv, vddl, vdda, sleep, logic_sleep, wl_keep, clamp, iso_n, and the
drivers' nets), so the extraction and a bench's probes keep their names. Bus pins carry the Liberty view's names
(response[3]); make macro writes the LVS schematic with them (build/macro/knotrow_macro_lvs.spice:
cells/knotrow_macro.spice less its estimated wire capacitors, which the layout draws).

## Drawn wire against the schematic's estimates

Magic's extraction of the drawn macro (`signoff extract signoff/knotrow_macro.toml`, capacitance only), each net's
wire in total less what the blocks' own extractions hold (the wake switch's, header's and logic switch's in
signoff/knotrow_power.toml, the clamp units', the decoder's):

| net | drawn top-level wire, fF | cells/knotrow_macro.spice's estimate, fF |
|---|---|---|
| logic_sleep (wake switch to logic switch) | 54 | 3 |
| sleep (wake switch to header) | 32 | 3 |
| clamp (wake switch to 23 clamps and iso_n) | 87 | 12 |
| wl_keep (wake switch to the decoder's keepers) | 56 | 9 |

The macro's function benches (signoff/knotrow.toml) still carry the estimates: on pending as macro_wire_estimates.

## Review

Findings of the floorplan's review (by reading, before drawing), each with what was done:

| # | finding | done |
|---|---|---|
| 1 | vdd and vddc TopMetal2 straps would cross; no vss past x = 70; the header's decap return | vdd leaves the header to the top edge on its own strap, vddc leaves the logic switch to the right edge and reaches the wake switch below the header; vss on TopMetal2 to every block, the header's plate through the top row's bar |
| 2 | clamp had no route to the output clamps; the isolation nets several times their estimates | clamp on TopMetal2 over the gated block; the loads as drawn are in the table above and not yet in the function benches (pending macro_wire_estimates) |
| 3 | the area margin | the gated block 179.0 x 93.0 at 66.7 %, the wake block flattened: 38,870 um2 |
| 4 | vddl_ramp's margin on the routed block's clock | not rerun on the routed netlist (pending macro_wire_estimates) |
| 5 | the drivers' vddl stages far from vddl | the drivers in the logic switch's corner on its drain bus |
| 6 | the header at the vddv rail's end | a TopMetal1 bar along the rail stacked at five points over the array |
| 7 | the switches' landings and cut counts | vddl from the drain bus 4 um wide with 12 TopVia1 cuts; vddc and vdd stacks beside the rails' ends, 3 x 3 um; no substrate-tie strip of its own in the channel |
| 8 | sa_out long inside the gated block | its pins fixed under the core's; the cells' places not constrained or measured |
| 9 | LVS of the flattened macro | the routed controller's netlist (make ctrl-layout) and the schematic less its estimates: LVS passes; no antenna cell in the routed netlist |
| 10 | pins on three edges, supplies only at the top | every signal pin on the bottom edge; vss the full bottom bar, vddc the right edge, vdd the top edge; the LEF obstructs every layer but the pins |

## Edge blocks

layout/knotrow_edge.tcl (`make layout`) draws both from the kit's generators into build/layout/edge/ (.mag and .gds,
pins on metal, labelled as ports), in the power cells' pattern (layout/knotrow_power.tcl). Each cell's origin is its
lower-left corner; sizes are the drawn shapes' bounding box.

| cell | size (um) | pins (layer, where) | wells and rails |
|---|---|---|---|
| knotrow_domain_drivers | 13.20 x 8.59 | left edge, Metal3 0.20 tall, x = 0 .. 0.40: clk (y = 6.80), clk_wake (7.21), wake_done (7.62); right edge, Metal3, x = 12.80 .. 13.20: clk_logic (8.03), gated_rst_n (8.44); Metal4 patches for straps: vdda x = 0 .. 4.60, y = 2.40 .. 5.90; vddl x = 6.00 .. 13.20, y = 2.40 .. 5.90; vss x = 0 .. 13.20, y = 0 .. 1.90 | Metal1 rails: vss y = 0 .. 0.50 the whole width (stacked to Metal4 along it); vdda y = 5.30 .. 5.90, x = 0 .. 4.60; vddl the same y, x = 6.00 .. 13.20. NWells y = 2.30 .. 6.20: vdda x = 0.90 .. 4.40, vddl x = 6.20 .. 12.30, 1.80 apart (NW.b1), each 0.90 inside the outline |
| knotrow_iso_clamp | 1.92 x 2.40 (four 0.48 tracks) | out: Metal2 0.20 wide at x = 0.86 .. 1.06 from the bottom edge to the top edge; keep: Metal1 y = 1.73 .. 2.07, the whole width; vss: Metal1 rail y = 0 .. 0.50, the whole width, over a substrate tie strip (y = 0.10 .. 0.40) | no NWell; the tie's p+ implant reaches 0.03 past each side edge (abutted units share it; a neighbour's n+ at a row's end keeps the kit's implant spacing from it) |
| knotrow_iso_clamp_row18 | 34.56 x 2.40 | 18 units abutted at 1.92: out_0 .. out_17 (unit k's line at x = 1.92 k + 0.96), keep and vss joined by abutment | the test row for the 18 output clamps (schematic tests/cases/iso_clamp/knotrow_iso_clamp_row.spice) |

The drivers: the input and wake inverters on vdda at the left (beside the wake block), the logic clock driver and
the clear buffer on vddl at the right; each inverter one column (NMOS below, PMOS above, one gate, both drains on one
Metal1 strap), the cells/ file's sizes and fingers (the two large drivers in two fingers each, sources outside, the
drain shared). The inner nets clk_nb and clr_b run between the rows on Metal1 and Metal2; the five pin nets on one
Metal3 track each. Port order as cells/knotrow_domain_drivers.spice: clk wake_done clk_wake clk_logic gated_rst_n
vdda vddl vss.

The drivers were first placed in the top row (their pins' sides chosen for it); the floorplan's review moved them
into the logic switch's lower right corner, mirrored left to right, so that their vddl stages sit on the switch's
drain bus and clk_logic and gated_rst_n leave towards the gated block's pins (Placement, below).

The clamps: each unit sits on its line, so the 18 output lines pass at 1.92 through the row in the pin channel and
the five control clamps sit alone on their Metal2 lines in the channel above the gated block; keep (the clamp net)
enters a row or a lone unit on Metal1 at a side edge.

![domain drivers layout](knotrow_domain_drivers_layout.png)

![clamp row, first four units](knotrow_iso_clamp_row_layout.png)

Extracted (`signoff extract`, Magic, capacitance only; each net's total wire capacitance, all couplings summed):

| net | wire in the cell, fF | the schematic's comment |
|---|---|---|
| clk | 1.39 | about 3 fF of gates on the chip's clock |
| clk_nb | 1.98 | the two clock drivers' gates, about 12 fF |
| clk_wake | 2.09 | 5 fF of wire in the net's 20 fF (the rest is the wire to the wake block's 5 flops) |
| clk_logic | 2.99 | 230 fF of CLK pins and wire |
| clr_b | 1.01 | (none given; the second clear inverter's gate, 6 um) |
| gated_rst_n | 2.43 | about 0.4 pF of RESET_B pins and wire |
| wake_done | 2.72 | (none given; one Metal3 track from the left edge to the clear inverter, 8.7 um) |
| clamp unit: out, keep, vss | 0.35, 0.40, 0.63 | (none given); in the row keep 6.53 fF and each out 0.35 to 0.37 fF |

## Not drawn here

Fill and density (the kit's density rules are the chip's), the seal ring and pads (the chip's), a Metal5 decap
plate over the core (design review F10, not built), antenna rules (signoff runs none).

![macro layout](knotrow_macro_layout.png)
