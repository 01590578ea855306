# Rules met while drawing the decoder in Magic, each with its cause and fix

The decoder (layout/knotrow_decoder.tcl) was drawn flat from the kit's generator cells in two steps: the 16 row
slices with their tracks and spine alone (a scratch cell against the schematic's rows), then the predecode rows and
the wl_en buffer below them. The rows passed LVS at their second run and the whole decoder at its first; what failed
on the way, all DRC:

- Gat.b (0.18 poly space or notch), 544 places: the generator's gate poly ends 0.18 past the diffusion (y = 0.86 in a
  slice) and the painted gate bars and gate-contact pads began at 0.865, a 0.005 notch; the gates were also left apart
  from their bars, so LVS saw 676 nets for 132. Fix: bars from 0.85, and a poly stub under each lone gate contact.
- M1.d (Metal1 area 0.09): the OAI22 PMOS gate contacts' Metal1, 0.26 x 0.34. Fix: 0.28 x 0.34.
- V1.c1 / V2.c1 (0.05 end caps): the NAND2's nand_s strap ended 0.005 past its end vias, and the inverters' 0.20
  Metal2 risers 0.005 past theirs. Fix: the strap 0.05 longer at both ends (the sel strap beside it shortened and the
  NAND2's sel gate contact moved 0.05 left to keep M2.b), the risers 0.15 past their vias.
- V4.b (via4 space 0.22) and M5.c1: the spine feed's via4 cluster at 0.30 pitch and the Metal5 strap ending on its
  last cut. Fix: 0.50 pitch, strap 0.60 past the centre.
- NW.e (NWell 0.24 around a well tie): the predecode rows' and the buffer's NWell ended 0.175 above and 0.225 left of
  their ties. Fix: the wells grown.
- NW.f (NWell 0.24 from a substrate tie) and pSD.e: a gate row's end substrate tie sat 0.13 below the NWell of the row
  under it, and its NWell tie 0.17 from the last PMOS's diffusion. Fix: the substrate ties outside every row's well
  (x = 11.20 and 31.20), the NWell tie 0.8 from the last PMOS gate.

Failed on the first signed-off extraction (capacitance only): decoder_pair_skew 0.27 (ff_hot) to 0.498 ps (ss_cold)
against 0.5, the worst pair (15, 4) at every corner; rows 0 and 15 rose 0.21 and 0.27 ps ahead of the inner rows at
tt. Cause: the dummy slices had only rails and a wordline, so the end rows' wordline and driver plate saw nothing
across their vss rail where every other row sees its neighbour's driver plate (held low). Fix: the dummies carry the
driver's Metal2 plate, tied to vss with their wordline: 0.163 to 0.261 ps, rows 0 and 15 now 0.05 to 0.14 ps ahead.

With the wire's resistance extracted (parasitics = "rc", 3,805 resistors; 2.5 minutes a pair, so six pairs at tt by
hand, not the configuration's 64): with vddv and vss fed only along the 0.20 Metal2 tracks from the ports at their
bottom, pair (15, 0) was -1.81 ps and (15, 8) -1.76 ps, row 15 late. Fix: Metal4 straps for vddv and vss over the
NAND2s (2.2 wide) with a via stack down to every rail, the ports on them at the rows' centre: (15, 0) -0.03 ps (and
the capacitance-only figures 0.142 to 0.226 ps). The
other pairs still fail: (7, 0) 1.31, (15, 4) -1.26, (0, 1) -1.15, (15, 8) -0.87, (7, 8) 0.48 ps; rows 0 and 15 come
about 1 ps after the inner rows (253.2 to 253.5 ps from wl_en against 252.0 to 252.9). Probed in pair (7, 0): wl_en_v
reaches the two NAND2s' gate bars 0.026 ps apart and the drivers' supplies differ by under 1 mV, but wl_b_0 falls
0.89 ps after wl_b_7 (the driver adds 0.43 ps): the difference is in the NAND2 or its wl_b wire of the end row. Not
found yet what in the end rows' NAND2 differs only where resistance is extracted.

Layout choices that the floorplan (doc/core_floorplan.md) left open, and why:
- The slice is 35.40 wide, not 24: one 2.40 row holds only one line of gate contacts between the NMOS and PMOS
  diffusions (0.40 and 0.80 fingers, 0.62 apart), so the OAI22's PMOS and NMOS sit side by side with their gate
  contacts fed from four Metal3 lanes, and the predecode tracks take a strip of their own (18 x 0.41).
- The dummy slices are metal only (rails and a Metal3 wordline on vss): drawn devices there would be devices the
  schematic does not hold.
