# Decoder: wordlines rose to 0.3-0.5 V while vddv ramped at wake-up

Seen: benches/decoder.sp, vddv powered through knotrow_header: every wordline reached 0.28 to 0.48 V during the ramp.
Cause: near threshold the row NAND2's output lags the ramp, so the driver's PMOS turns on.
Fix: a weak keeper per row (NMOS 0.15/1 um, wl to vss, gate on vddv): at most 0.126 V over all corners.
A wider keeper was worse, since its own gate on vddv couples the ramp onto the wordline.
