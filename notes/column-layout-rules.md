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

Bitlines moved off the vddv straps (bl 0.48 to 0.58 um, blb 2.52 to 2.42; both cut at their last vias, the sense
amplifier's input pair below and the top dummy's access device above): DRC and LVS passed on the first run, so no
rule failed; these set the geometry:
- M1.b: the q column (x = 0.765) keeps the bitline contact's Metal1 left of 0.585, so the via stays at 0.48 and a
  Metal2 tab reaches it from the line; the write driver likewise (mid_bl's contact Metal1).
- M2.a, M2.b, M2.d: the wordline's Metal2 pad sits between bl and vss, 0.21 from both, so it narrows and grows
  taller beside bl as bl moves right (0.144 um2). bl can go no further than 0.68 (0.48 from vddv; 0.55 would need
  1.47 um between the two straps' edges, which are 1.30 apart). With the stub cut and the periphery not yet moved,
  bl came to 18.63 fF at 0.68 against 18.38 at 0.58 and 18.35 at 0.605: bl to the wordlines rose from 1.80 to
  3.23 fF as bl to vddv fell. Kept: 0.58 (pad 0.30 x 0.48), which also leaves the periphery's free zones 0.30 wide.
- M2.b across a block edge: with 0.48 tall drop pads, the write driver's d pad would sit 0.20 from the sense
  amplifier's saen pad; it is drawn 0.02 up (stack13's m2dy).
- Result: bl 22.03 to 17.56 fF, blb 22.05 to 17.67 fF, against an estimate of about 13 fF: the closer vss
  strap and the taller wordline pads take back part of what the wider vddv gap gives. The mismatch rose from
  0.09 to 0.60 %: the stub on bl had coupled 0.11 fF to out, which offset d's 0.14 fF on blb.
