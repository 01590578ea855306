# Full-macro decks: the operating point did not converge

Seen: the wake-up deck spent over 5 minutes in dynamic gmin stepping before any transient.
Cause: 256 nominally symmetric bistable cells and 16 output latches give Newton a metastable starting point.
First fix, dropped: uic with the supplies ramping from 0 V: 0.5 ns of transient took over 5 minutes.
Second fix, dropped: .ic of every cell to a drawn pattern: the operating point converged in 80 s, but the held cells
pushed charge into the sleeping vddv through their pull-ups, so the wake-up energy read 0.29 pJ a bit, too low.
Fix: .ic holds vddv and every cell and sense-latch node at 0 V, the state the macro is in asleep; nothing is then
bistable at the operating point, and the array powers up with vddv after pd falls, into the state its mismatch gives.
Later: once the header was off at the operating point (notes/asleep-header-on-at-start.md), the .ic on vddv alone
leaves the unpowered array at 0 V, and each cell's .ic cost every operating-point iteration a sweep of the matrix
(notes/macro-bench-cpu.md); the decks now hold vddv only, and memtest one tilted node a latch.
