# The drawn decoder's select lines settle after wl_en on some writes at ss_cold

Seen: memtest at ss_cold on the drawn decoder's extraction (its NAND2 stacks one finger each,
notes/decoder-narrow-fingers.md), the first 100 ns with the select lines and wordlines saved, by hand. Each write
moves the addresses at a rising edge and raises wl_en at the falling edge after it (2.5 ns, plus the launch). For
the row pairs (4, 6), (8, 10) and (12, 14) the second row's select (sel_r, high when the row is chosen) crossed 90 %
of the supply 0.30 ns (nominal) and 0.37 to 0.39 ns (sample 1) after wl_en_v crossed 10 % on its rise, standing at
0.81 to 0.93 V when wl_en_v started up; every other written row's select was at 90 % 0.10 to 0.72 ns before it. The
writes still pass (memtest's write_read met), the wordline rising behind a select that is still rising.
Cause: the predecode lines. Each is a 0.20 um Metal2 track at 0.41 um pitch running the decoder's height, driven by a
0.5 um NAND2 (NAND3) pull-down; adjacent tracks of one group couple 13.6 fF of a line's 40.7 fF (pa_lo_b_0 to
pa_lo_b_1), and an address change moves the group's old and new lines in opposite directions, so the falling line
carries twice that coupling. The address lanes are close too: a complement lane lies between two address lanes
(6.2 of its 7.9 fF), and is kicked 0.38 V past the rail when the addresses switch together.
Not fixed: the shorts (the PUF's fights) set their addresses a cycle ahead of their wordlines (the statistics decks
4.7 ns), so no fight sees a select still moving; writes and reads do. Levers: the predecode tracks at a wider pitch or
with supply tracks between them, or wider predecode pull-downs (the gate rows below the slices), then the address to
wl_en margin measured at the macro's timing (signoff/pending, decoder_select_settling).
