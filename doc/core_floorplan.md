# knotrow core floorplan

The gated core (cells/knotrow_core.spice) as drawn blocks from the kit's device generators, each a layout script in
layout/ (`make layout`). Units um; x to the right, y up; the origin is column 0's bottom-left corner at the strip's
origin (layout/knotrow_column.tcl: row 0's cell spans y = 3.40 to 5.80, the periphery lies below y = 0).

```
 y
 44.2 +--------+--+------------------------------------------------+--+
      | dummy  |  |  top dummy row of every column (wl on vss)     |  |
      | slice  |  |                                                |  |
      |--------|D |                                                |D |
      | row 15 |L |   knotrow_array: 16 x knotrow_column           |R |
      |  ...   |  |   abutted at 3.00 (vddv straps shared at       |  |
      | slices |  |   x = 3c), wl_r on Metal3 straight across      |  |
      | 2.40   |  |                                                |  |
      | pitch  |  |                                                |  |
      | row 0  |  |                                                |  |
  3.4 |--------|  |                                                |  |
      | dummy  |  |  bottom dummy row                              |  |
  0.0 +--------+  +------------------------------------------------+  +
      | predec.|  |  periphery: precharge, write driver, StrongARM |  |
      | wl_en  |  |  (preb, eqb, wen, saen on Metal3 across)       |  |
      | buffer |  |                                                |  |
-24.3 +--------+--+------------------------------------------------+--+
     x=-27    -3   0                                              48  51
```

## Array (knotrow_array)

| item | choice | why |
|---|---|---|
| columns | 16 x knotrow_column at x = 3c, c = 0..15, as drawn (3.00 x 68.48) | the column is signed off alone; abutment shares the vddv strap at x = 3c |
| end dummies | a whole dummy column at x = -3.00..0 and 48.00..51.00 (columns -1 and 16): the column's strip (16 cells and the dummy rows on the array's wordlines) above the column's precharge and write driver, live (written with the checkerboard of a column -1 or 16, its cells fight in every short), and in the sense amplifier's place only its Metal2 lines and the d line | alone the first column's bl lost 0.5 fF against an inner one, which flipped its nominal bit; the neighbour's coupling comes through the cells' Metal1 bitline pads and the periphery, not the Metal2 line (design review F1): a line alone left 3.47 %; with no cells in the dummies the end columns' fights leaned 28 mV each way (notes/array-dummy-columns.md) |
| data | wd and wdb on Metal5 across the periphery, 0.40 wide, a via4 onto each column's Metal4 d line: even columns and column 16 wd, odd ones and column -1 wdb | the 16 sense outputs leave on Metal2 below; Metal5 crosses nothing of the column's (F11) |
| wordlines | Metal3, 0.24 wide, from the decoder's driver through both dummies | 16 columns and the dummies' metal: 28.3 fF of wire a row in the extraction (gates apart; F7) |
| size | 54.00 x 68.48 with the dummies | |

Extracted (`signoff extract signoff/knotrow_array.toml`): column 0's bl - blb -0.105 fF, column 15's -0.094, an inner
column's -0.100; the largest |C(bl) - C(blb)| / C(bl) 0.585 %; blb to the next column's bl 0.468 fF. The dummies add
235 transistors (their cells, dummy rows, precharge and write drivers) to the array's 2,272 (2,507); with their sense
amplifiers too the ends came within 0.001 fF, at 10.6 % more CPU in the hd bench.

## Decoder (knotrow_decoder)

