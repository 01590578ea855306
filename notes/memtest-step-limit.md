# memtest stopped with 'timestep too small' at a controller event, with a 1 ns step limit

Seen: in the CI run of commit c5f6dcb, memtest at ff_hot stopped at 100.1 ns ('Timestep too small; time =
1.001e-07, timestep = 1.25e-21: cause unrecorded'), in the selftest's first write; the other four corners ran.
That deck started powered (vddv up, cells in a drawn state), had a 1 ns step limit, and took its clock as a
digital net (d_osc), so the controller's outputs move exactly 100 ps (d_cosim's delay) after clock edges at
multiples of 2.5 ns.
Rerun from that run's own deck, cut at 112 ns: it ran through; with the clock moved by 0.5 ps it stopped at the
same point; with a 100 ps step limit it ran through. The step of 1.25e-21 s is one breakpoint or event time
meeting another computed by a different sum: a clash of rounding, which moves with any change of the deck.
Fix: memtest takes the 100 ps limit of the other full-macro decks, which ran at every corner with the digital
clock (wakeup: 10 runs, challenge: 2, in the same CI run). It keeps the powered start.
