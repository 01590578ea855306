# make attack: failures met while building it

Met building scripts/attack.py against the CI run of 5e0522e's parameters; each fixed there.
- The first cut's ladder took 82 s for one 2,000-query ladder, 47 s of it in the strength guess: both fits ran
  numpy's dual coordinate descent one sample at a time on dense rows (506 and 33 features), where numpy's per-call
  overhead is most of the work. Fix: the fit in plain Python on sparse rows (3 non-zeros a fight, about 20 a
  challenge), with LIBLINEAR's stopping rule (projected gradient under 0.1) and at most 50 epochs: 11 s. The greedy
  pick of the chosen strategy, one chain walk a candidate and column, took 17 s an instance; the first and second
  fights of every length-3 candidate are now tabled once and scored by array lookups: 0.5 s.
- The first full run ended after 6 minutes with "0 predictions for 0 held-out responses": the passive length-5
  ladder scored its held-out set by length, and that set holds length 5 alone. Fix: the ladder scores the lengths its
  held-out set holds.
- Not a failure, a correction of the plan: 240 length-2 challenges do not cover the 3,840 fights. A length-2
  challenge's rows are of opposite parity, so it meets only the 64 opposite-parity pairs a column (128 fights), and
  (a, b) and (b, a) on one background meet the same fights: 128 distinct length-2 challenges give 2,048 fights. The
  56 same-parity pairs a column are met only from length 3 on, in the columns where the chain leaves them holding
  opposite data; the chosen strategy took 443 to 505 queries to learn all but 14 to 37 fights (doc/attack.md).
