# One-cycle writes and reads: the decoder race and the capture at ss_cold

Seen (review of the controller timing, doc/design_review.rst T2 to T4, before it was built): the first proposal
wrote a row a cycle (address at the rising edge with the previous row's wl_en falling, data and wordline at the
falling edge) and read a row a cycle (capture at the rising edge after R, 2.5 ns after wordline and saen rose).
Causes:
- The decoder's select path is not slower than wl_en's. From the controller's flops, an address bit reaches the row
  NAND2 through the predecode NAND2 and the OAI22 (two stages; three through the complement), en_b through a NAND3 and
  the OAI22, while wl_en passes the controller's XOR and AND and the core's two inverters. Where an address changed
  at the edge where wl_en fell, the new row's wordline could pulse while the bitlines still carried another row's
  data: at S0 after the last write, at the first selftest read after the last pair write, and between selftest reads
  with one bitline of every column near 0 V.
- 2.5 ns from the falling edge to the capture left no room at ss_cold for the controller's output stages, the
  decoder, the split, the StrongARM and the path to the capture flops; the SDC would have timed it at 7.5 ns.
Fix: writes keep W0 and W1; the read takes 2 cycles with its wordline falling at R1's falling edge; an address
changes only half a cycle after wl_en fell (tests/ctrl_tb.sv holds it). The answer comes at 80 ns, not 65.
