A static vtune sweep was too slow for the line bench
====================================================

The line with its buffers and next stages has about 960 transistors. One
Newton iteration costs about 10 ms here, and a transient needs about four
iterations a time point and a point every 1.8 ps, so a nanosecond of the
line costs 27 s of one core (ngspice ``rusage`` on the tt run of band 3).
Holding vtune still while one edge crosses the line at each of five values
took over 3 ns a band, about 11 minutes a corner, against a budget of 5.

The bench now runs one transient for all eight bands. In each band vtune
holds one end of the window while an edge crosses the whole line, ramps
to the other end while more edges cross, and holds there while a last edge
crosses. The two end edges give every tap delay exactly at the ends of the
window. Every element crossing during the ramp is a sample of that
element's delay at the vtune of that moment. Scaled between its own end
values, it gives the tuning shape that sets the table at the inner vtune
points. Larger time steps did not help: with a 3 ps limit the run took as
long, and with 5 ps it stopped.
