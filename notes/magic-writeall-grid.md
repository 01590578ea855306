# Magic's writeall rewrote the column's cells on a coarser grid

Seen: the array's first LVS found the precharge and sense PMOS at L = 0.12 um against the schematic's 0.13, and the
pull-ups at W = 0.14 against 0.15, in every column; the column's own sign-off had passed on the same files minutes
before.
Cause: layout/knotrow_array.tcl loads the column's .mag files (some stored at Magic's half-lambda scale, some not) and
ended with `writeall force`, which wrote every loaded cell again; cells written without their scale lost the
half-lambda coordinates.
Fix: the script writes only the cells it draws (`writeall force` with their names); the column's files are left as
its own script wrote them (checked: their checksums are the same after the array's script).
