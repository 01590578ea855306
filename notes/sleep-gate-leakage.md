# Gate current of devices held on asleep

The first cut of the switched wake part drew 52.8 nA asleep at ff_hot (sleep bench on the whole macro, all
transistors): 11.6 nA from vdd and 41.2 nA from vddc, where the plan had about 21 nA from vddc.

Cause: gate tunnelling. At ff_hot (1.32 V, 85 C) an sg13_lv NMOS that is on with 1.32 V across its oxide draws 4.8 nA
per um2 of gate at 1/1 um and 0.01 nA at 0.15/0.13 um; a PMOS 0.43 nA per um2 (scratch deck, one device each, kit
models at the corner). wl_keep was high asleep, as it had been since the first split, so the decoder's 16 keepers
(0.15/1 um gates) drew about 11.6 nA, and the 23 output clamps (0.3/0.13 um) about 0.5 nA: a block-by-block scratch
run put 20.9 nA on the keep NAND's supply pin, about 10 of it the clamps' and keepers' gates.

Fix: the keepers are needed only while vddv ramps, so wl_keep = NOR2(pd, wake_done) is on from pd falling to the end of
the wake count and off asleep; the clamps got a net of their own (clamp, high asleep) at 0.15/0.13 um; the devices on
asleep in the always-on edge are at or near minimum size, and the off stacks' PMOS on pd at L = 0.3 um. Block by block
after the fix (scratch run, ff_hot): the edge's gates 0.26 to 0.57 nA each, 6.4 nA with the wake switch's 2.8; the
whole macro 33 to 35 nA in the sleep bench (README.md gives the CI run's figures).
