# Sense amplifier: 30 mV offset sigma

Seen: benches/sense_offset_sweep.sp, seeds 1-12: sigma about 30 mV, one seed beyond -60 mV, with latch NMOS
0.6/0.13 um and a strong 1/0.13 um tail.
Cause: inputs near vddv give the pair a large overdrive; it falls into triode as the latch fires, so latch
mismatch reaches the input (20 mV on one latch NMOS moved the trip point by more than 40 mV).
Fix: weak tail (0.3/0.5 um) and larger latch devices (1/0.26 um NMOS, 0.6/0.26 um PMOS): sigma 9 to 13 mV.
