# The drawn decoder's extraction: three times the devices, and memtest stopped at ss_cold

Seen: Magic extracts every finger of a device as a device of its own: the drawn decoder (layout/knotrow_decoder.tcl,
its drivers and NAND2s in fingers of 0.4 and 0.8 um) came out as 1,040 devices for the schematic's 332, which every
bench of the macro would have carried beside the array's 2,290 (device evaluation is 90 % of their CPU). With that
extraction in the macro's configuration, memtest stopped at ss_cold on 'timestep too small' in every run ("trouble with
node xdrv_sleep.net1", 21.6 to 82 ns in) and the wake-up's shorts deck at ss_cold sample 1 (node xi0.xdec.sel_12).
Cause of the first: the extraction's parallel fingers. Of the second: not found; the decoder's extraction is the one
change that makes it (its schematic with every other block drawn ran through).
Fix: scripts/merge_fingers.py writes the extraction with each device's parallel fingers as one device of that many
fingers (w the sum, ng the count, so the kit's model still sees each finger's own width; junction areas summed on each
net); `make layout` writes it from `signoff extract` (layout/knotrow_decoder_extract.toml, no sign-off) and the
decoder's configuration simulates it as its cell's extracted netlist, which signoff matches against the schematic:
332 devices, decoder_pair_skew 0.1713 ps at tt as with every finger apart, 2.2 core-minutes at tt against 4.3. Merged,
memtest still stopped at ss_cold (both samples, 21.6 ns); the cause was the NAND2 stacks' narrow fingers, and the
macro's benches simulate the extraction with those stacks as one finger each (notes/decoder-narrow-fingers.md). Tried on memtest with the fingers apart, one run each: trtol 7 (stopped at 402
ns), reltol 3e-4 (262 ns), a 0.25 ns step limit (ran through at 1.25 times the ngspice time); none kept.
