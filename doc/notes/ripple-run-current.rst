Size of the ripple run's bench current
======================================

The ripple run puts a current on vtune that stands for leakage, so that
refresh grants come within a few logic cycles (the ripple run document).
The product's leakage drifts vtune by under 1 µV/ns, which would take one
grant every few hundred nanoseconds. The current is bounded on both sides:

* It must be large enough for three grants of each sign, and the crossing
  of the detector's dead zone between them, to fit in a run not much longer
  than the step runs.
* It must stay well inside what refresh can answer. dll_ctrl grants at
  most one refresh every three logic cycles (6 ns) at its default hold, so
  the capacity is one step every 6 ns. Near that limit the grants fall
  behind, the error walks deeper past the detector's edge, and the ripple
  grows with the current rather than with the loop.

At tt, in band 4 at the lock point (221.6 mV), one grant moves vtune by
about 0.65 mV up and 0.54 mV down, read from the sawtooth of the runs
below (the step plus the drift over the 2 ns it was read across). vtune
carries 1432 fF (cint and the stand-in's varactor load). The capacity is
then about 108 µV/ns up and 90 µV/ns down.

First attempt: 90 nA
--------------------

The first loop bench run at tt (revision 9b9d3b7, schematic around the
fitted stand-ins) sank 90 nA up to 56 ns and sourced it after, in a run of
176 reference cycles. I/C was 62.8 µV/ns, and the drift read between grants
61.7 µV/ns. Lock rose at 23.9 ns. Up grants came at 27.9, 39.9 and 49.9 ns,
each with the error at about +0.12 ps. After the switch the error took
22 ns to cross to the other edge of the dead zone, near -0.33 ps, and the
down grants came at 77.9 and 87.9 ns, two before the run ended at 88 ns.
The bench failed as it should ("the ripple window holds 3 up and 2 down
refresh grants, fewer than 3 of each sign") and printed every other figure.

The down grants came 10 ns apart, where the drift needed one every 8.6 ns,
so the error at each down grant was a little deeper than at the one
before. 90 nA is 70 % of the down capacity, and the grants, which come
only at whole logic cycles after their words, did not keep up.

Second attempt: 60, 70 and 80 nA
--------------------------------

The ripple deck of that run was run alone three more times at tt, with 60,
70 and 80 nA, the same switch at 56 ns and a record of 120 ns:

=======  ====================  ==================================  ==============
Current  Up grants (ns)        Down grants (ns)                    Ripple (ps)
=======  ====================  ==================================  ==============
60 nA    41.9, 57.9            75.9, 89.9, 101.9, 115.9            0.433
70 nA    35.9, 49.9            81.9, 91.9, 103.9, 115.9            0.445
80 nA    31.9, 43.9, 55.9      73.9, 83.9, 93.9, 103.9, 113.9      0.456
90 nA    27.9, 39.9, 49.9      77.9, 87.9 (run ended at 88 ns)     0.463
=======  ====================  ==================================  ==============

The ripple is read from lock (23.9 ns in every run) to the end. In every
run the up grants came with the error at +0.11 to +0.12 ps and the down
grants at -0.31 to -0.34 ps, so the dead zone that the error crosses is
about 0.44 ps wide, and the ripple is that plus the overshoot past each
edge. At 80 nA the error at the five down grants went from -0.326 to
-0.337 ps, 0.003 ps deeper a grant, since the grants come every five logic
cycles where the drift needs 9.6 ns. The first up grant came later the
smaller the current, because the current also moves the fast-mode dither
that fine mode starts from, so at 60 and 70 nA only two up grants fell
before the switch.

Choice
------

The current is 80 nA at tt, 56 µV/ns on vtune, 52 % of the up capacity and
62 % of the down capacity, with grants every five to six logic cycles. The
drift read between grants was 54.8 µV/ns sunk and 54.9 µV/ns sourced,
2 % under I/C. The switch is at 58 ns, 2 ns after the third up grant
seen at 80 nA, and the run lasts 220 reference cycles (110 ns), 16 ns after
the third down grant.

A step moves vtune by a share of cdn (or cup) over the whole vtune load, and
the current drifts it by I over the same load. Both reservoirs and cint
scale with cap_scale, so the grant interval is about v cdn / I. The bench
therefore scales the current with cap_scale (92 nA at ss, 68 nA at ff), which
keeps the interval and the share of the capacity near the tt figures at
every corner, apart from the ±5 % of the lock vtune that follows vdd.

The current's drift is about 80 times the largest leakage drift of the
pump's fine-mode sweep (0.68 µV/ns at ff and 0.6 of vdd, the pump
document). The product's leakage has one sign at a given vtune, so with it
we expect a sawtooth about one step wide with almost no overshoot. The
figure with the bench current, which also crosses the dead zone, should be
the larger. This was not run.

The loop bench at tt with these settings (revision bfa035a) read the same
up grants and down grants at 77.9, 87.9, 97.9 and 107.9 ns: 3 up and 4 down
in the window and a ripple of 0.456 ps. The margins are thin on the up
side: the third up grant falls 2 ns before the switch, and a fast-mode
dither that ends one logic cycle later would leave two up grants and fail
the figure. The third down grant falls 12 ns before the end.

Third attempt: a later switch for ss
------------------------------------

The loop bench at ss (revision 67e4378, band 0, lock point 210.4 mV) sank
92 nA, 57.1 µV/ns on 1612 fF, and failed with "the ripple window holds 2 up
and 4 down refresh grants". Fast mode had left the error at about +0.3 ps,
in the middle of a dead zone that runs from +0.20 ps (down grants) to
+0.76 ps (up grants) at ss, 0.56 ps wide. Fine mode therefore drifted for
22 ns before the first up grant at 45.9 ns, and the second came at 55.9 ns,
just before the switch. The down grants came at 77.9, 87.9, 95.9 and
103.9 ns. Over the whole run from lock the error spanned 0.182 to 0.778 ps,
0.596 ps, and the model read 0.566 ps over 47 up and 56 down grants. Every
other row was met (locked, bandwidth 19.98 MHz, agreement 6.91 %).

Where fine mode starts in the dead zone depends on the last fast-mode
events, so the first grant can come anywhere from a few nanoseconds to
about 25 ns after ``frz``. The switch is now at 70 ns, which leaves room for
a first up grant near 46 ns and two more 10 to 12 ns apart, and the run
lasts 264 reference cycles (132 ns), room for a 30 ns crossing and three
down grants 10 ns apart after it. This costs 44 reference cycles more
than the 220 of the tt run above, about 4.5 minutes of one core at tt.

The loop bench at ss with the switch at 70 ns and 264 cycles (revision
124ccf2) then held 3 up and 5 down grants and read a ripple of 0.593 ps
(row ripple met, ripple_stretch missed), the model 0.566 ps, with the
drift read between grants at -54.2 and +58.5 µV/ns against 57.1 µV/ns of
I/C. The bench took 1982 s and 4217 s of CPU. This setting has not been
run at tt or ff.

The CI run of revision 3178621 ran it at every corner. At tt it held 3 up
and 5 down grants (0.571 ps) and at ss 4 and 5 (0.592 ps). At ff the
68 nA held no up grant and one down grant, so the run gave no figure and
the ripple row stands in ``signoff/pending``. Read from its waves, the
error rose from -0.05 ps at lock (22.9 ns) to +0.51 ps at the switch and
fell back to -0.12 ps by the end. The early_a flip-flop read 0 from about
35 ns on, but early_b, read 60 ps after its refx edge, still read 1 in
about half the cycles at +0.45 to +0.51 ps, so no word was one-sided.
The dead zone between the two detectors at ff is therefore wider than
0.5 ps here, and the sink phase ends before the error leaves it. At tt the
first up grant came at 49.9 ns with the error near +0.2 ps. A longer sink
phase or a current sized to each corner's dead zone should give the ff
grants, at the cost of a longer run. Neither has been run yet.
