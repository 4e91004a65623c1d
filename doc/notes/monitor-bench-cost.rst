Cost of the monitor bench
=========================

The architecture gives the monitor bench 12 core-minutes a corner. Its deck
holds the whole transistor line with both buffer paths and their loads,
refbuf, bbpd, div4, both deser4 and the monitor, 1938 transistors with
the dummy element 18 (1916 before it), and at tt it runs at about 13.4 s
of one core a reference cycle with a 2 ps step limit and a relative
tolerance of 1e-4 (a first run of 40 cycles at 2.0 GHz). Eight cycles at
a tolerance of 1e-3 took 93 s at 2 ps, 80 s at 3 ps and 179 s at 1 ps.
The budget therefore buys about 50 reference cycles a corner, and each
ramp needs about 20 with its lead, so the budget cannot hold the six
nominal ramps with their calibration and line tables.

At tt the bench runs about 340 reference cycles without seeds: the six
ramps of 20 cycles, the quiet holds at 0 and ±5 ps (3 x 70.5 cycles), two
calibration holds a frequency and the line tables for the band walk and
the map. It took 2308 s and 72 core-minutes there (revision 4381fbb).
Each mismatch seed adds a calibration hold and a ramp of 28 cycles for
each of its two cases, about 70 cycles, and a ramp that misses its trip
runs again. At ss with two seeds, three of the four seed ramps ran twice,
and the bench took 1947 s and 57 core-minutes (revision 23cfbad).

Speed-up attempts
-----------------

1. A 3 ps step limit cut eight cycles from 93 to 80 s but moved the error
   at a fixed vtune by +0.40 ps against 2 ps (tt, band 4, 0.222 V), so it
   was not taken.
2. A relative tolerance of 1e-3 in place of 1e-4 runs about 13 % faster
   (11.6 against 13.4 s a cycle at tt). The skew bench and the cycles run
   measure the sampling instants at 1e-4, and the trips were not compared
   at 1e-3, so it was not taken.
3. The quiet holds, 210 of about 340 cycles, run at tt only, since they test
   the window's polarity, and every ramp at every corner starts from a
   quiet collection 2 ps inside its trip. Seeds run only the two cases
   that set the floor and the ceiling, and the seed list is two long.

With these the bench is still over its share (``bench-budgets`` in
``signoff/pending``). The figures of each run are in the monitor document.

At ff (-40 C) the deck runs at about 33 to 47 s of one core a reference
cycle, beside other runs on the machine (seed job and calibration holds of
revisions f8ecc53 and 912d67d), where tt ran at 19 to 28 s in the same
hours. A whole ff run with two seeds and the kept draw is then about 340
reference cycles and its line tables, near four core-hours, so the ff run
of revision f8ecc53 with one worker was stopped after its calibrations,
and ff's seed cases were run alone through the bench's own functions.

Holds in place of ramps
-----------------------

The bench now reads every trip from a short hold (the monitor document,
Monitor bench). Its hold deck is the line mismatch bench's circuit with
the monitor and div4, and at tt a hold of three reference periods after
the supply ramp took 65 s beside other runs on the machine, where the
whole deck ran at 13 to 19 s a cycle. The line reads the same terms from
its first whole cycle on: in a scratch hold of five periods at tt the
element delays and pin times of the second to the fourth reading agreed
within 0.0001 ps, so the bench reads two edges and checks that they agree
within 0.05 ps.

The flip runs of the monitor alone first took 17 s each, since every point
of the recorded waves is a breakpoint of its PWL source. Keeping only the
points that a straight line between kept neighbours misses by 0.2 mV, and
copying 1.7 periods in place of 2.2, brought a run to 8 s, and the trips
moved by 0.005 ps at 1.8 GHz and 0.035 ps at 2.1 GHz, under the 0.05 ps of
the bisection. A bracket of ±6.4 ps about the margins of the ideal window
takes eight runs. Without mismatch at tt the trips read +18.44 and -16.36 ps
at 1.8 GHz and +15.63 and -14.03 ps at 2.1 GHz, within 0.5 ps of the ramp
bench's bracket middles (+18.25, -16.84, +15.84 and -14.30 ps).

The first sign-off run of the hold bench at tt (revision e9e3485, four
workers, ten seeds and the kept draw) ran for 2700 s beside the 30-seed line
mismatch runs of another worktree, with a load of 9 to 13 on 8 cores, and
stopped on the flip window of three holds (design note on the monitor
hold's flip window) before its fixed-error runs. Band, map and
calibration took the first 11 minutes, the quiet holds at 2.0 GHz about
22 minutes each on three workers, and a case (two holds with their flip
runs) about 4.4 minutes of one worker, 1 to 1.5 minutes of it in each hold
and the rest in 16 flip runs. Ten seeds and the kept draw are therefore
near 53 worker-minutes a corner, over the bench's share of about 25
core-minutes, and the quiet holds add about 66 at tt.

Replayed quiet cycles and a smaller flip deck
---------------------------------------------

Two changes cut the bench's cost (revision e24bc4d). All figures are from
the schematic at tt, taken beside other runs on the machine with a load of
6 to 12 on 8 cores.

The quiet holds no longer run the whole deck for 70.5 cycles. Each holds
it for three periods, like a case, and replays one settled period 72 times
on the monitor and div4 alone (the monitor document, Monitor bench). A
scratch quiet hold at -5 ps took 59 s for the hold and 214 s for the
replay, against about 22 minutes for a quiet hold of revision e9e3485. The
replay takes about 1 ps a time point, half the hold's, because every point
of its PWL sources is a breakpoint, and its 72 periods hold some 35 000
points. A hold at a vtune where the table, not the bench deck, put +5 ps
read +9.94 ps and failed the 1 ps tolerance, as it should.

The flip deck now holds the window flip-flops, the or2 they drive and their
wire loads, in place of the whole monitor. The nominal case keeps the
bracket of ±6.4 ps about the ideal window (eight runs a hold), and the
other cases take ±2.5 ps about the nominal flip points (seven runs). On the
hold waves of the run of revision 8c4cf88 the new deck ran at 1.7 to 2.3 s
a run, against about 8 s for the whole monitor, and its margins for the
nominal case and seeds 1 to 3 agreed with that run's within 0.05 ps, the
bisection's resolution. The centres predicted from the nominal flip points
lay 0.2 to 1.0 ps from the flips found.

==================================  =====================  =====================
Cost at tt                          Before (e9e3485)       After (e24bc4d)
==================================  =====================  =====================
Flip runs a case                    16                     16 nominal, 14 others
Seconds a flip run                  about 8                1.7 to 2.3
Flip runs of a case (s)             about 130              about 30
Quiet hold at one error             about 22 min           about 4.5 min
==================================  =====================  =====================

Cost in the sign-off run
------------------------

With both cuts, ten seeds and the kept draw, the bench took 47, 30 and 56
core-minutes at tt, ss and ff (revision 46b3779, the monitor document,
Results at tt, ss and ff), against its share of 12 core-minutes a corner.
At tt about 17 of them go to the quiet holds. The ff deck runs at a 1 ps
step and costs the most. The bench stays over its share
(``bench-budgets`` in ``signoff/pending``), and its three corners add
about 17 minutes of 8 cores to the CI run.
