Line table holds between edges at 1.8 GHz
=========================================

The line table's schedule holds vtune at each inner grid point for a while
and reads the share of the full tuning from the element crossings inside
that hold. The holds were spread evenly over the staircase, about 80 ps
each at ff, with edges launched every half period. That works while some
edge is always in the line. With the line driven at 1.8 GHz, as the loop
bench now drives it, bands 0 to 2 at ff cross in 110 to 230 ps against a
half period of 278 ps, so the line lies idle for up to 170 ps between
edges and a hold can fall entirely in that gap. The loop bench at 1.8 GHz
at ff then failed its model tables with "only 0 element crossings in the
hold at 0.70 of vdd" (design review, R29). The same layout at 250 ps had
found crossings only because of where the holds happened to fall.

The schedule now fails at once with a plain message when the half period
is longer than a band's crossing time (the bound in ``line.CROSSING``),
before any run. The retry of ``line.measure_table``, which already
lengthens the crossings by half, then lays out aligned holds. Each begins
5 ps before an edge launch and lasts until that edge has crossed six
elements at the band's crossing time, so every hold holds crossings at any
period. At 2.0 GHz the first run still passes the check at every corner,
so the schedule there is the same as before, bit for bit.

The aligned holds were checked on synthetic edges (tests in
``tests/test_line.py``, including the failing case at 1.8 GHz) and on the
transistor line: bands 0 to 2 at ff at 1.8 GHz, run by hand on revision
5ed2f09, gave d16 of 200 to 110 ps in band 0 and 228 to 138 ps in band 2
over the window from the aligned retry.
