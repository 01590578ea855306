# What a chip team could get wrong that the timed model, the RTL and the log reader took

Each case failed on commit ef5d12c and passes on 3e1ea38 (scripts/hostile_bench.sh, tests/ctrl_tb.sv,
tests/test_measure.py; make test).

| case | on ef5d12c | cause | fix |
|---|---|---|---|
| a device line (3 5 pu_q) repeated in place of 3 4 pu_q; a weight line (pd_q vt) in place of pd_q w, with device lines or a draw | loaded, valid 1 (ffc0, 700d), no error | lines only counted | each key given once or `$fatal` with the file and key |
| device lines with no weight lines | loaded with the typical weights | a draw's rule applied to device lines | every weight required with device lines or any weight line |
| sense_ps 10880 (1088 slipped by ten) | valid 1, response 0000, no error | sa_out held its last word until the sense delay | sa_out X from saen's rise until then; a load with sense_ps past the 7.4 ns capture window stops |
| a sense delay raised to 9 ns after the load | valid 1, 0000, no error | as above | a capture before the word is out is an error (late_reads) |
| the clock stopped 1 us in a write, a short, the read | no error, answer 700d | no check of a late edge | no rising edge within three periods of the last while busy is an error |
| +params over SEED 3, SEED 5 and a PARAMS file | all answer 700d, no word | override silent | a warning for each |
| RTL: rows f44c7 with X on bit 5 (and bit 9 in mode 1), length 3 | accepted, valid 1, ready after 11 cycles, not 15 (writes at an X address) | the check came out definite | simulation-only chal_accept also needs the rows within the length known |
| RTL: a refused check with chal_bg or chal_mode X | bg, mode X in their registers, wd X into the next challenge | the accepting edge loads them before the check | simulation only: an unknown among them is cleared at the refusal; make ctrl's netlist proven equivalent to ef5d12c's (Yosys equiv_simple and equiv_induct, the same 565 cells), the flow's slacks as before |
| a memtest log with the old full-macro bench's complement_ready, checker_tv | errors = 0, exit 0 | no bench signature read | pin measures refused in memtest, sense levels in challenge and wakeup |
