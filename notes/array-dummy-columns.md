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

Then, on the macro's benches (the array's flat extraction): the dummies' bitlines held no cell, so in a short nothing
pulled the line beside column 0's bl or column 15's blb, while an inner column's two neighbours each pull one line
with one cell (a short from the background fights in every column) and cancel. The timed model's neighbour term
(notes/model-neighbour-term.md) puts that at N[1] = 27.9 mV at tt against a fight's spread of about 100 mV: column 0
leans to 1 and column 15 to 0 in every instance, a bias every chip shares (the wakeup bench's misses sat in those
two columns). Fix: each dummy column is now the column's own strip, its 16 cells and dummy rows on the array's
wordlines, over its precharge and write driver: written with the checkerboard a column -1 or 16 would hold, its cells
fight in every short and pull its lines as an inner neighbour does. 217 transistors more (2,507 in the array), each
wordline 36 access gates against 32 and 30.88 fF of wire (the decoder's and gated_outputs' row loads follow); the
bitlines' capacitances as before (array_bitline_balance 0.583 %).
