Wall time of the CI run
=======================

CI runs ``make check``: pytest beside ``signoff run`` on every configuration
in ``signoff/``, each bench at tt, ss and ff, on 8 cores. The whole run must
end within 75 minutes, and each bench has a share of the simulation budget
in core-minutes (the architecture, Simulation budget).

Every run below was one ``.ci/run`` in a fresh clone with an empty HOME.

.. list-table::
   :header-rows: 1

   * - Revision
     - Wall time (s)
     - Core-minutes of the benches
     - What changed before it
   * - fd88252
     - about 4500
     - not printed
     - first loop model and logic benches
   * - 99a554a
     - 3577
     - not summed
     - shorter acquisition and step runs, thinner table sweeps
   * - c3a10d3
     - 2689
     - 309
     - step runs with the monitor as a load, packed model tables, balance
       probes one at a time, side runs behind the acquisition (nice 4)
   * - 7d916e6
     - 2897
     - 335
     - review fixes only, same figures to the last digit, machine load 11
       to 16
   * - 6ef8824
     - 2562
     - not read
     - documents and the pending list printed first
   * - 3178621
     - 2848
     - 316 (user time of the whole run)
     - skew bench, ripple run of 264 reference cycles beside the step
       runs, least-room drift ramps, measured monitor offsets
   * - 2f8cd53
     - 1902
     - 195 (user time of the whole run)
     - a ripple window with too few grants leaves only the ripple figure
       out; the machine ran nothing else

The settling run's acquisition is the longest chain. Its ngspice runs keep
their priority, and every other run and bench starts at nice 4, so the
acquisitions ran at 8.5 to 10.3 s a reference cycle in the run of c3a10d3.
With all benches at 309 core-minutes the run cannot end before about 39
minutes on 8 cores, and the last bench to start (the model bench at ff, 29
minutes in) ran on alone for its last 4 minutes.

Per bench, in the run of c3a10d3 (``bench_cpu_seconds``, wall time a corner):

.. list-table::
   :header-rows: 1

   * - Bench
     - Core-minutes a corner
     - Share of the budget
     - Wall time a corner (min)
   * - loop (settling run)
     - 54 to 67
     - 18
     - 37 to 40
   * - cycles
     - 12 to 15
     - 6
     - 29 to 30
   * - model
     - 16 to 24
     - 6
     - 15 to 22
   * - line
     - 5 to 7
     - 5
     - 9 to 12
   * - logic (at tt only)
     - 7
     - 8, with the flow
     - 6
   * - refresh
     - 2 to 3
     - not listed
     - under 3

The speed-up attempts on the benches over their shares are recorded in
notes of their own (the settling run's cost, profile and speed, the step
runs and the model tables, the cycles bench, the line bench, the table
sweep cuts, the model and logic benches). They took the whole run from about 75 to 45
minutes, under the 75 allowed, and every bench but the refresh bench is
still over its share. That overrun stays in ``signoff/pending`` as
``bench-budgets``. The cuts not made are the 24 reference cycles that each
step run spends before ``pump_en`` on the co-simulation wrapper's start-up,
and the model bench's leakage decks of the shared state only (about one
core-minute a corner).

The monitor bench in the sign-off run
-------------------------------------

With the monitor bench inside the sign-off run, the CI run of revision
47c3fa7 spent 4960 s in its sign-off rows alone, before the planted faults,
on 8 cores that it shared with the end of another CI run for its first
hour. The CI run of revision c237247 took 7186 s in all, beside a
doubled-wire run for 48 minutes. Both are over the 75 minutes allowed. The benches of the CI run of
revision c237247 used 462 core-minutes, the loop bench 150 of them, the
monitor bench 145 and the line mismatch bench 77, so even a perfect packing
onto 8 cores needs about an hour before the planted faults and pytest.

The packing is far from perfect. signoff starts the runs in the order of
the rows that need them, and the monitor's rows follow the line, loop,
cycles and model rows, so with eight runs at once the monitor bench started
about 47 minutes into the run, and its ff corner, the slowest at about 56
core-minutes and with two fixed-error runs in series at its end, finished
last. The planted faults then add about 14 minutes.

The CI run at the landing of revision bd45efa then took 4397 s, just under
the 75 minutes, which suggests that the runs above were slowed mostly by the
work that shared the machine with them. Our own run of the same revision,
beside the doubled-wire run and the crossings, took 9690 s, and in it the
loop bench took 71 to 76 minutes of wall time at each corner, with 45 to
56 core-minutes of its own. Each new bench now has to come with a cut of
its own cost elsewhere. The overrun of each bench against its share stands in
``signoff/pending`` under ``bench-budgets``. The cuts left are the
monitor's quiet holds (about 17 core-minutes at tt), the ripple runs of
the loop bench (about 25 core-minutes a corner), and more workers for the
monitor bench once the other benches have ended.

The time also varies between runs of the same benches. The CI run at the
landing of revision 7889fe4 took 4636 s. Fresh clones of revisions b94d846
and 1380ab8, each run alone on the machine, took 3889 s and 4635 s, with
3541 s and 4176 s of sign-off. The two revisions differ only in a datasheet
sentence and in how the co-simulated logic reaches ngspice. Yet each bench
run of over 200 s took 4 to 25 % more wall time in the second, the flow
bench too (945 s and 1104 s), although it runs no ngspice. So the CI run
can pass its 75 minutes with no change to its benches.
