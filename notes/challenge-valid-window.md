# Challenge bench: an invalid challenge read as answered

Seen: challenge at tt, both samples: errors = 1, from parity_valid_max = 1.23 V at 505.25 ns, 0.25 ns after the
accepting edge of the invalid challenge; every other figure was clean.
Cause: the bench's window opened on the accepting edge, where valid of the answer before (len5) is still high until
that edge clears it. The controller was right: valid falls on the accepting edge, as specified.
Fix: the window opens 1 ns after the accepting edge (benches/make_decks.py).
