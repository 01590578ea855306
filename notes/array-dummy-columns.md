# The array's end columns: from a line to a dummy column without a sense amplifier

Seen: abutted with nothing at its ends, the array's first column had bl 0.51 fF under an inner column's and the last
column's blb as much (3.6 % against array_bitline_balance's 1 %); a Metal2 line tied to vddv at each end, the first
floorplan's dummy, left 3.47 % (design review F1, the reviewer's scratch extractions).
Cause: an inner bl's 0.468 fF to its neighbour's blb crosses the vddv strap through the cells' Metal1 bitline pads and
the periphery's shapes, not through the Metal2 line, which the strap shields.
Fix: a whole dummy column at each end (layout/knotrow_array.tcl). Drawn first with the column's periphery whole (68
transistors for the two): the ends within 0.001 fF of an inner column, but the hd bench's simulation took 10.6 % more
CPU than on the columns extracted one by one (side by side, 2 seeds at tt), past the 10 % a drawn block may add: the
dummies' sense amplifiers fired at every read. Kept: the precharge and write driver live, the sense amplifier's
Metal2 lines only (18 transistors): the ends within 0.006 fF, the largest imbalance 0.585 %.
