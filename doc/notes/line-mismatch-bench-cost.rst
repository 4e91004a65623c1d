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
the start, and every probe runs to 30 ps after it is read.

The search takes most of the time. Under mismatch the flip of early_a lies
1.25 ps (sigma over the seeds) from its own mean, against the 0.5 ps to
which it is bracketed, so the seeds took 2 to 10 probes, 5.5 on average.
The cycles bench's search, which steps 0.4 ps at a time through a wide
bracket, ran out of eight probes on seed 2 at tt, where the flip lay
2.4 ps above the nominal one. The bench steps from the latest probe's
side with a step that doubles while the decisions stay on one side, and it
allows twelve probes.

Speed-up attempts
-----------------

The attempts below keep the figure's definition: the same 30 seeds and
sigma, the flip of early_a bracketed within 0.5 ps, and the spacings read
in a run held at the middle of that bracket.

**First attempt, a search started at the predicted flip.** A secant search
on vtune was already in place, since every probe after the first is placed
through the errors measured so far. What it could not know is where the
flip lies, and the flip moves from seed to seed by the detector's own
offset. The detector samples cn16 with ref_ra, so part of that offset is
the skew of the two buffers, which every probe can read from its own waves.
The bench now reads, from the first probe of a seed, the delay of cn16
behind n16 less that of ref_ra behind ref, and expects the flip to move
against the nominal one by the seed's skew less the nominal skew. The first
probe of a seed also stops 30 ps after the nominal deck's decision, in
place of 1.6 periods after the source starts. This run was stopped after
the nominal deck and two seeds (revision cd7e83e), which took 6 and 5
probes. The second probe landed 0.47 and 0.53 ps beyond its aim in
those two seeds, because the gain taken from the line tables (271 ps/V) was
about 15 % below the deck's.

**Second attempt, a start from the operating point.** A deck started from
its operating point, with the source high so that the first edge is a
falling one, gave the first decision 0.0005 ps from the steady one and the
first cycle's spacings within 0.0005 ps of the steady ones (nominal deck at
its balance point, tt, run by hand on revision 28df6b5 with the deck's start
changed). The first decision then comes at the
first ref edge, and a probe runs to 517 ps in place of 767 ps. The
operating point costs about 4.6 s, though, and it converges only by source
stepping, since gmin stepping reports a singular matrix at the internal
nodes of the band varactors, which the run's check treats as a failure. A
probe took 16.7 s against 18.3 s from zero (seed 1, tt, run side by side).
The 9 % was not worth a second way to start the deck, so this was not kept.

**Third attempt, one shorter spacing cycle and the deck's own gain.** The
first refx edge leaves refbuf a half period after the first ref edge, when
the line has settled from its start. A cycle read from the first n1 edge to
the next one agreed with the following cycle within 3e-5 ps in the nominal
deck at tt, so the spacing run now reads that cycle and ends at 1020 ps in
place of 1770 ps. The second probe of a seed is placed with the gain that
the nominal deck's own probes give (286 ps/V at tt).

The tt run of this form (revision 2f1273f) stopped at seed 25, whose
p16-n1 wrap was shorter than the sixty-fourth of a period that the cycle
reading keeps clear of the cycle's start at n1. The cycle now starts at n2
(revision d74600b), whose preceding pair is an inner one. The spacings of
seeds 1 to 28 were read again from that run's own waves with the cycle
started at n2, and seeds 29 and 30 were run by hand with the bench's seed
function at revision d74600b. The seeds took 128 probes, 4.3 a seed and 7
at most, against 165. The skew explains two thirds of the flip's spread
(correlation 0.82), and the flip's sigma of 1.27 ps falls to 0.73 ps once
the skew is taken out. A probe took 20.8 s of analysis on average and a
spacing run 27.8 s, against 18.6 s and 41.6 s at ba0dbf3, so the same 767 ps
of probe cost 12 % more with the machine as loaded during the run. In simulated
time a seed now costs 4.3 ns against 6.0 ns. The run took 3475 s of CPU time
and 30 min 48 s of wall time with two workers for the band search, the
nominal deck and seeds 1 to 28, and the two seeds by hand took 183 s, so the
corner cost about 3660 s (61 core-minutes) against 4456 s.

The figures agree with the run of revision ba0dbf3 within the search's
resolution (line_mismatch bench, tt, schematic, revisions 2f1273f and
d74600b as above). Per-seed values of that run were not kept, so only the
statistics are compared.

===================================== ========== ==========
Figure (ps)                           ba0dbf3    d74600b
===================================== ========== ==========
worst pair p16-n1, abs(mean)+3 sigma  13.88      13.96
its mean                              0.52       0.52
its sigma                             4.45       4.48
n16-p1 wrap, abs(mean)+3 sigma        5.19       5.36
worst inner pair                      6.55       6.57
mean sigma of the inner pairs         1.73       1.73
largest abs(mean)                     0.76       0.76
balance error, mean                   0.34       0.34
balance error, sigma                  1.25       1.27
===================================== ========== ==========

**Not built.** Spacings read from the two probes that close the bracket
would drop the spacing run, but every probe would have to run on to the
next n1 edge, about 900 ps in place of 767 ps, since it is not known in
advance which probes close the bracket. With 4.3 probes a seed that costs
about as much as the spacing run it saves. A 2 ps step limit moved the
error at one vtune by 0.27 ps and stays out. Several vtune levels in one
transient would save the start of every probe after the first, but the
levels would have to be chosen before the decisions are known, which would
need ngspice's control language or a pipe to steer the run.

The bench stays over its budget, at about 61 core-minutes a corner against
25, and the overrun is listed under ``bench-budgets`` in ``signoff/pending``.
Half the cost is not reached because both factors are close to their
floor. After the skew, the flip still spreads by 0.73 ps against a 0.5 ps
bracket, so a seed needs its first probe and about three more, and a probe
must run through the line's half period behind refbuf before its first
decision counts.
