A static vtune sweep was too slow for the line bench
====================================================

The line with its buffers and next stages has about 960 transistors. One
Newton iteration costs about 10 ms here, and a transient needs about four
iterations a time point and a point every 1.8 ps, so a nanosecond of the
line costs 27 s of one core (ngspice ``rusage`` on the tt run of band 3).
Holding vtune still while one edge crosses the line at each of five values
took over 3 ns a band, about 11 minutes a corner, against a budget of 5.

The bench now runs one transient for all eight bands. In each band vtune
holds one end of the window while an edge crosses the whole line, steps
through the inner points, and holds the other end while a last edge
crosses. The two end edges give every tap delay exactly at the ends of
the window, and at the inner points the elements that cross during each
hold give the share of the tuning that has been reached.

Two cheaper forms failed first. A vtune ramp in place of the steps gave
a different tuning curve when it rose than when it fell, because the ramp
drives a current through the varactors into every output. At 0.3 of vdd
the share of the tuning reached was 0.57 in band 3 with vtune falling and
0.39 in band 4 with it rising, against about 0.50 in both with vtune held
(line bench, tt).
Hold samples taken right after a step were also off, because an edge in
the line keeps the shape it had for about two more elements (share 0.24
and 0.37 against 0.50 settled, band 7 at 0.3 of vdd), so those crossings
are left out. A direct check with vtune held still for the whole run
agreed with the steps within 0.5 ps of d16 at 0.3 and 0.5 of vdd (tt,
band 3).
