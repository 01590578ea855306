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

## Not drawn here

Fill and density (the kit's density rules are the chip's), the seal ring and pads (the chip's), a Metal5 decap
plate over the core (F10, not built).
