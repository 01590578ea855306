# The whole macro's layout (layout/knotrow_macro.tcl, make macro)

What went wrong while assembling the macro, each seen in a run of `make macro` and
`signoff run signoff/knotrow_macro.toml --only drc,lvs`.

## Magic's box command hidden by the script's own

Seen: 'wrong # args: should be "box x1 y1 x2 y2"' from the first procedure that read a label.
Cause: inside namespace km a proc named km::box shadowed Magic's box, and `::box` is not Magic's either (its commands
live in namespace magic).
Fix: the script's proc is km::setbox; Magic's is called as magic::box.

## Eight jog tracks for the decoder's nine inputs

Seen: 'the channel needs 8 jog tracks, 3 fit'.
Cause: the decoder's inputs sit at the core's 0.41 um pitch and the gated block's pins on its 0.48 um tracks, so each
input's core-side line comes within a line pitch of a neighbour's block-side line; each such pair must take different
tracks in one order, a chain of up to eight.
Fix: up to eight tracks, in x = 10 .. 17 where nothing else crosses the channel; every other net takes one.

## Short jogs broke M2.b and V2.b

Seen: M2.b and V2.b at the sense outputs' jogs (the core's pin 0.15 to 0.21 um from the block's).
Cause: a jog's two Via2 cuts and their Metal2 pads stood closer than 0.22 um.
Fix: a jog under 0.42 um is drawn on Metal2 alone, as wide as the pads; the Metal3 jog and its vias only above that.

## Via arrays in the supply stacks (V1.b1 to V4.b1)

Seen: 120 to 500 V*.b1 errors at every supply stack.
Cause: the stacks' cut arrays at a 0.42 um pitch; the kit wants 0.29 um between cuts in arrays of more than 3 x 3.
Fix: arrays at a 0.50 um pitch.

## TopVia1 and TopVia2 never reached the GDS

Seen: LVS: the header's vdd, the switches' vddc and every block's vss apart from their TopMetal2 pins; KLayout found no
TopVia2 shape in the macro's GDS at all.
Cause: the script painted each TopVia cut at its own size (0.42 and 0.90 um). Magic writes a contact area as cuts on
its own grid, 0.10 um (TopVia1) and 0.50 um (TopVia2) inside the area, so an area of one cut's size holds none.
Fix: TopVia1 and TopVia2 painted as contact areas: 0.35 um inside the plate for TopVia1 (its cuts then keep TV1.d's
0.42 um of TopMetal1), the whole plate for TopVia2.

## Labels read on the wrong layer

Seen: vdda's landing on the domain drivers fell beside their Metal4 patch (M4.d, M5.c1), and the drivers' vss stack
landed on their wake_done and clk_wake lines: LVS found wake_done on vss.
Cause: findlabel returns the first label of a name, here the Metal1 rail's; and the vss stack was placed from the vss
label's box, which after the cell's mirror lies at its right end, where those lines rise.
Fix: km::label_box takes the layer (the drivers' vdda, vddl and vss on Metal4); the vss stack sits at the drivers'
left end.

## Two pins' lines at one x

Seen: LVS: clk_wake and wake_done one net.
Cause: the wake block's clk and wake_done pins are both on its right edge; each line rose 0.60 um outside it.
Fix: a side pin's line rises at its own offset (0.60 or 1.20 um).

## The clamp's stack on selftest's line

Seen: LVS: selftest carried the 18 output clamps' gates.
Cause: the pin channel's stack for the clamp net was placed for 26 chip inputs; there are 27, so the last input line
(selftest) ran through it.
Fix: the stacks are placed from the last input line found at the block's bottom edge.

## gated_rst_n on vddc

Seen: LVS: gated_rst_n on vddc.
Cause: its Metal5 line down from the drivers ran along the edge of the logic switch's vddc stack.
Fix: the drivers' two Metal5 lines 0.5 and 1.1 um left of them, 0.4 um or more from the stack.

## A clamp's source on the substrate only

Seen: LVS: 'the device at (21.3, 106.6) reaches the rest of its net only through the well or substrate'.
Cause: the control clamps' vss line started right of wl_en's clamp.
Fix: the line runs from the first clamp.
