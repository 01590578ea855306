# Full-macro decks: the asleep span before pd falls cut from 22.5 to 12.5 ns

Seen: the wake-up and challenge decks (benches/knotrow_plan.py) held the macro asleep for 22.5 ns, rst_n released at
12.5 ns, before pd fell; no row reads that span. The measures that use time before pd falls: the wake-up deck's
output path (the timed model's output delay, on its own supply, clocked at 5 and 10 ns) and none else; the header's
charge is integrated from pd falling, the sleep figures come from benches/sleep.sp.
Change: rst_n rises at 2.5 ns and pd falls at 12.5 ns. The reset synchroniser is released at the second rising edge
(10 ns), before pd falls, so the wake-up runs as before, 10 ns earlier: every edge of the co-simulated controller's
outputs moved by 10.000 ns (the synthesised netlist in d_cosim alone, both timings side by side). The plan's test
bench (tests/ctrl_plan_tb.sv) takes the reset time from the plan and runs on the decks' clock; it and the model's
wake-up bench (model/wakeup_tb.sv) assert the clear from time 0, as the chip's power-on does (a release before the
first clock edge left the RTL's registers unknown, and the model gave no valid edge).

Runs: `signoff sim signoff/knotrow.toml wakeup|challenge --corner tt --samples 2 -j 1` (wakeup at ss_cold too), the
decks of ef5d12c against the cut ones, one thread a run, with two to nine other runs on the 8 cores (CPU seconds follow
the load; iterations do not).

| | wakeup tt s1 | | wakeup tt s2 | | challenge tt s1 | | challenge tt s2 | |
|---|---|---|---|---|---|---|---|---|
| | ef5d12c | cut | ef5d12c | cut | ef5d12c | cut | ef5d12c | cut |
| transient iterations | 7,396 | 7,158 | 7,436 | 7,208 | 23,811 | 23,607 | 23,508 | 23,328 |
| accepted points | 2,201 | 2,094 | 2,204 | 2,098 | 7,128 | 7,027 | 7,057 | 6,962 |
| transient CPU, s | 395.1 | 271.8 | 405.3 | 239.9 | 1231.4 | 850.1 | 1149.3 | 821.0 |
| errors, write_errors, unequal_columns, flips | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wake_ns | 80.1026 | 80.0998 | 80.0972 | 80.0942 | | | | |
| pj_per_bit | 0.723224 | 0.723227 | 0.724005 | 0.724014 | | | | |
| vddv_ramp_ns | 5.1434 | 5.14506 | 4.98152 | 4.98249 | | | | |
| vddv_droop_pct | 8.82125 | 8.82125 | 9.157 | 9.157 | | | | |
| wake_margin_ns | 22.5929 | 22.5931 | 22.7575 | 22.7593 | | | | |
| model_wake_ns | 80.243 | 80.243 | 80.246 | 80.246 | | | | |
| model_sense_ns | 1.08759 | 1.08759 | 1.08479 | 1.08479 | | | | |
| model_out_ns | 0.243013 | 0.242996 | 0.24653 | 0.24653 | | | | |
| model_wake_margin_ns | 9.857 | 9.855 | 10.018 | 10.018 | | | | |
| model_error_pct | 0.175225 | 0.178739 | 0.185787 | 0.189539 | | | | |
| model_bits_agree_pct (wake, shorts) | 93.75 (93.75, 93.75) | the same | 98.75 (100, 98.4375) | the same | | | | |
| final_split_min_v | 1.16851 | 1.1685 | 1.16801 | 1.16801 | 1.16792 | 1.16792 | 1.16754 | 1.16754 |
| step_diff_max_v | 0.000193 | 0.000193 | 8.3e-05 | 8.3e-05 | 0.0003 | 0.0003 | 0.000255 | 0.000255 |
| printed cell levels, largest move | | 0.011 mV | | 0.006 mV | | 0.006 mV | | 0.001 mV |

At ss_cold (wakeup, ef5d12c against the cut; samples 1 and 2): transient iterations 7,688 and 7,444 against 7,479
and 7,181; wake_ns 80.1036 and 80.0939 against 80.0978 and 80.0918; pj_per_bit 0.581716 and 0.58221 against 0.58155
and 0.582196; vddv_ramp_ns 7.82705 and 7.38209 against 7.82709 and 7.38274; wake_margin_ns 20.0713 and 20.5019
against 20.0667 and 20.4987; model_sense_ns 1.69304 and 1.71389 against 1.69305 and 1.71392; model_out_ns 0.40114
and 0.4146 against 0.402255 and 0.4146; model_wake_ns 80.391 and 80.398 against 80.402 and 80.408; model_error_pct
0.358773 and 0.379704 against 0.379773 and 0.394822; every count and bit the same, the 224 printed levels within
0.14 mV.
Finding: the output path's rising delay at ss_cold, which the model takes (out_rise_ps), came 11.7 and 9.7 ps later
with the cut (391 against 402 ps, 398 against 408 ps; 2.5 to 3 %); its falling delay, and both at tt, did not move.
The physics did not change there: the step grid entering the output flop's clock edge at 5 ns did. Cut to 14 ns and
run by hand with the time points written out, the deck of ef5d12c reached the edge's breakpoint (4.975 ns) with a
1 ps step and the cut deck with a 72 ps one (the grid's phase set by rst_n's edge at 2.5 ns), and ngspice starts
the steps after a breakpoint at a tenth of the one before: the two runs then resolved the output's rise over
different points (about 50 ps apart there) and interpolated its crossing 10 ps apart. That is the measure's own solver
noise at ss_cold; model_out_ns (the larger of the two delays) moved by 0.28 % in sample 1 and not in sample 2, and
model_wake_ns by the same 11 ps (0.014 %).
response_margin_v (0.6), vddv_droop_pct, the pair deck's weights and the 64 shorts' bits are the same in every run at
tt; no printed level crossed half supply. The wake-up edge came 2.8 to 3.0 ps earlier against pd's edge (0.004 %),
vddv's ramp 1.0 to 1.7 ps longer: the solver's step grid from a different start. model_error_pct, the difference of
two latencies over one, moved by 2 % of itself at tt (0.0035 points: the 3 ps) and 4 to 6 % at ss_cold (0.015 to
0.021 points: the output delay above).
Result: kept; 3 % of the wake-up deck's iterations (2.7 to 3.5 % at ss_cold) and 0.8 % of the challenge deck's,
about 1 core-minute in CI.
