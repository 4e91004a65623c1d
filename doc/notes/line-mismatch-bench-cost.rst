Line mismatch bench over its budget
===================================

The line mismatch bench has a share of 25 core-minutes a corner. Its deck
holds 1258 transistors, and at the 1 ps step limit a nanosecond of it costs
about 24 s of one core. At tt it took 4456 s of CPU time (74 core-minutes)
and 2324 s of wall time with two workers, on a machine loaded with 9 to 11
processes on its eight cores (line_mismatch bench, tt, schematic, revision
ba0dbf3). ngspice reported 3061 s of analysis for the 165 balance probes of
the 30 seeds (18.6 s each), 1247 s for their 30 spacing runs (41.6 s each)
and 131 s for the deck without mismatch, run two at a time. At ss it took
4603 s of CPU time (77 core-minutes) and 2411 s of wall time with 180
probes, and at ff 4969 s (83 core-minutes) and 2614 s with 153 probes,
every probe there at the same 1 ps limit.

A probe cannot be much shorter. The first edge out of refbuf meets a line
that starts from zero and its n16 error is about -67 ps, so the first
decision that counts is the one at the second ref edge, about 612 ps after
the start, and every probe runs to 30 ps after it is read. The second and
third cycles of a spacing run agreed within 2e-5 ps at tt, so two cycles is one
more than the figure needs, about 10 s a seed.

The search takes most of the time. Under mismatch the flip of early_a lies
1.25 ps (sigma over the seeds) from its own mean, against the 0.5 ps to
which it is bracketed, so the seeds took 2 to 10 probes, 5.5 on average.
The cycles bench's search, which steps 0.4 ps at a time through a wide
bracket, ran out of eight probes on seed 2 at tt, where the flip lay
2.4 ps above the nominal one. The bench now steps from the latest probe's
side with a step that doubles while the decisions stay on one side, and it
allows twelve probes.

Two cheaper forms were considered and not built. A 2 ps step limit cut a
probe by about a quarter in one trial at tt but moved the error at the same vtune by 0.27 ps,
so probes and spacing runs would disagree on the balance point. Several
vtune levels in one transient, one level a reference cycle, would save the
start-up of every probe after the first, but the levels would have to be
chosen before the decisions are known, which would need ngspice's control
language or a pipe to steer the run.

The bench stays over its budget, by about three times, and the overrun is
listed under ``bench-budgets`` in ``signoff/pending``.
