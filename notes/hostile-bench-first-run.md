# The hostile bench's first runs: two faults of the bench itself

- "X on the challenge inputs with start low" failed with an error reported: the bench's challenge task set start,
  chal_bg, chal_len and chal_rows but not selftest, which an earlier case had left X, so the next accepting edge took
  an unknown selftest (the macro was right to poison). Fix: the task drives selftest low with the rest.
- "start held high" read the previous challenge's answer: with start held, valid is high for one cycle only (the next
  ready edge accepts again and clears it), and the bench sampled valid 1 ns after a rising edge, after the clear.
  Fix: the bench first waits for valid to fall, then for its rise (bounded by a count of cycles), and samples 100 ps
  after it; the datasheet says that a held start restarts at each ready edge.