| item | choice | why |
|---|---|---|
| slice | one row: OAI22 (sel), NAND2 (wl_en_v, sel), driver 8/4 um, keeper 0.15/1; 2.40 tall, about 24 wide, x = -27..-3 | the schematic's sizes; the driver's PMOS and NMOS fingered along x (about 0.8 um fingers in a 2.40 slice) |
| pairs | rows 2k and 2k+1 one slice mirrored in y, sharing the vddv rail at the strip's vddv rail height; rows 2k+1 and 2k+2 sharing vss | the strip's own rail pattern: each rail runs straight on from the array |
| output | wl_r on Metal3 at the row's wordline height (3.77 + 2.40r for even r, mirrored for odd), no jog into the array | a jog would add a row-dependent load and skew |
| ends | a dummy slice below row 0 and above row 15 (devices drawn, inputs tied off, output on the dummy row's vss wordline) | rows 0 and 15 see the same neighbours as the others |
| vertical tracks | Metal2 through every slice: 16 predecode lines (pa_lo_b_i, pa_hi_b_j, pb_lo_b_i, pb_hi_b_j), wl_en_v, wl_keep, vddv, vss | each slice taps four predecode lines, wl_en_v and wl_keep |
| wl_en_v spine | Metal2 0.40 wide, fed at its centre (between rows 7 and 8) through a Metal4 strap from the buffer below | fed from one end 0.2 um Metal2 gives 2.1 ps (Elmore) between rows 0 and 15 against 1.7 to 2.2 ps sigma random skew; at the centre about 0.05 ps |
| predecode | the address inverters, 8 NAND2 and 4 NAND3 and the wl_en buffer below row 0's dummy slice, y < 0 | beside the periphery's height, which the array leaves free |
| drivers' PMOS source | a vddv spine in the driver's own column of the slice, joined to the vddv rails | the rail a slower short feed would take (notes/sequence-drive-lever.md); drawn on vddv today |

The decoder_pair_skew row (at most 0.5 ps, no mismatch, 64 pairs) is met only if every slice sees the same wire: the
spine's centre feed and the mirrored pairs carry that.

As drawn (layout/knotrow_decoder.tcl; design review F2 to F4): 35.40 x 64.95 um, x = -38.40 to -3.00, y = -20.60 to
44.35; the slice is 35.4 um wide (one line of gate contacts a 2.40 row), fingers 0.40 / 0.80 um, the wl_en_v spine on
Metal4 2.0 wide fed at its centre by a Metal5 strap from above, Metal4 vddv and vss straps over the NAND2s with the
supply ports at the rows' centre; the dummy slices are metal only.

## Power switches (knotrow_header, knotrow_logic_switch, knotrow_wake_switch)

| block | devices | placement | current |
|---|---|---|---|
| header | PMOS 24/0.3, 12 fingers of 2 um, source and body on vdd; slewed driver (6 devices); decap 2 x 18.26 um MIM on vddv | above the array's top dummy row, vddv taken into every column strap by a Metal4 rail | inrush 1.1 to 2.2 mA (header bench); a read's restore draws its charge from the decap |
| logic switch | PMOS 34/0.3, 17 fingers of 2 um, body on vddc; slewed driver; decap 4 x 25.8 um MIM on vddl | beside the controller (the macro's floorplan) | 0.24 mA mean, 3.6 mA peak (ctrl_smoke) |
| wake switch | the always-on edge: 6/0.3 switch, 0.3/0.13 discharge, detector, the gates of pd and the wake part | beside the logic switch, on vddc | 15 uA |

Each is its own cell, extracted with wire resistance where its current flows, and signed off in
signoff/knotrow_power.toml against vddv_ramp and vddl_ramp, loaded by the circuits they feed.

As drawn (layout/knotrow_power.tcl): header 39.52 x 33.46 um, logic switch 34/0.3 um (32 um missed vddl_ramp at
fs_hot; 48 um met it but stopped gated_outputs at ss_cold; notes/power-switches-drawn.md), wake switch 69.00 x 22.85 um, each decap inside its switch's cell (not over the array, F5), each
NWell 0.90 um or more inside its cell (F6). The core's assembly is below; the macro's, with the header in the right column
above the logic switch, its vddv onto the core's top rail through a TopMetal1 bar, is doc/macro_floorplan.md.

## Core (knotrow_core)

As drawn (layout/knotrow_core.tcl, `make layout`, GDS only: the kit's cells come from its GDS): 118.88 x 74.65 um,
x = -38.40 to 80.48, y = -27.85 to 46.80 (8,874 um2). signoff/knotrow_core.toml: DRC and LVS pass (2,660 devices, 34
ports), 0.86 core-minutes a run for DRC and LVS; its bench core_read (a write and two reads on the whole core's flat
extraction) and a planted layout fault (doc/results.md, The drawn core).

```
 46.8 +---------------- vddv rail, Metal4 2.0 (port at x = 7.5) ---------------+
      | decoder        | array (dummy, 16 columns, dummy)          |vss|vddv   |
      | x -38.4..-3.0  | x -3.0..51.0                              |M2 straps  |
  0.0 |                |                                           |51.6..53.6 |
      | predecode      | periphery    preb eqb wen saen (Metal3) <------ row  |
-13.5 |                |              wd wdb (Metal5)        <---- x 54.6..80.5|
-24.4 +--------------- vss rail, Metal4 0.8 (port at x = 24.5) --+            |
-27.8 +-- pins: decoder inputs, sa_out_0..15 (Metal2), buses (Metal3), control inputs --+
```

| item | where | why |
|---|---|---|
| decoder, array | as drawn, the decoder's right edge on the left dummy's (x = -3.00) | every wordline and strip rail runs straight on (F2, F3 as signed off) |
| buffer row | kit height 3.78, vss rail at y = -13.50, from x = 54.60: sense timer (NAND4 and inverter from the generators, and2_1) 7.40, buf_8 (saen), buf_4 (preb), buf_1 (eqb), buf_1 (wen), buf_2 (wd), inv_2 (wdb), abutted | between the periphery's Metal3 controls above and the Metal5 buses below, so no via stack meets them (F9) |
| controls | each output stacked to a 0.30 Metal4 riser, then Metal3 into the column's line at x = 51.00 (saen from x = 47.90: the dummy column has no sense amplifier) or Metal5 into wd / wdb | the array's lines end at its right edge; the decoder fills the left |
| inputs | a Metal2 drop from each gate to a Metal3 bus under the array (y = -25.20 wl_en, -25.70 saen, -26.20 preb, -26.70 eqb, -27.20 wd), one drop a net on to its pin | wl_en feeds the decoder and the timer, saen, preb and eqb the timer and their buffers (the timer takes them at the core's inputs) |
| pins | Metal2 at the bottom edge: decoder inputs at their verticals, sa_out_c at x = 3c + 0.99, the controls below their buffers; vddv and vss on the Metal4 rails | the controller sits below (the macro's floorplan) |
| vddv | Metal4 rail 2.0 over the top dummy row, two via2 / via3 cuts onto each of the 19 column straps, the decoder's Metal4 strap, the right-hand 0.80 Metal2 strap; that strap takes every vddv rail at the array's right edge and the row's | fed at the top and along the right edge at every rail (F10 in part; no Metal5 sheet) |
| vss | Metal4 rail under the periphery with a stack onto each of the 18 column vss straps, and the right-hand 0.80 strap taking every vss rail | the array's vss rails reach the decoder's through the strip |
| header | not in the core; above the vddv rail, its vdd NWell 1.80 from the array's (y = 44.59, so y >= 46.39) | F6; F5's MIM plate is in the header's cell |

The decoder's four predecode rows' rails stop 0.40 short of its right edge (pa_hi's vddv rail at y = -4.80 touched the
left dummy's write-driver vss rail at the shared edge); the decoder's DRC and LVS passed again, its decoder_pair_skew
was not rerun.

![core layout](knotrow_core_layout.png)

## Wells and ties

| well | net | where |
|---|---|---|
| array and decoder NWell | vddv | the strip's shared NWell, the decoder slices' PMOS rows, continuous with it |
| header NWell | vdd | the header's own, kept apart from vddv's by the kit's spacing for wells of different nets |
| logic switch and wake switch NWell | vddc | their own |
| the controller's gated cells | vddl | the kit cells' rows (the macro's floorplan) |

Substrate ties on every vss rail of the strip (one a cell pair) and of every decoder slice; NWell ties on every vddv
rail; the switches ringed by ties on their own wells' nets.
