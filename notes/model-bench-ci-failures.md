# The model's benches in their first CI runs: three failures, cause and fix

1. CI run of 3f459a4, wakeup at ff_hot and fs_hot (4 of 10 runs): "sense output 3: 9.2e-06 V before the read".
   Cause: benches/model_ramp.sp took every sense output to rest high before its read; each output latch holds its
   power-up state until the first read, and at those corners some power up low. Fix (2be5509): every output must
   read its written value, and those that change in the read, either way, give the sense delay.
2. Same run, both new fault patches: "can't find file to patch". Cause: signoff applies patches with -p1 and the
   patches had no a/ and b/ prefixes. Fix (2be5509): the prefixes; tests/run_tests.sh applies them with -p1.
3. CI run of 2be5509, fault header_tenth_width not counted as caught: vddv did not reach 95 % within the ramp deck,
   so wake_count errored, and signoff counts only a row that goes from pass to fail. Fix (e46bd43): wake_count then
   prints model_count_short = 1 (vddv is not up 43 ns after sleep falls, past the count's end near 38 ns). With the
   fault planted in a fresh clone of 7752c8e the row failed at all five corners; .ci/run was not rerun whole.
