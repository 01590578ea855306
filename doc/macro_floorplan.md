# knotrow macro floorplan

The whole macro (cells/knotrow_macro.spice) as drawn blocks placed by one layout script, layout/knotrow_macro.tcl
(`make macro`, build/macro/). Units um; x to the right, y up; the origin is the macro's lower-left corner. Block
sizes are as drawn today (doc/core_floorplan.md, notes/power-switches-drawn.md); the controller's gated block is laid
out by `make ctrl-layout` to the outline given here.

```
 y
 ~215 +--------------------------------------------------------------------------------+
      | wake switch 69.0 x 22.85 | header 39.52 x 33.46 | wake block | domain   |          |
      | (vddc; pd, rst_n at left)| (vdd in, vddv out    | (vdda)     | drivers  |          |
      |                          |  down to the core)   |            | (vdda,   |          |
      |                          |                      |            |  vddl)   |          |
 ~181 +--------------------------+-----+----------------+------------+----------+---+------+
      |                                                                | gap  | logic       |
      | core 118.88 x 74.65 (decoder | array | buffer row)             | 4.9  | switch      |
      |   x = 0.60 .. 119.48                                           | um:  | 54.6 x 68.6 |
      |   pins on Metal2 along its bottom edge                         | long | (vddc in,   |
      |                                                                | nets | vddl out)   |
 ~106 +----------------------------------------------------------------+------+-------------+
      | channel 7.0: Metal2/3 jogs core pin -> block pin; 5 control clamps; wl_keep, clamp    |
  ~99 +--------------------------------------------------------------------------------------+
      | controller's gated block (vddl), 179.0 wide, about 93 tall (make ctrl-layout)       |
      |   top edge: sa_out_*, controls, addresses under the core's pins; clk, gated_rst_n,    |
      |   iso_n at its right end; bottom edge: the chip's inputs and outputs                 |
  6.0 +--------------------------------------------------------------------------------------+
      | pin channel 6.0: output clamps (18 units) on the output lines; pins at y = 0        |
  0.0 +--------------------------------------------------------------------------------------+
     x=0                                                                                 179.0
```

## Blocks

| block | where | why |
|---|---|---|
| core | x = 0.60 .. 119.48 (its own x + 39.00), bottom edge at y = 6.0 + H + 7.0 (H the gated block's height) | its pins are all on its bottom edge (doc/core_floorplan.md), so the block that drives and reads them sits under it |
| gated block | x = 0 .. 179.0, y = 6.0 .. 6.0 + H, H about 93 (60 to 70 % of its core area in cells: 8,394 um2 of the netlist and about 900 of the flow's buffers); as laid out, H = 93.0, 23 rows, 66.7 % (9,939 um2 with 106 buffers), its pins on Metal2 on the 0.48 um tracks nearest the core's pins and at the chip pins' x (Wires, below; flow/blocks/knotrow_ctrl_gated_pins.tcl, build/ctrl_layout/knotrow_ctrl_gated_pins.txt) | the controller's cells are two thirds of the macro; a full-width block below the core leaves every core pin a short vertical wire and every chip pin one on the bottom edge |
| logic switch | bbox x = 124.40 .. 179.00, its bottom at the core's bottom | its vddl (Metal4, near its bottom) goes straight down into the gated block's vddl straps; its 3.6 mA peak travels about 10 um |
| header | above the core's vddv rail (the core's Metal4 rail at its top), x = 71.0 .. 110.5 | its vddv output lands on the rail that feeds every column strap (doc/core_floorplan.md, vddv); its NWell (vdd) 1.80 or more from the array's |
| wake switch | top row, x = 0.60 .. 69.60 | always on (vddc); pd and rst_n enter at its left end, next to their pins on the left edge |
| wake block | top row, right of the header; 24.0 x 24.66 as laid out, its four pins on Metal3 at its left and right edges (build/ctrl_layout/knotrow_ctrl_wake_pins.txt) | vdda from the wake switch, a short line; its 6 cells |
| domain drivers | top row, right of the wake block | clk enters there from its pin; clk_wake and wake_done stay in the top row; clk_logic and gated_rst_n go down the gap |
| gap | x = 119.48 .. 124.40, the core's height | the long nets between the top row and the gated block on Metal3 to Metal5 lines: logic_sleep, iso_n, clamp, wl_keep, clk_logic, gated_rst_n and the drivers' vddl |
| iso clamps | one unit cell a clamp (NMOS 0.15/0.13, the net's Metal2 line straight through it, keep and vss across): 18 units abutted on the output lines in the pin channel, 5 on the control lines in the channel above the block | each clamp sits on the wire it holds, so the output lines stay straight to their pins |

## Wires

| nets | how | why |
|---|---|---|
| core to gated block (sa_out_0..15, preb, eqb, wen, wd, saen, wl_en, addr_a_*, addr_b_*, en_b) | Metal2 down from the core's pin, a Metal3 jog on a track of the channel where the core's x is off the block's Metal2 track, Metal2 down to the block's pin | the core's pins sit at its own pitches (sa_out at 3.00), the block's on the 0.48 tracks; jogs under 0.5 um keep every line within a few fF and the 16 sa_out alike |
| chip pins | Metal2 from each block pin straight down to the macro's bottom edge, the pins there on the same x: inputs, then outputs, each group at 1.92 (four tracks) | one edge for the chip's signals; the output clamps need the pitch |
| pd, rst_n | pins on the left edge at the wake switch's height | their gates are at its left end |
| clk | pin on the top edge above the domain drivers | one short wire to the input inverter, as the schematic's 3 fF |
| supplies | TopMetal2 straps: vss along the left edge and across the bottom and the core's vss rail, vdd over the header, vddc over the wake switch and down the right edge to the logic switch; vddl a TopMetal2 bar over the gated block's top onto its TopMetal1 straps and the logic switch's output; vdda a Metal4 line from the wake switch to the wake block's straps and the drivers | the blocks route on Metal2 to Metal5 and strap on TopMetal1, so TopMetal2 crosses all of them; each macro supply pin is a TopMetal2 strap at the top edge |

## Sizes

Width 179.0. Height 6.0 + H + 7.0 + 74.65 + 34.0 (the header row): with H = 93, 214.7, so 38,430 um2 against
macro_area's 40,000. H above about 101 misses the row: the gated block's height is the floorplan's one free
figure, set by its utilisation.

## Edge blocks as drawn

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

In the top row the drivers' left edge meets the wake block, so clk_wake and wake_done leave at their side and clk at
the same edge (the macro's clk pin above, a drop to y = 6.80); clk_logic and gated_rst_n leave at the right edge,
where the gap's vertical lines (x = 119.48 .. 124.40) take them down. vdda's Metal4 patch sits at the left end, on
the Metal4 line from the wake switch.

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
plate over the core (F10, not built).
