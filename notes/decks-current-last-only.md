# Deck test passed with stale decks

Seen: after the short was lengthened, make test still passed decks_current although challenge.sp and wakeup.sp no
longer matched what make_decks.py writes.
Cause: the test's loop ran diff on each of the three decks but only the last diff's exit status (memtest.sp,
unchanged) reached the test.
Fix: the loop stops at the first deck that differs; checked by running it with the stale challenge.sp restored
(FAIL) and with the regenerated decks (pass).
