The monitor under mismatch at ss
================================

The monitor bench at ss (revision 23cfbad, schematic, two seeds) met both
rows without mismatch: the trips lay within 0.6 ps of the ideal window at
every frequency, the floor read 13.59 ps and the ceiling 18.86 ps (ends of
the brackets). With mismatch, seed 11 moved both trips that the seeds run
the same way, by about 3.5 ps toward a slow line:

==========================  ===========  ===========  ===========
Trip (ps)                   nominal      seed 11      seed 12
==========================  ===========  ===========  ===========
slow side at 1.8 GHz        +18.40       +22.06       +16.21
fast side at 2.1 GHz        -14.19       -10.66       -13.99
line against nominal map    0            +5.9, +4.0   +2.8, +2.0
==========================  ===========  ===========  ===========

The last line is the seed's own line against the nominal map at the
slow-side (1.8 GHz) and the fast-side (2.1 GHz) hold. With seed 11 the top
of the slow-side bracket read 22.57 ps, so ``monitor_ceiling`` missed at
ss, and the bottom of the fast-side bracket read 10.13 ps, 0.13 ps from
the floor.

How a seed's trip is read
-------------------------

A seed's ramp is placed with the nominal line map moved by one hold of the
seeded deck, but the trip itself is read from the waves of the seeded run:
each error is t(n16 rise) - t(ref rise) at the line input of that run, and
the bracket is made of those errors. The map only decides where the ramp
starts and ends. So the +5.9 ps of seed 11's line against the map does not
enter the trip. ``tests/test_monitor_bench.py`` holds this: a stand-in for
ngspice writes the waves of a line set 2 ps slow or 1.5 ps fast against the
map, with a window that trips at a known error of its own waves, and the
bench must bracket that error on both sides.

The draws of revision 23cfbad are gone
--------------------------------------

The seeds of revision 23cfbad were drawn in netlist order from one
generator. Since revision 64dc40d every device's value is keyed on the seed
and its instance path, so "seed 11" now names another draw of the same
deck. At revision 0d9c570 that draw moves the slow side at 1.8 GHz to
+17.36 ps (between 16.81 and 17.90 ps), 1 ps the other way. The old draw
was rebuilt for the runs below by applying the mismatch module of revision
099d80b (netlist order) to the deck of revision 0d9c570, whose circuit
is the one of revision 23cfbad. Its slow side at 1.8 GHz now reads
+22.82 ps (between 22.30 and 23.34 ps), in line with the +22.06 ps
(bracket top 22.57 ps) of the first run, since the two brackets overlap.
The old draw is the failing case, and the bench's seed list had lost it,
so the bench now runs it as a kept draw, its values read by instance path
from ``tests/cases/monitor_draw_seed11_netlist_order.txt``.

Cause
-----

The window trips on the slow side when n15, through its control tap
buffer, misses the rising ref_re, and on the fast side when d17n, through
its buffer, is caught by the rising ref_rl. With the phase error e read at
n16, each trip is a sum of delays:

- slow side: e = τ16 + t(ref_re) - t(cn15 after n15) + a_early
- fast side: e = -τ17 + t(ref_rl) - t(cd17n after d17n) + a_late

τ16 is element 16's delay (n15 to n16) and τ17 element 17's (n16 to d17n),
clock times are from the rising ref at the line input, and a is the
flip-flop's flip point, the latest data time after its clock that it still
catches.

Each delay was read in a hold of five reference cycles at the vtune of the
ideal trip (ss, band 1 at 0.1430 V for 1.8 GHz, band 0 at 0.3056 V for
2.1 GHz, medians of three edges), once without mismatch and once each with
the old seed 11 in every block or in one block alone. The mismatch
module keys each value on the instance path, so a block keeps the values
that it has in the whole draw. These are scratch runs of the bench's deck
with extra probes, made outside the bench.

==============================  =========  ==========  ==========  ==========  ==========
Slow side, 1.8 GHz (ps)         nominal    all         refbuf      line        monitor
==============================  =========  ==========  ==========  ==========  ==========
τ16                             18.48      21.46       18.50       21.40       18.48
ref_re after ref                13.56      13.95       13.98       13.53       13.55
cn15 after n15                  13.37      13.46       13.38       13.37       13.42
trip shift from these           0          +3.29       +0.44       +2.90       -0.06
==============================  =========  ==========  ==========  ==========  ==========

==============================  =========  ==========  ==========  ==========  ==========
Fast side, 2.1 GHz (ps)         nominal    all         refbuf      line        monitor
==============================  =========  ==========  ==========  ==========  ==========
τ17                             13.98      12.53       13.98       12.52       13.98
ref_rl after ref                11.89      11.17       11.19       11.87       11.89
cd17n after d17n                11.72      11.00       11.71       11.03       11.72
trip shift from these           0          +1.46       -0.70       +2.13       0.00
==============================  =========  ==========  ==========  ==========  ==========

