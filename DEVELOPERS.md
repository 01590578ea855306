# knotrow: developers

Take one step of the work at a time; stop once its parts work and `bash .ci/run` is green on a clean clone. A
limit still missed after three recorded attempts stays pending until the whole specification is
built. While working, run one bench at one corner; run the whole of CI once, at the end. Helpers
take a block each and hand back a first cut that works, sharing the cores: one run folder a
worker, one thread an ngspice run, fixed seeds, limits by count and not by seconds.

Write as the field does: one block a file, as a hand-written SPICE subcircuit with the reasons for
its sizes in short comments beside the devices; plain ngspice decks as benches; synthesisable
SystemVerilog; a Makefile; a model that reads like its equations. Design on the kit under
PDK_ROOT. Commit sources, a datasheet and a few small PNG plots, never GDS, waveforms or
extraction output. Keep each design failure in a short note in notes/, with its cause and fix.

## Sign-off
`signoff` is the project's sign-off: nobody writes, wraps, copies, audits or tests the checks that
it makes. Only SIGNOFF PASS is signed off. Where the command itself is wrong or can't serve the
design, the item stays open in a pending row whose reason starts with 'tool:', the smallest own
check stands in, and work goes on; it is never edited or worked round by weakening the design.
Copy the lock with `rsync -rl --exclude pending ../shared/lock/ .`; signoff/knotrow.toml includes
signoff/knotrow.limits.toml. Only the lock's owner edits a locked file.

## Rules
- Everything is in English (code, comments, names, docs, commits); cite a foreign title in translation.
- Ask a registry only for packages the project imports, never for another project's source or test
  data. What was refused is not asked for again by another name, route or site.
- Don't compile with -march=native. read_slang is built in; $PYTHON_EXE has the klayout module;
  the flow's `make lvs` fails as installed.
- A figure not yet met stays in signoff/pending, which CI prints; nothing else is skipped. That list
  also holds every row, cell and fault not built yet. A row that analysis and three recorded
  attempts show out of reach stays printed as unmet with its best figure.
- Name no process or kit that isn't on this machine, in tests either (a wrong-kit test uses `nokit`).
- .ci/run installs all it uses, passes with an empty HOME, builds everything from source, runs the
  README's test command, then `signoff run` whole on each configuration in signoff/.
- No limit is eased and no gate is eased; a new gate or planted case comes with the part it guards.
  A design is never made weaker so that a fault gets caught. A planted bug is a patch that the test
  applies to a copy, whose first lines say it is a deliberate test bug.
- A measurement the project writes is product code with short tests: a known answer tight enough to
  catch a factor of 2, a swapped edge or sign; unequal values in both orders where it picks a worst;
  a missing or garbled input, which must fail. A check that can't run fails.
- A test case that fails stays in, as a listed miss that doesn't fail CI. Test inputs the project
  writes go in tests/cases/, files from elsewhere in tests/fixtures/. Generated files are committed
  with their generator and say so.
- Circuits are SPICE; logic is SystemVerilog. No ideal source, switch, delay or amplifier in or
  between the IP's blocks; the kit's resistors and capacitors; junction areas and estimated wire
  loads on schematics; benches drive through a real source impedance with real edges, load each
  output with its next stage, and reach both ends of the temperature range.
- Every bench that shorts rows runs with mismatch (a nominal pair is symmetric and ends metastable).

## Tool facts
shared/notes/known-here.md and shared/notes/measured-here.md (beside the project) hold what was met
with ngspice, the kit and signoff on this machine. Read them before the first simulation.
