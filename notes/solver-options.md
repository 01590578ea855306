# Solver options of the full-core decks (memtest, wakeup, challenge)

Question: do ngspice's convergence and integration options cut the Newton iterations of these decks without moving
what they judge? Each option went in the deck's own `.option` line (signoff/knotrow.toml's [spice] options also drive
hd). Runs: `signoff sim`, one thread, memtest at tt and ss_cold, then the option kept on wakeup and challenge at tt,
samples 1 and 2, each beside the deck as it is at the same corner and seed. The machine carried 2 to 9 other ngspice
runs, so CPU compares only within runs made at the same time (the deck as it is took 722 s of transient at tt, with
maxord 3, a run identical to every digit, 646 s ten minutes later); iteration counts repeat exactly.
Kept only if every count and bit is the same, every analog figure within 0.5 %, and no run stops with 'timestep too
small' (none did).

memtest, options added to the deck's trtol 15 (transient iterations, accepted and rejected points, transient CPU;
errors; sa_worst_v; largest change of any of the 512 sense outputs, high and near ground):

| tt | iterations | accepted / rejected | CPU s | errors | sa_worst_v mV | high | near ground |
|---|---|---|---|---|---|---|---|
| as it is | 22,028 | 4,453 / 833 | 722.4 | 0 | 9.141 | | |
| vntol 1e-5, abstol 1e-10 | 21,479 (-2.5 %) | 4,459 / 830 | 661.0 | 0 | 9.141 (0 %) | 11 uV | 0.015 uV (0.06 %) |
| vntol 1e-4 | 21,078 (-4.3 %) | 4,458 / 829 | 659.4 | 0 | 9.141 (0 %) | 26 uV | 0.048 uV (0.18 %) |
| vntol 1e-4, abstol 1e-9 | 20,794 (-5.6 %) | 4,458 / 828 | 653.1 | 0 | 9.140 (-0.01 %) | 12 uV | 0.021 uV (0.08 %) |
| method trap | 17,324 (-21.4 %) | 3,682 / 303 | 569.9 | 0 | 10.356 (+13.3 %) | 1.27 mV | 77 uV (sign changed) |
| chgtol 1e-13 | 14,334 (-34.9 %) | 3,082 / 48 | 454.6 | 0 | 10.804 (+18.2 %) | 1.66 mV | 2.0 uV (7.5 %) |
| chgtol 2e-14 | 17,960 (-18.5 %) | 3,863 / 324 | 517.4 | 0 | 8.871 (-3.0 %) | 0.32 mV | 2.0 uV (7.6 %) |
| maxord 3 | 22,028 | 4,453 / 833 | 645.8 | 0 | 9.141 | every figure the same | |
| itl4 6 | 22,028 | 4,453 / 833 | 642.3 | 0 | 9.141 | every figure the same | |

| ss_cold | iterations | accepted / rejected | CPU s | errors | sa_worst_v mV | high | near ground |
|---|---|---|---|---|---|---|---|
| as it is | 21,006 | 4,284 / 643 | 606.9 | 0 | 17.592 | | |
| vntol 1e-4, abstol 1e-9 (beside it) | 20,261 (-3.5 %) | 4,284 / 643 | 580.2 | 0 | 17.477 (-0.65 %) | 0.12 mV | 1.7 uV (2.5 %) |
| vntol 1e-5, abstol 1e-10 | 20,732 (-1.3 %) | 4,284 / 643 | 730.1 | 0 | 17.581 (-0.06 %) | 13 uV | 0.17 uV (0.26 %) |
| vntol 1e-4 | 20,359 (-3.1 %) | 4,284 / 643 | 715.8 | 0 | 17.590 (-0.01 %) | 3 uV | 0.027 uV (0.04 %) |

The last two ran together on a busier machine: 730 against 716 s, as their iterations.

vntol 1e-4 on the other two benches (the wake-up bench's transistor deck; its pair and shorts decks are unchanged and
gave the same counts and figures):

| tt | iterations | accepted / rejected | CPU s | figures |
|---|---|---|---|---|
| wakeup sample 1 | 7,373 to 7,174 (-2.7 %) | 2,184 / 210 to 2,184 / 209 | 360.9 to 348.0 | every count and bit the same; pj_per_bit +0.011 %, vddv_droop_pct -0.005 %, model_sense_ns -0.005 %, the rest the same to the printed digit |
| wakeup sample 2 | 7,395 to 7,176 (-3.0 %) | 2,206 / 211 to 2,201 / 210 | 370.9 to 368.9 | the same; pj_per_bit -0.014 %, final_split_min_v -0.001 %, vddv_droop_pct -0.001 % |
| challenge sample 1 | 23,569 to 22,715 (-3.6 %) | 7,058 / 477 to 7,053 / 476 | 1,121.7 to 1,100.1 | every count and bit the same; step_diff_max_v 0.308 to 0.307 mV (-0.33 %), final_split_min_v -0.0003 %; the 980 levels: high within 13 uV, near ground within 0.8 uV (0.21 %) |
| challenge sample 2 | 23,456 to 22,659 (-3.4 %) | 7,017 / 473 to 7,020 / 472 | 1,244.4 to 1,213.3 | the same; step_diff_max_v 0.259 to 0.258 mV (-0.39 %), final_split_min_v +0.00001 %; levels within 16 uV and 0.9 uV (0.24 %) |

step_diff_max_v is the difference of two printed cell levels and moved by their last printed digit (1 uV). The
wake-up deck's own cell levels near ground (65 to 70 uV; not bench figures) moved by up to 2.2 uV.

Why:
- The time points, not the iterations a point, set the cost: the rejected points are truncation-error rejections, set
  at these charges by the floor chgtol (1e-14 C). Raising chgtol takes most of them away but moves the sense outputs'
  settling (sa_worst_v) by 3 to 18 %: not kept. trap moves it by 13 % and turns near-ground outputs negative: not kept.
- maxord above 2 does nothing: ngspice raises gear's order only from 1 to 2. itl4 6 does nothing: no point took
  more than 6 iterations.
- abstol 1e-9 moves sa_worst_v by 0.65 % at ss_cold: not kept. vntol 1e-4 alone holds at both corners and on
  wakeup and challenge: kept (benches/make_memtest.py, benches/make_decks.py). At reltol 1e-3 vntol only sets the
  Newton test of nodes near ground: 0.1 mV instead of 1 uV.
