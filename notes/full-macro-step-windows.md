# The full-macro decks' step limit in windows (tried, not kept)

Seen: the wake-up and challenge decks hold ngspice's step to 100 ps for their whole transient, and the limit alone
asks most of their accepted points (ngspice's rusage at tt: 2,204 accepted points for the wake-up deck's 165 ns, of
which the limit asks 1,650; 7,128 for the challenge deck's 565 ns, of which 5,650).
Tried (commit f3a580b, reverted after these runs): the statistics decks' way with a bound that follows a net.
benches/step_follow.va, a Verilog-A module with one terminal that carries no current, bounds the step to 100 ps
while its net is above 0.5 V; the net is driven by a behavioural source of time alone (pwl(time, ...), which sets no
breakpoints; a PWL voltage source's corners cut the step after each), on a net of its own that drives nothing else.
make_decks.py wrote its level from the plan's event times: 100 ps from 0.3 ns before to 1.0 ns after every edge of
the bench's sources and every clock edge at which the controller moves an output (from each accepting edge to the
valid edge after its capture, the halves in which no output moves left out), 1.5 ns after a write's wordline, 3.5 ns
after a short's wordlines (the fight), 2.5 ns after the read's wordline and saen, 1.5 ns after the capture edge, and
the whole power-up from pd falling to the edge at which ready first rises; 1 ns (the transient's own limit) between.
A test against the RTL in Icarus held every move of a controller output, with 0.9 ns of settling after it, inside a
window (3.4 ns after a short's wordlines, 2.4 ns after saen). The windows covered 88 of the wake-up deck's 155 ns
and 306 of the challenge deck's 555 ns.

Runs: `signoff sim signoff/knotrow.toml wakeup|challenge --corner tt --samples 2 -j 1`, the windows on top of the cut
asleep span (notes/asleep-span-shortened.md) against the cut alone, one thread a run, two to nine other runs on the 8
cores (the CPU seconds follow the machine's load: the pair deck, the same 914 iterations in every run, took 8.1 to
16.6 s; iterations are the measure):

| tt | wakeup s1, cut only | wakeup s1, windows | wakeup s2, cut only | wakeup s2, windows | challenge s1, cut only | challenge s1, windows | challenge s2, cut only | challenge s2, windows |
|---|---|---|---|---|---|---|---|---|
| transient iterations | 7,158 | 6,843 | 7,208 | 6,904 | 23,607 | 22,597 | 23,328 | 22,229 |
| accepted points | 2,094 | 1,709 | 2,098 | 1,722 | 7,027 | 5,649 | 6,962 | 5,579 |
| rejected points | 219 | 354 | 219 | 359 | 485 | 1,042 | 470 | 993 |
| transient CPU, s | 271.8 | 265.2 | 239.9 | 423.9 | 850.1 | 792.6 | 821.0 | 825.3 |
| errors, write_errors, unequal_columns, flips | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pj_per_bit | 0.723227 | 0.721185 (-0.28 %) | 0.724014 | 0.721792 (-0.31 %) | | | | |
| vddv_droop_pct | 8.82125 | 8.86733 (+0.52 %) | 9.157 | 9.154 | | | | |
| model_sense_ns | 1.08759 | 1.08588 (-0.16 %) | 1.08479 | 1.08464 | | | | |
| wake_ns | 80.0998 | 80.0998 | 80.0942 | 80.0942 | | | | |
| final_split_min_v | 1.1685 | 1.16857 | 1.16801 | 1.16807 | 1.16792 | 1.16798 | 1.16754 | 1.16759 |
| step_diff_max_v | 0.000193 | 0.000193 | 8.3e-05 | 8.3e-05 | 0.0003 | 0.000299 | 0.000255 | 0.000254 |
| printed cell levels, largest move | | 0.47 mV | | 0.48 mV | | 0.56 mV | | 0.55 mV |

Every other figure of the wake-up bench (the model's, the shorts', response_margin_v, vddv_ramp_ns, wake_margin_ns)
moved by less than 0.01 %; no printed level crossed half supply.
Cause of the small gain: the points the 100 ps limit forced lie where nothing moves and took about two Newton
iterations each; the CPU is in the edges' clusters (4 to 5 iterations a point), which the windows leave as they
were. Each window entry costs one or two rejected steps (ngspice retries a step whose end the bound covers), so the
rejections doubled and gave back a third of what the coarse spans saved.
Not kept: 4 % of the wake-up deck's iterations for an energy per bit 0.3 % lower and a droop 0.5 % higher (the
deck's figures are edges and integrals, as with trtol: notes/full-macro-trtol.md), and 4.5 % of the challenge deck's
(0.8 core-minutes in CI) for a transient limit of 1 ns, which sets ngspice's smallest step ten times larger at the
co-simulation's events, the failure of notes/memtest-step-limit.md. memtest was not tried: its limit is 0.5 ns with
trtol 15 already (notes/memtest-step-control.md), and at most 1,020 of its 4,476 accepted points (510 ns at 0.5 ns)
can sit at the limit, about 2 iterations each of its 22,035 (ngspice's rusage of a memtest run on ef5d12c's deck at tt).
