# The timed model's per-cell strengths: what failed on the way, and the fix

The model (model/knotrow_macro_model.sv) decides each column of a short from its two cells' strengths, in the draw
of the transistor run it is compared with. Runs: tt, sample 1, the extracted column, by hand with the CI run of
5638b52's netlist and header (build/scratch), one thread.

1. A direct-current sweep of the whole header and core (benches/macro_block.inc): every bitline held at the supply
   by a 0 V probe, the array set by 1 S sources at the first point and released after, the row under test swept
   -1 to 15. Each point fell back to gmin stepping; after 14 minutes of CPU the first sweep had not finished.
   Cause: each point changes which wordline is high over 2,600 PSP devices, and the solver started afresh.
2. The same as a transient (the array set at the operating point, one wordline pulse a row, probed 0.9 ns into it):
   258 s for one of the two data polarities (1,287 points, 231 rejected, 4.7 iterations a point), so about 9
   minutes a run with both: as much as the transistor wake-up itself. Not kept.
3. Kept: no analysis of the array at all. The ramp deck, which expands the same header and core, prints each cell
   device's drawn delvto, factuo, w and l (4,096 lines a polarity of nothing; ngspice answers them from the parsed
   circuit), and benches/model_cell.sp simulates one nominal cell at the corner: its read current and the bitline
   level at which a cell holding 1 flips, and their sensitivities to each device's threshold (a source in series
   with its gate) and beta (its m). 12 s a run.
4. The flip level's first sweep swept all nine copies together: every copy flipped at the same point (the first
   fold made ngspice solve afresh, which flipped the others). Fixed: one sweep a copy. The sweep's 0.1 % steps
   quantise the flip level to 1.2 mV, so the steps of threshold and beta are 30 mV and 15 %.

The rule (the model's function fight): cell x holds q = 0 and y q = 1; x's low side draws bl down and drags y's high
node, which flips at bl = fq[y]; y does the same on blb to x. The one whose high node is reached first loses.

Agreement with the transistors' response on the wake-up challenge (3, 8), background 0, tt:

| rule | sample 1 | sample 2 |
|---|---|---|
| read currents alone (bl or blb falls first) | 12 of 16 bits | not run |
| read currents and flip levels (kept) | 14 of 16 | 12 of 16 |

Both are short of the 95 % aim (signoff/pending, model_bits_agree). Left out of the rule: the column's own offsets
(precharge, equaliser, write driver and sense input loads on bl against blb), the bitlines' capacitances, and any
cell device's effect beyond first order.

Also tried: the ramp deck with a 0.5 ns step limit in place of 100 ps (76 s against 113 s): the transient stopped
at its first write and every later measure failed. The ramp deck keeps 100 ps.

Later, by a fit on the hd bench's 4,096 fights (notes/bit-agreement-fit.md, CI run of 6c93875, 16 seeds at tt): the
rule's gap is mostly its ln beta, which moves each device's drawn w and l through the beta sensitivity; w and l fitted
apart from factuo take a linear rule from 88 to 96.3 % held-out, and the model's own rule with w and l left out
scores 90.5 %. A common offset and the wordline skew add about 2 % more; no per-column or per-row term shows.

Then the rule itself was replaced (notes/model-pair-balance.md): the fight is the shorted pair's balance, each cell
device's threshold, factuo, w and l weighed by the pair's sensitivities from benches/model_pair.sp at the corner; the
race, its read currents and flip levels are gone from the model (benches/model_cell.sp stays for scripts/fit_bits.py).