The flip points were bisected to 0.06 ps in a small deck at ss: dff_pd with
its clock and its data each through a tap buffer from 15 ps edges, q and qb
loaded by an inverter. Without mismatch a is +0.16 ps. The old seed 11
moves it by +0.75 ps in xearly and +1.69 ps in xlate, and twenty random
draws of the cell spread it by 1.13 ps (one sigma).

Summed, the slow side moves by +3.29 + 0.75 = +4.0 ps and the fast side
by +1.46 + 1.69 = +3.2 ps, against +4.4 ps (this revision) or +3.7 ps
(revision 23cfbad) and +3.5 ps measured. The two trips moved the same way
by chance, through different devices:

- Slow side: element 16 is 3.0 ps slow (line), ref_re's tap buffer is
  0.4 ps late (refbuf) and xearly catches 0.75 ps late (monitor).
- Fast side: element 17 is 1.5 ps fast and cd17n's tap buffer 0.7 ps fast
  (line), xlate catches 1.7 ps late (monitor), and ref_rl's tap buffer is
  0.7 ps early (refbuf), which takes back some of it.

Ramps of the old seed 11 at 1.8 GHz at ss confirm the split. With
mismatch in the window flip-flops alone the slow side trips at +19.34 ps
(between 18.79 and 19.88 ps), 0.9 ps above the nominal +18.40 ps. With
mismatch everywhere but the monitor it trips at +21.78 ps (between 21.25
and 22.30 ps), against +22.82 ps with mismatch everywhere.

Attempts
--------

No circuit change was made. The largest term on both sides lies in the
line, in the delays of elements 16 and 17 and of the cd17n tap buffer. The
monitor's own devices give +0.75 ps of the slow side's +4 ps, and with
them free of mismatch the slow side of the old seed 11 still reads
+21.78 ps with its bracket top at 22.30 ps, so no change inside the monitor
can bring the bracket under 22 ps for this draw. refbuf's part on the slow side is
+0.44 ps and cannot close it either.

A change that closes it has to act on the element delays that set the
window, or move the window. The nominal window leaves 3.5 ps below the
ceiling at 1.8 GHz and 5.9 ps above the floor on the slow side, and 4.0 ps
and 5.7 ps on the fast side, so a window set about 1 ps toward the fast
side would have 4.5 to 5 ps of room on every side. That needs a sampling
offset in both window flip-flops, which the project's ``monitor_skew`` row
(at most 0.3 ps against the detector) rules out as it stands. The ceiling
stays in ``signoff/pending`` with the kept draw's figure. Attempt 1 below
moves the window with the data edges instead, as a recorded patch.

Attempt 1: a window shift on the monitor's data inputs
------------------------------------------------------

The nominal window is not centred between the limits. At ss the ceiling is
set by the slow side at 1.8 GHz (+18.40 ps, 3.6 ps under 22 ps) and the
floor by the fast side at 2.1 GHz (-14.19 ps, 4.2 ps over 10 ps), while the
slow side at 2.1 GHz (+15.72 ps) and the fast side at 1.8 GHz (-15.85 ps)
have 5.7 and 6.2 ps. Moving both trips about 1 ps toward the fast side
balances them at 4.5 to 5 ps.

The attempt delays the two window data edges inside the monitor and leaves
the flip-flops' clocks alone, so the monitor's sampling instants stay where
``monitor_skew`` holds them. The monitor's n15 and d17n inputs are cn15 and
cd17n, the outputs of the line's own tap buffers xtcn15 and xtcn17. In the
top deck nothing but the monitor reads them (the detector reads cn16 and
cp16), so a load there moves no other block's timing. The sign follows from
the trip sums above. A later cn15 enters the slow-side sum with a minus
sign, so the slow side trips at a smaller error, and a later cd17n does the
same on the fast side, so both trips move toward the fast side.

The change is a capacitor on each of the two inputs inside the monitor,
scaled by cap_scale (``benches/attempts/monitor_window_shift.patch``). It
was sized in a small deck: a tap buffer fed by two inverters from a 15 ps
edge, driving the data input of dff_pd and 0.15 fF of wire, with the delay
read at vdd/2.

======================  ===============  ===============
Extra load (fF)         tt (ps)          ss (ps)
======================  ===============  ===============
0.1                     +0.57, +0.52     +1.03, +0.81
0.2                     +1.13, +1.02     +2.02, +1.56
======================  ===============  ===============

The pairs are the added delay of the rising and the falling edge. The first
size, 0.2 fF (about 1 ps at tt), moved the trips at ss by 2.2 to 3.5 ps,
about 1.5 times the added delay at vdd/2. The slower data edge probably
moves the flip-flop's flip point as well, which the small deck does not
read. The size was then halved to 0.1 fF, which
the patch holds.

