# Sense amplifier: the output latch's state acted as an offset

Seen: benches/sense_offset.sp at tt, nominal: a +30 mV input read wrong after the opposite decision.
Cause: a NAND2 SR latch loaded the StrongARM outputs directly; its input load depends on its state, so the
last decision shifted the trip point by about 25 mV.
Fix: isolating inverters between StrongARM and latch, and a NOR2 latch. Now right down to 10 mV at all five corners, nominal.
