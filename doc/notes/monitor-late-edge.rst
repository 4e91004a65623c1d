The monitor's late window edge
==============================

The monitor's fast-side trip is set by d17n, which must still read 0 at the
replica ref. The architecture puts d17n one element delay after n16, so the
trip lies at e = -T/34, -14.7 ps at 2.0 GHz and -14.0 ps at 2.1 GHz. The
first run of the monitor bench at tt (revision a8c6917, schematic, stopped
before its end, its waves read again with the trip rule of revision
952fb16) found the fast side at 2.0 GHz at -12.41 ps (between -11.96 and
-12.86 ps), and the slow side at +16.70 ps (between +16.16 and +17.24 ps),
where the ideal window has +16.67 ps. The 2.3 ps on the fast side is
almost all of the ±3.5 ps that the architecture leaves for aperture,
replica residual and mismatch.

Cause
-----

Every element of the line drives the next element's inputs (the 7-fin,
40 nm strong inverters of both sides) and two tap buffers. Element 17 is
the last one, so it drove only its two tap buffers a side and switched
faster than the rest. In line tables at 2.0 GHz (every band, measured
with ``damtap.line.measure_table`` outside CI through the corner's header
and cells, revision 181eb59, schematic), the delay from control tap 16 to
control tap 17 was shorter than the element delay τ by:

=========  ==================  ==================  ==================
Corner     Band 0              Band 4              Band 7
=========  ==================  ==================  ==================
ss         3.1 to 3.7 ps       3.0 to 3.1 ps       2.9 ps
ff         1.9 to 2.2 ps       1.9 to 2.0 ps       1.8 to 1.9 ps
=========  ==================  ==================  ==================

At ss at 2.1 GHz, in band 0, that placed the fast-side trip near -10.5 ps,
0.5 ps from the floor of 10 ps before any aperture or mismatch.

Fix
---

A dummy element 18 on d17p and d17n loads element 17 as every element is
loaded by the next (``spice/delay_line.sp``). Its own outputs carry only
their wire, since nothing reads them. The change adds 22 transistors to
every line. Element 17's input load is unchanged, so the taps up to n16
move only through the small change in element 17's Miller coupling. The
line, cycles and line mismatch benches were not run again with the change
here. The monitor bench runs with it from revision 23cfbad, and its
results are in the monitor document.
