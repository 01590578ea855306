# The planted bitcell fault no longer moved a figure once the column was drawn

Seen: tests/faults/bitcell_pullup_logic_width.patch changed only cells/knotrow_bitcell.spice. With the column drawn,
every bench simulates the column's extraction, which the patch does not touch, so pair_resolves would have passed
under the fault; and the patched schematic no longer matched the drawing.
Fix: the patch changes the schematic and the layout alike (pull-ups 0.45/0.13 um in both, the wider PMOS row moved
0.05 um up off the cross-coupling pad so that the extraction holds no stray device) and the fault's build redraws
the column (`make layout`). LVS of the patched column matches (142 devices); pair_resolves at tt, 2 samples, gave
pair_unequal 1 in both and a margin of 0.012 and 0.017 ns (run by hand in a patched copy before the dummy rows).
