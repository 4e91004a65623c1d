Cost of the step runs and the model tables in the loop bench
============================================================

In the CI run of revision 99a554a the loop bench took 4947, 4652 and 5604 s
of CPU at tt, ss and ff (``bench_cpu_seconds``, schematic, at a load of 11
to 18 processes on 8 cores), 78 to 93 core-minutes against the 45 aimed
for. About 65 % of the bench's transistor cycles were the two 10 ps step
runs (133 reference cycles each, beside 144 of acquisition), and the
model's tables held one of the bench's three ngspice slots for about 700 s.
The acquisition run is unchanged. What was cut is below, with why each cut
should leave the figures as they were, and where one did not.

Monitor in the step runs
------------------------

The step runs hold fast mode (CTRL.hold at FAST), so dll_ctrl never leaves
FAST for FINE or LOCK. ``lol_trip`` is ``state == STATE_LOCK && lol_hit``,
and both the sticky bit and the loss-of-lock count go through it, so in
these runs ``lol_hit`` cannot act. The monitor (178 of the deck's 646
BSIM-CMG devices) was therefore only a load. The step runs now use
``monitor_load`` in its place, which keeps the same standard gate on every
net that the monitor reads (three on ref_rm, one each on n15 and d17n,
three on clk_logic), each driving the gate that follows it, and ties
``lol_hit`` low with an inverter. 40 devices remain. The acquisition run
keeps the monitor.

To show that nothing the detector and pump see has moved, the tt step deck
of the CI run (longer period, band 4, schematic) was run on this machine
for 26 ns both ways, which
takes in the reset, the start of fast mode at 11.9 ns, the step at 21.9 ns
and eight reference cycles after it. Against the run with the monitor, the
run with ``monitor_load`` moved the edges by at most:

====================  ======  ====================
Net                   Edges   Largest move (ps)
====================  ======  ====================
ref_rm                103     0.011
ref, refx             207     0.004
n16                   103     0.006
upx                   34      0.005
dn                    80      0.018
error n16 - ref       52      0.004
====================  ======  ====================

The early_a and early_b decisions were the same at all 52 ref edges, and
vtune agreed within 0.03 uV at every ref edge. The two runs took 408.6 s
and 335.1 s of user time, side by side on the shared machine, so the
monitor was about 18 % of a step run's cost.

Record after the step
---------------------

