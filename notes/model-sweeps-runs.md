# make model-sweeps: three failures on its first run against a sign-off run

Met running `make model-sweeps RUN=build/signoff/ci_5e0522e_full/knotrow` after the votes were added; each fixed in
scripts/model_sweeps.py.
- "bad value of weight" from the model: the sweeps' bench build/model/work/sweep.vvp was kept from an earlier run and
  compiled from the model before the pair-balance rule, which knew no weight lines. Fix: the bench is compiled afresh
  at every run.
- ngspice exit code 1 in the pair deck at each condition: the deck's includes were relative to the project's root,
  and model_bench.simulate runs ngspice in the deck's folder. Fix: the run's tt folder and the work folder resolved.
- Then the kit's device models were not found: the kit's .spiceinit loads them from $PDK_ROOT/$PDK, and the shell
  here has PDK=sky130A (signoff sim sets its own). Fix: the script sets PDK=ihp-sg13g2 for its ngspice runs.
Also, a first dry run on a hand-made folder gave the votes' parameter files the same names as the challenge
listings (build/model/work/votes_*.txt), so the model read a listing as parameters; they are now params_votes_*.txt.
