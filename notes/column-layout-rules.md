# Rules met while drawing the column in Magic, each with its cause and fix

The column (layout/knotrow_column.tcl and the two files it sources) was drawn as two pieces to one floorplan (the
16-cell strip above y = 0, the periphery below) and then assembled; each piece passed signoff's DRC and LVS alone
before the assembly, which passed both on its first run (130 devices, 24 ports). What failed on the way:

Strip (bitcell and its mirrored pairs):
- pSD.k (p+ implant area at least 0.25 um2): a 0.41 x 0.30 um substrate tie gave 0.169 um2. Fix: 0.64 x 0.30 um.
- V1.c1 (Metal1 end cap on a via1): five vias had under 0.05 um of Metal1 on adjacent sides. Fix: 0.05 um of Metal1
  on two opposite sides of each cut (along the rail for the vss via, in y for the edge vias).
- Magic in batch: namespace-qualified calls (`::box`) fail with an empty error; the strip calls Magic's commands
  unqualified, the periphery through `magic::` (its procedures shadow `box` and `load`).

Periphery (precharge, write driver, StrongARM):
- NW.e (well tie at least 0.24 um inside the NWell): ties moved inward from the column edge.
- M1.b: via-stack Metal1 pads stuck out of the strips they sit on. Fix: pads sized to the strip.
- V1.c1 and M4.c1 (end caps): strip ends and Metal4 ends lengthened past their vias.
- Gat.b (poly spacing 0.18 um): d_n's poly jog 0.125 um from the wen gate's end, moved 0.18 um below it; a
  diagonal between the q and q_n gate-contact pads, fixed by putting the contacts back on their gate centres.
- M4.d (Metal4 area): the write driver's stub of d lengthened.
- pSD.k: substrate ties 0.41 x 0.50 um (0.50 x 0.45 um on the centre line).
- Gat.d and Magic's "contacts can't partially overlap between subcells": a 0.6 um latch PMOS sharing a contact with
  a 0.3 um reset PMOS. Fix: two rows, the reset devices above the latch PMOS, 0.25 um apart.
- M1.a: a 0.16 um Metal1 drop met a contact's Metal1 over only 0.10 um. Fix: the drop extended into it.
- Gat.d: a poly bridge 0.04 um from the turned tail device's diffusion, removed.
- LU.a, and an LVS net 'well': the sense amplifier's top NWell had no tie. Fix: ties in its vddv rail.

Assembly: the two pieces were first written into one folder by two drawing scripts, each of which deleted every
.mag file there before drawing; a run of one removed the other's cells. `make layout` now draws everything from one
script into build/layout/, deleting the stale .mag files once at the start.
