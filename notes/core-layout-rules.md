# Rules met while assembling the core in Magic, each with its cause and fix

The core (layout/knotrow_core.tcl) places the drawn decoder and array as they are, a row of the kit's cells and the
sense timer's transistors right of the array, and the wires, straps and pins. DRC and LVS passed at the second sign-off run;
what failed on the way:

- Short vddv to vss, found by planning the abutment: the decoder's pa_hi predecode row has its vddv rail at
  y = -4.92 to -4.68 up to its right edge (x = -3.00), where the left dummy column's write-driver vss rail
  (y = -4.82 to -4.40) starts. Fix: the decoder's four predecode rows' rails stop 0.40 short of the edge
  (layout/knotrow_decoder.tcl, kd::grails); the decoder's DRC and LVS passed again (`signoff run
  signoff/knotrow_decoder.toml --only drc,lvs`). The strip's rails still abut.
- LVS, saen_d apart from the array's saen (16 NMOS and 64 PMOS gates on a net of their own): the dummy columns carry
  no sense amplifier, so the saen Metal3 line ends at column 15's edge (x = 48.00), not the array's (51.00) as preb,
  eqb and wen do. Fix: the buffer's line runs on across the right dummy from x = 47.90 (0.38 from the dummy's d pad).
- M1.b at inv_2's output stack: a 0.26 x 0.36 Metal1 pad over the 0.33 tall part of Y left a 0.015 step above and
  below the pin. Fix: that pad 0.33 tall, the pin's height.

Tool facts met here:
- The kit's cells have no .mag: `gds readonly true` and `gds read` of libs.ref/sg13g2_stdcell/gds, then `getcell` at
  the cell's origin; `gds write` copies them unchanged. The core is therefore written as GDS only and signed off from
  it (`layout = "build/layout/{cell}.gds"`). Their ties sit under the rails, so the timer's own transistors in the
  same row (NWell 1.75 to 4.17 as theirs) need no ties of their own.
- A procedure kc::label hid Magic's `label` inside the kc namespace ("wrong # args"), as a global `port` would.
- The blocks' .mag files are loaded before any generator cell is made, so no new cell takes a name found on disk.
- signoff's spec check fails a configuration of kind analog with no binding row that a bench measures, even with
  core_area in it; the bench core_read (benches/core_read.sp) gives it its rows.
