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
stays in ``signoff/pending`` with the kept draw's figure.