The record went on for 88 reference cycles (44 ns) after the step. In the CI
run the transistor steps settled in 12.4 to 19.3 ns and the model's in 11.9
to 17.0 ns at tt, ss and ff. The record now goes on for 60 cycles, which is
29.0 ns after the step for the shorter period and 31.5 ns for the longer,
half again the longest settling. Settling and t63 of all six CI
transistor records were recomputed from their waveforms cut where a
60-cycle run ends, and came out the same to the printed digit (for example
19.335 and 13.188 ns at ff, longer period). After settling the error
stayed within 0.56 ps in every record. A later settling fails the step
rather than reading short. With the five logic cycles of fast mode before
the step (see the note on the step runs' lead-in) a step run is now 105
reference cycles instead of 133.

Each step run spends 43 reference cycles before the step. Reset is released at
1 ns, and ``pump_en`` rises at 11.9 ns at every corner, on the sixth
clk_logic edge after the release: two for the co-simulation wrapper's reset
synchroniser, one for its write of the band, one for the write of CTRL,
one for IDLE to PRESET and one for PRESET to FAST. The walk is already off
and the preset lasts no cycle in the wrapper, and a held mode cannot skip
the bus writes, so neither CTRL.hold nor a CTRL setting of the walk
shortens this. Only a change of the wrapper, which the acquisition run
shares, would, and by one or two logic cycles (4 to 8 of the 105). It was
not made. The five cycles of fast mode are needed at ss.

Model tables
------------

The model's step in fast mode reads the line table of its band, the
detector offset, the deser4 word lag, the div4 check and the step and
leakage tables near its own vtune.

* The divider stand-in fits had already run the transistor div4 deck and
  a 15-cycle deser4 deck, and ``tables.measure`` ran both again (a 13-cycle
  deser4). The bench now runs them once and passes their figures to
  ``tables.measure`` through a new ``dividers`` keyword (a future, like
  ``line_table``). The model reads the div4 check and the sign of the
  deser4 load margin, which the longer run takes over two more loads.
* The step and leakage sweeps now cover only the vtune over which the
  band's d16 lies within 20 ps of T/2, taken from the walk's curve, from the
  grid point at or below that range to the one at or above it. The model
  interpolates linearly and holds its end values, so within those ends the
  tables read exactly as the full sweeps would, and every model step run
  fails if its vtune leaves that range. This is usually three step points
  of seven and three leakage points of four.
* The table jobs start once the walk has chosen the band, on one worker as
  before. The line table of the missing bands is put together as soon as
  its run ends rather than after the calibration.

``tables.measure`` gained the ``dividers`` keyword only, and its defaults
are unchanged, so the model bench measures as before. A missing or failed
divider future, or one without both blocks, fails the tables and so the
bench.

Preparation
-----------

The stand-in calibration now keeps its slot for the acquisition run, so
no other job can start between the two. In the CI run at tt the
acquisition waited 26 s for a slot that the model's line run held. The
step runs and the transistor step check take the slots that the tables
and the model's line run leave.

The model line run now also waits until the calibration has its slot, as
the transistor step check already did, so at the moment the calibration is
ready the only other slot that can be taken is the tables'. The tt and ss
runs below were made before this last change, the ff run after it.

Before and after
----------------

Before is the CI run of revision 99a554a, after the loop bench run with
``signoff sim`` at each corner on this branch, both schematic with the
stand-ins fitted at the corner. The machine was shared in both, but far
more loaded in the CI run (11 to 18 processes on 8 cores) than in the runs
after (a load of 5 to 10), so the CPU seconds of the two were not measured
under the same conditions. The acquisition run, which did not change, is
the gauge: it took 17.1 to 17.7 s of wall time a reference cycle in the CI
run and 8.0 to 11.2 s after. Each cell gives before and after.

==============================  ===============  ===============  ===============
Figure                          tt               ss               ff
==============================  ===============  ===============  ===============
locked                          1, 1             1, 1             1, 1
lock_time_ns                    46.92, 46.92     46.95, 46.95     50.91, 50.91
ripple_pp_ps                    0.013, 0.013     0.153, 0.153     0.031, 0.031
step_longer_settling_ns         17.790, 17.788   15.857, 15.857   19.335, 18.766
step_shorter_settling_ns        14.045, 14.045   12.352, 12.352   15.061, 15.499
bandwidth_mhz                   17.44, 17.44     19.98, 19.98     16.38, 15.67
settling_mismatch_pct           8.83, 8.83       6.91, 6.91       12.44, 14.92
step_check_mismatch_pct         1.46, 1.46       8.32, 8.32       3.93, 3.93
step runs, cycles each          133, 105         133, 105         133, 105
step runs, s a cycle (wall)     17.4, 8.7        17.0, 6.6        18.7, 9.6
acquisition, s a cycle (wall)   17.28, 9.86      17.08, 8.00      17.65, 11.21
model_table_seconds             701, 254         677, 161         717, 196
prepare_seconds                 548, 287         458, 239         716, 314
bench_seconds                   3047, 1713       2931, 1396       3280, 1937
bench_cpu_seconds               4947, 3490       4652, 3098       5604, 4167
==============================  ===============  ===============  ===============

The step runs' seconds a cycle are those of the longer period. A second
run at tt with the final code, the model line run waiting for the
calibration's slot, gave every figure as the first to the last digit, with
``prepare_seconds`` 253, ``bench_seconds`` 1412 and ``bench_cpu_seconds``
3179 (53 core-minutes) at 8.01 s a cycle of acquisition and 6.26 s a cycle
of the longer step. In the runs
after, a step run took 0.72 to 0.88 of the acquisition's time a cycle,
where it took about the same before. The model's settling times were the
same to the last digit at every corner (16.518 and 12.805 ns at tt), so the
tables on the fewer points read as before.

The step runs after were compared with the CI run's edge by edge over the
105 reference cycles they share, since the decks differ only in the monitor.
At tt the error at each ref edge moved by 0.007 ps at most and at ss by
0.005 ps (apart from the first ref edge, in the power-up at 0.13 ns, by
0.050 ps), so the figures came out the same.

At ff they did not. Up to 13.1 ns, 1.2 ns into fast mode, the ref, refx,
n16 and dn edges moved by 0.043 ps at most. There the error sat at -0.28
against -0.31 ps, near the detector's flip, and the next decision went the
other way. One down share more in the run after put the error 0.31 ps away
at 13.6 ns, and the two runs dithered in different phases from then on.
The first error after the step read -9.93 against -10.24 ps (longer period)
and 10.03 against 9.71 ps (shorter). A single share at the step moves the
transistor settling by about half a nanosecond either way, and it did
(18.766 against 19.335 ns, 15.499 against 15.061 ns). clk_logic also moved
by 0.20 ps at ff, although it comes from the div4 stand-in's ideal output,
because XSPICE takes the refx crossing at a time point, so a changed time
step moves it. Any change to the deck can flip a decision that lies this
near the flip, so the step figures carry a spread of about ±0.5 ns from the
dither phase at the step, which the CI run's figures had as well. At ff the
agreement moved from 12.44 to 14.92 % against the 20 % limit, and every row
stayed met.

What is left over
-----------------

At tt the bench now takes 3179 to 3490 s of CPU, 53 to 58 core-minutes,
52 at ss and 69 at ff, all at the lighter load of these runs, so the aim of
45 is not reached. From the wall times, the acquisition run is over a third of the
bench, the two step runs about 45 % and the preparation and tables the
rest (tt). Of each step run's 105 cycles, 24 come before ``pump_en``, spent on
the wrapper's start-up, which only a change to the co-simulation wrapper
could shorten. KLU, which might have made every transistor run cheaper,
stops the deck (see the note on KLU on the settling deck). The
acquisition run needs about 130 of its 144 cycles for lock and the ripple.
