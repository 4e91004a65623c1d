The settling run's acquisition ahead of the other runs
======================================================

In the CI run of revision 99a554a every settling run took 49 to 55 minutes
of wall time, while its acquisition, 144 reference cycles of the settling
deck, needs about 16 minutes of one core. The acquisition had to wait for
its preparation and then shared the eight cores with 11 to 18 other
processes, so it ran at about 17 s a reference cycle and set the end of the
whole run.

Every ngspice run that is not on the path to the end of the acquisition now
starts at nice 4 (``spice.side_runs``), and so does every other bench
(``spice.lower_priority``). In the loop bench these are the two step runs,
the transistor and stand-in step checks, the model's line run and the
model's table jobs, whose worker processes take the lower priority with
them. The walk, the vtune load run, the divider runs, the stand-in
calibration and the acquisition keep their priority. No figure depends on
this, since every run is the same deck with the same step limit, and a nice
step only moves CPU time from one process to another. pytest now runs beside
the sign-off run instead of before it.

In the CI run of revision c3a10d3 the acquisitions ran at 8.5 to 10.3 s a
reference cycle at a load of 10 to 16, and each ended about 20 minutes after
it started. The settling runs then waited 10 to 14 minutes for their step
runs, which the lower priority had held back, and ended 37 to 40 minutes in.
The run took 2689 s against 3577 s. The benches used 309 core-minutes, so
on eight cores the run cannot end before about 39 minutes. The order in
which ``signoff run`` starts its jobs is its own: the model bench at ff
started 29 minutes in, when a slot came free, and ran on alone for the last
4 minutes. The run of revision 7d916e6, with the same work, took
2897 s and 335 core-minutes, and the model bench at ff again ran last.

So a shorter CI run now needs less CPU time, not a better order. The cuts
not made yet are the 24 reference cycles of each step run before
``pump_en`` (the co-simulation wrapper's reset synchroniser, band and CTRL
writes and the PRESET state) and leakage decks that hold only the shared
state in the model bench.
