# Full-macro decks: the operating point did not converge

Seen: the wake-up deck spent over 5 minutes in dynamic gmin stepping before any transient.
Cause: 256 nominally symmetric bistable cells and 16 output latches give Newton a metastable starting point.
Fix: the full-macro decks start with uic and the supplies ramping from 0 V in 1 ns, a power-up in which mismatch
sets each cell; that state is what the first challenge is answered from.