Runs
~~~~

Every run is at ss on the schematic with 0.15 fF of wire on every net, on
revision 4c5c48e with the patch applied, whose circuit is the one of
revisions 23cfbad and 0d9c570. They are the bench's own functions run from
a scratch script on a patched copy of the tree: the band, map and
calibration of each frequency, ``trip_job`` for the ramps without mismatch,
and ``seed_job`` with the kept draw. The figures without the patch are
those of the monitor's document (ss column): the trips without mismatch and
the kept draw's fast side from the run of revision 23cfbad, the kept draw's
slow side from revision 0d9c570. Trips are bracket middles, with the
bracket in parentheses.

===============================  ==========================  ==========================  ==========================
Trip at ss (ps)                  without the patch           0.2 fF                      0.1 fF
===============================  ==========================  ==========================  ==========================
slow side at 1.8 GHz             +18.40                      +15.48 (14.99 to 15.97)     +17.43 (16.93 to 17.93)
fast side at 2.1 GHz             -14.19                      -16.37 (15.89 to 16.86)     -15.19 (14.69 to 15.69)
fast side at 1.8 GHz             -15.85                      not run                     -16.90 (16.39 to 17.42)
slow side at 2.1 GHz             +15.72                      +12.74 (12.26 to 13.23)     +14.70 (14.21 to 15.19)
kept draw, slow side at 1.8 GHz  +22.82 (22.30 to 23.34)     +19.30 (18.80 to 19.81)     +21.33 (20.81 to 21.86)
kept draw, fast side at 2.1 GHz  -10.66 (bottom 10.13)       -13.17 (12.60 to 13.73)     -12.03 (11.45 to 12.60)
===============================  ==========================  ==========================  ==========================

With 0.1 fF every trip that was run moved by 1.0 to 1.5 ps toward the fast
side, and the kept draw's slow side at 1.8 GHz reads +21.33 ps with its
bracket top at 21.86 ps, under the 22 ps ceiling by 0.14 ps. Its fast side
at 2.1 GHz moves away from the floor, to a bracket bottom of 11.45 ps. The
draw's slow side moved by 1.5 ps where the trips without mismatch moved by
1.0 ps. Its xearly catches late, and a slower data edge may move a late
flip point further, but that was not run on its own. With 0.2 fF the window
overshoots: the slow side at 2.1 GHz falls to a bracket bottom of 12.26 ps,
so the floor's room there shrinks from 5.7 to 2.3 ps, less than the 4.2 ps
that the fast side at 2.1 GHz had before.

Without mismatch at 0.1 fF the trip middles leave 4.6 ps under the ceiling
on the slow side at 1.8 GHz (3.6 ps before), 5.1 ps under it on the fast
side at 1.8 GHz (6.2 ps before), and 5.2 and 4.7 ps over the floor on the
fast and the slow side at 2.1 GHz (4.2 and 5.7 ps before), close to the 4.5
to 5 ps that a centred window would leave.

Taking it into the design
~~~~~~~~~~~~~~~~~~~~~~~~~

The 0.1 fF shift closes the ceiling for the kept draw at ss, and without
mismatch it raises the least room under the ceiling from 3.6 to 4.6 ps and
over the floor from 4.2 to 4.7 ps, so it is the better of the two sizes. It
should not go in on these runs alone. The margin on the kept draw is 0.14
ps, inside one read-out bound (0.53 ps), and these runs leave out both
sides at 2.0 GHz, tt (where the same load gives about half its delay at ss)
and ff, the seeds drawn by instance path, and the doubled-wire run. The
project's ``monitor_skew`` bench was not run with the patch either. It
reads each data edge at the monitor's own input pins, after the new load,
so it would see the slower edge's change of flip point but not the added
delay itself. To take it in, the patch is applied and the whole monitor
bench is run at tt, ss and ff, with the skew bench at every corner, and the
change is kept only if every row is met in all of them.

On the hold bench
~~~~~~~~~~~~~~~~~

The hold bench of the sign-off run reads the same miss. At ss on revision
46b3779 the kept draw's slow side at 1.8 GHz trips at +22.82 ps, and seed 7
of the ten seeds that the line mismatch bench also runs at +22.04 ps, so
the ceiling is missed by an ordinary seed too. The fixed run at +21.90 ps
on the kept draw never set lol_hit. Over the ten seeds that side has a mean
of +19.80 ps and a sigma of 1.90 ps, so \|mean\| + 3 sigma reaches 25.5 ps,
and the room under the ceiling is about 1.2 sigma. The attempt above moves
the window by about 1 ps, which is not enough for that spread, so it was not
rerun on the hold bench. The repairs that the design review names for it
(R34) are the next attempts.
