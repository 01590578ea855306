# Controller timing: the shorter wake count and a two-cycle self-timed read

The wake-up answer took 110.1 ns after pd fell (wakeup bench, every corner): a wake count that ended 29.5 ns after
vddv was up at ss_cold, and a read of 3 cycles whose sense amplifier fired 2.5 ns after the wordline, with the bitline
already down to 1.3 mV (13.8 mV at ss_cold). The change cuts the count to 3 cycles and the read to 2, with the sense
amplifiers fired by the core a fixed delay after the read's wordline. Writes (2 cycles) and shorts (3 cycles,
wordlines up 7.5 ns) keep their timing. It was reviewed before it was built (doc/design_review.rst, T1 to T6): the
first proposal's one-cycle write and one-cycle read did not survive it.

## Per operation, at 200 MHz (each cycle: the half from the rising edge, then the half from the falling edge)

| op | rising-edge half | falling-edge half |
|---|---|---|
| W0 | address and wd to the row; wen high; precharge off | wl_en high: the row is written |
| W1 | wl_en low, wen and the data held | precharge on, wen low |
| S0 | precharge and equaliser on; addresses to the pair, en_b high | precharge and equaliser released |
| S1 | wl_en high (both rows) | wl_en high |
| S2 | wl_en high | wl_en low |
| R0 | precharge and equaliser on (restore); address to the row, en_b low | released; wl_en high; saen high |
| R1 | wl_en and saen high | wl_en and saen low; precharge still off |
| (edge after R1) | capture of sa_out; precharge on | |

- An address changes only at a rising edge at least half a cycle after wl_en fell, and wl_en rises half a cycle after
  it. The decoder's select path (predecode NAND2 and OAI22, two or three stages) is no slower than wl_en's (the
  controller's XOR and AND, then the core's two wl_en inverters), so an address that changed at a wl_en edge could
  pulse a row while the bitlines hold another row's data (T2, T3).
- saen rises with the read's wordline at R0's falling edge; knotrow_sense_timer (cells/) in the core passes its rising
  edge once the last of saen, wl_en, preb and eqb has reached the core (the routed controller launches saen up to
  0.31 ns before wl_en at slow with the derate), so that the bitlines are split whatever that order, and passes its
  falling edge at once (notes/read-order.md). The
  StrongARM's SR latch holds sa_out from then until the next read, and the response is captured 7.5 ns after R0's
  falling edge: the setup the flow's SDC has checked since the first cut (sa_out sampled at the second rising edge
  after the falling edge that raised saen).
- wl_en, preb/eqb and wen stay double-edge registers (an XOR of a rising-edge and a falling-edge flop, gated by
  gated_rst_n); saen stays a falling-edge flop.

## Counts

| | before | after |
|---|---|---|
| wake count (sleep falling to wake_done) | 8 cycles | 3 cycles |
| write, a row (a pair in selftest) | 2 cycles | 2 |
| short | 3 cycles | 3 |
| read | 3 cycles | 2 |
| accepting edge E0 to the capture edge, L rows | 5L + 1 | 5L |
| selftest, E0 to the capture edge | 65 | 49 |
| pd falling to valid, 2 rows (RTL bench, pd half a cycle before a rising edge) | 110 ns | 80 ns |

## Figures this rests on (make rail-ramps on commit e944f70, the CI runs named and the block benches, extracted column)

- vddv (the header and its 1.0 pF decap into the whole core, its controls as the controller holds them;
  benches/rail_ramps.sp, the whole macro as transistors, nominal; notes/rail-ramps.md): at 95 % 7.43 ns after sleep
  falls at ss_cold, 7.88 ns at ss, 1.08 V, 85 C, 4.16 ns at ff_hot (10.6 to 11.0, 11.1 to 11.5 and 6.1 ns with the 4
  pF decap, the CI run of 2be5509 and make wakeup-ss-hot). The count (the controller's wake_done) ends 15.03 to 15.07
  ns after sleep falls, 7.63 ns after vddv is at 95 % at ss_cold and 7.19 ns at ss, 1.08 V, 85 C (4.0 to 4.4 ns at
  ss_cold with 4 pF). The first wordline (the first write, W0's falling edge) comes 27.5 ns after sleep falls: the
  wake-up margin (row wakeup_margin, at least 10 ns) is 20.07 to 20.50 ns at ss_cold in the CI run of 464be2f (about
  16.8 ns with 4 pF; 41.8 ns with the count of 8).
- vddl (the logic switch and its 4 pF decap into the controller's gated part as transistors, clock at 200 MHz; the same
  runs): at 95 % 8.50 ns after sleep falls at tt, 11.12 ns at ss_cold, 6.70 to 11.17 ns over the five corners and
  13.50 ns at ss, 1.08 V, 85 C, where the count ends 1.57 ns after it (3.90 ns or more at the five corners).
  benches/ctrl_smoke.sp by hand gave 8.6, 11.1 (ss, 1.08 V, -20 C) and 13.5 ns; ready rose 15.2 ns after sleep falls at
  both ss corners there. The gated flops are held cleared from vddc until then and act first at the next rising edge,
  5 ns later. A count of 2 (10 ns) would cover vddv at every corner but not vddl at ss_cold, sf_hot, fs_hot or ss,
  1.08 V, 85 C (10.97 to 13.50 ns).
- Decoder: wl_en to wordline 217 ps at tt, 344 ps at ss_cold. The sense amplifier: saen to out 0.64 to 0.86 ns at
  ss_cold; offset sigma 9 to 13 mV; 36 of 36 mismatch runs right at 100 mV. The sense timer (benches/read_split.sp: the core behind its header,
  16 drawn columns, each control at its routed arrival with the derate, 2 mismatch samples a corner; on d19bb01): the
  StrongARM fires 0.59 to 0.60 ns (ff_hot) to 1.31 to 1.32 ns (ss_cold) after the falling edge at the registers, 0.09
  to 0.23 ns after the read's wordline crosses half supply; the bitlines then split by 155.6 mV (sf_hot) to 255.6 mV;
  the sense outputs settled 1.10 to 2.47 ns after the edge, 5.0 ns or more before the capture edge. Before, with
  every control launched at the edge and vddv on a source (run by hand): 0.34 to 0.62 ns from saen's edge, 116 to
  328 mV, 0.78 to 1.49 ns. Kit delay cells missed the window: dlygate4sd3 gave about 400 mV at
  ss_cold, dlygate4sd2 1 to 4 mV at ff_hot (notes/sense-timer-delay.md).
- A shorted pair 35 nV from balance resolves within 6.46 ns of its wordlines at fs_hot on the drawn column
  (pair_balanced_margin 1.08 ns of the 7.5 ns pulse): the short is not shortened.

## Not built

- Writes of 1.5 cycles a row (address at one edge, wordline up at the next, down at the one after, the next address
  half a cycle later) need the addresses and wd on falling-edge registers as well: 5 ns off a 2-row answer and 4
  cycles off each selftest background.
- The read's wordline cut off by the sense timer: the bitline would stop near the split the sense amplifier needs
  instead of swinging fully (about 0.12 pJ a bit, design review D5): open.
